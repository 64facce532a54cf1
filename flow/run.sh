#!/bin/bash
# usage: flow/run.sh RUN_FOLDER [make targets]
set -euo pipefail

if [ $# -lt 1 ]; then
  echo "usage: $0 RUN_FOLDER [targets]" >&2
  exit 2
fi

flow_dir=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
shift

: "${FLOW_HOME:=/opt/orfs/flow}"
# yosys-abc can hang with a long TMPDIR or a dumb terminal
export TMPDIR=/tmp TERM=${TERM:-xterm}
case "$TERM" in dumb) export TERM=xterm ;; esac

cd "$work"
exec make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$flow_dir/config.mk" \
  FLOW_HOME="$FLOW_HOME" \
  WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" \
  "${@:-finish}"
