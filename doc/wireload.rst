Wire loads
==========

No analog cell is drawn on ASAP7, so a doubled wire load stands in for layout. Every local net of
the cells carries a capacitor of ``{cw}``, and every bench deck sets the estimated value of 0.15 fF
with its own ``.param cw=`` line. ``make wireload`` runs the specification's rows twice, once at the
estimated load and once at twice it, and prints how far each row's worst figure lies from its
limit in both runs.

The run
-------

``stofrac/benches/wireload.py`` copies the work tree into ``build/wireload/tree``. The copy holds the tracked
files and the untracked files that git does not ignore, as they stand, so that new decks take part
before they are committed. In the copy every bench deck's ``.param cw=`` is set to twice the
estimated value, and the decks must agree on that value beforehand. ``make build`` then runs in the
copy. The command benches build their decks in Python, and take the wire load from
``STOFRAC_WIRE_LOAD``, which the script sets to the doubled value for the run in the copy.

Both runs are ``signoff run signoff/stofrac.toml --only spec``, side by side, each on half of the
machine's cores. The one at the estimated load runs in the project root with ``STOFRAC_WIRE_LOAD``
unset, as in CI. Only the spec check runs because the lock check reads ``../shared``, which the copy
has not got beside it.

=========  ============================  =========  ========================
run        folder                        wire load  root
=========  ============================  =========  ========================
estimated  ``build/wireload/estimated``  0.15 fF    the project
doubled    ``build/wireload/doubled``    0.3 fF     ``build/wireload/tree``
=========  ============================  =========  ========================

After both runs every deck that ran under each run's ``spec`` folder is read. A deck is a file with
an analysis or a ``.control`` block, and it must set ``cw`` and only to the value of its run. A deck
that did not fails the whole target, because its figures do not belong to the run.

The table
---------

The figures come from each run's ``spec/values.csv``. For every ``[[spec]]`` row of the
configuration and its limits file the table gives the limit, the worst figure of each run with the
corner or sample where it fell, the margin and the move of the margin. The margin is the distance
to the nearest limit in the row's unit, positive inside the limit. The worst figure is the one of
least margin, which for a two-sided row can lie on either side. The margin is also given as a
share of that limit, except where the limit is zero or the unit is logarithmic (dBc). The move is
the margin at the doubled load less the margin at the estimated load, so a negative move means
that the doubled load takes margin away. The last column gives the row's state.

=========  =============================================================================
state      meaning
=========  =============================================================================
(blank)    the row has a figure in both runs
pending    the run's ``signoff/pending`` holds the row; a missing figure prints as pending
no figure  a row that is not pending lacks a figure in at least one run, which fails
=========  =============================================================================

A row counts as pending when ``signoff/pending`` of the tree that the run started in (the project
for the estimated run, the copy for the doubled one) has a key ``stofrac:spec:ROW``, with ``*`` as
in the sign-off tool. A pending row with figures keeps them in the table but is never read as met.
Every other row is built, and a built row without a figure is a failed run, whatever the cause: a
bench that crashed or timed out, or a row whose bench is missing. For each such row the target
prints what the sign-off tool wrote for it in the run's ``report.json``. The pending list is read
before any run starts, and it fails when a line has no reason of three words or more, when a
``stofrac:spec`` key names no row of the configuration, or when one key covers every row
(``stofrac:spec`` or ``stofrac:spec:*``), since no built row would then be left to check. Rows and
benches are taken from the configuration alone, so a new bench or row needs no edit in the script.

The table does not judge a figure against its limit, which is the sign-off command's job. The
target exits with an error when a run left no ``values.csv``, when a value in it can't be read,
when the deck check fails, or when a built row lacks a figure in either run. The table is printed
before the errors and is written to ``build/wireload/table.md``, and its figures go in the README's
table of results with the commit of the run.

The logic bench in the copy
---------------------------

In the first doubled run (clean clone of f1603d7, estimated half taken from the CI run) the logic
bench gave no figure, so monitor_accuracy, logic_bench, logic_reset and modulator_match were blank.
The logs of that run were not kept. The copy itself lacks nothing that the bench needs. A copy made
with the script's own functions from the work tree on top of commit efe2ded holds every tracked file,
and with ``STOFRAC_WIRE_LOAD=0.3f`` and ``PYTHONPATH`` set to the copy the bench gives all four
figures there, equal to those of the CI run at the estimated load:

====================================================  ========  =========  =====
run in the copy                                       failures  monitor    wall
====================================================  ========  =========  =====
``signoff sim ... logic``, copy under /tmp            0         140.8 ppm  133 s
``signoff sim ... logic``, copy inside a clean clone  0         140.8 ppm  140 s
``signoff run --only spec``, logic bench alone        0         140.8 ppm  144 s
====================================================  ========  =========  =====

The third run used a scratch configuration that holds only the logic bench. unknown_outputs and
modulator_mismatches read 0 in all three. The machine used for these runs had
lost the project's Python packages, and before ``make setup`` the bench stopped at its first
import (numba). That gives the same four blanks, but the CI run of that commit installs them with
``make setup`` on the machine it runs on, and its own logic bench gave its figures.

The one cause found that blanks exactly these four rows in a run that otherwise works is the
bench's time-out. ``minutes = 6`` is counted in wall time: a scratch command bench that sleeps
75 s with ``minutes = 1`` was stopped after 60 s of wall time and 1 s of CPU, and every row of the
bench was reported as not measured and left out of ``values.csv``. The logic bench takes about
2.3 CPU-minutes, one process, so it keeps within 6 minutes only while it has most of a core. The
CI run of f1603d7 ran most of its time beside another sign-off run at low priority (the README's CPU
time section), and each started as many benches as the machine has cores. A doubled run at low priority
beside it would have starved its logic bench in the first minutes. This is the likely cause, and it
is not proven. The script keeps the two halves within the machine's cores, and the blank now fails the
target with the sign-off tool's text, so a time-out shows as one. ``make wireload`` should not run
beside another sign-off run.

Running it
----------

.. code-block:: sh

   make wireload
   make wireload ESTIMATED=build/signoff/stofrac

The second form reads a finished run at the estimated load, for example the last sign-off run,
and only runs the doubled half, on all cores. The finished run is checked before the doubled one
starts. ``signoff run`` leaves the same ``spec`` folder (``values.csv``, ``report.json`` above it,
and a folder for each bench and corner) whether it ran whole or with ``--only spec``. A whole run
also puts the reruns of the planted faults under ``faults/``, beside ``spec``, and the script reads
only ``spec``, so the faults' figures never enter the table. ``--jobs`` of ``python3 -m
stofrac.benches.wireload`` sets the cores of both runs together. A run folder, table or log left in
``build/wireload`` by an earlier call is removed before the runs start, unless it is the folder
given as the estimated run.

The target runs from a clean clone with nothing built, once ``make setup`` has installed the
Python packages. A command bench gets the doubled load through ``STOFRAC_WIRE_LOAD`` only if it
builds its decks through ``bench.fill`` or another reader of ``spice.corner()``, and the deck check
stops the target when one did not.

The script was tried on a clean clone of commit efe2ded with the script of the present work tree
and a scratch configuration that holds only the reset bench and its detector under the name
stofrac. Both halves, one core each, took 142 CPU-seconds: three decks in each run were checked at
their load, pfd_reset_hold read 1 at both loads, the four flow rows printed as pending, and the
target exited 1 for the 46 blanks of the rows whose benches the scratch configuration left out.
With the estimated half taken from a whole ``signoff run`` of the same configuration (faults
included) the doubled half took 71 CPU-seconds with the same table.

The whole target has not been run or timed since these changes. At the estimated load one half adds up to about 146
CPU-minutes (the CPU time table of the README), and its longest job is the loop bench at ss at
about 31 CPU-minutes. With both halves on eight cores the target should take 40 to 60 minutes,
and the doubled load can only lengthen the runs.
