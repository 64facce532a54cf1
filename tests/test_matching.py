import re
from pathlib import Path

import pytest

from stofrac import matching, mismatch

ROOT = Path(__file__).resolve().parent.parent

PUMP_LOG = """Circuit: pump testbench
Note: Simulation executed from .control section
cpu_s = 24.36
source_ua = 4.127717e+01
sink_ua = 4.135637e+01
mismatch_pct = 1.916816e-01
ical_ua = 4.129959e+01
ical_ratio_error_pct = -4.159236e-02
up_pulse_ps = 4.3515000000e+01
pulse_difference_ps = 1.1126000000e+01
reached = 1.0000000000e+00
"""


def run(seed, **values):
    return {"deck": "pump", "seed": seed, **values}


def test_figures_reads_every_named_value():
    values = matching.figures(PUMP_LOG, matching.PUMP_FIGURES)
    assert values == {"source_ua": 41.27717, "sink_ua": 41.35637, "mismatch_pct": 0.1916816, "ical_ua": 41.29959,
                      "ical_ratio_error_pct": -0.04159236, "pulse_difference_ps": 11.126, "cpu_s": 24.36}


@pytest.mark.parametrize("log, message", [
    ("", "printed no"),
    (PUMP_LOG.replace("sink_ua = 4.135637e+01\n", ""), "printed no sink_ua"),
    (PUMP_LOG.replace("mismatch_pct = 1.916816e-01", "mismatch_pct = failed"), "not a number"),
    (PUMP_LOG.replace("mismatch_pct = 1.916816e-01", "mismatch_pct = nan"), "not a number"),
    (PUMP_LOG + "mismatch_pct = 3.0\n", "printed twice"),
    (PUMP_LOG.replace("reached = 1.0000000000e+00", "reached = 0"), "stop time"),
])
def test_a_missing_or_garbled_output_fails(log, message):
    with pytest.raises(matching.MeasurementError, match=message):
        matching.figures(log, matching.PUMP_FIGURES)


def test_worst_takes_the_largest_magnitude_in_either_order():
    low, high = run(3, mismatch_pct=-7.5), run(9, mismatch_pct=2.0)
    assert matching.worst([low, high], "mismatch_pct")["seed"] == 3
    assert matching.worst([high, low], "mismatch_pct")["seed"] == 3

    low, high = run(3, mismatch_pct=1.5), run(9, mismatch_pct=-2.0)
    assert matching.worst([low, high], "mismatch_pct")["seed"] == 9
    assert matching.worst([high, low], "mismatch_pct")["seed"] == 9


def test_worst_start_up_is_the_longest_not_the_largest_magnitude():
    short, long = run(1, startup_ns=-3.0), run(2, startup_ns=2.5)
    assert matching.worst([short, long], "startup_ns", magnitude=False)["seed"] == 2
    assert matching.worst([long, short], "startup_ns", magnitude=False)["seed"] == 2


def test_worst_of_nothing_fails():
    with pytest.raises(matching.MeasurementError):
        matching.worst([], "mismatch_pct")


def test_summary_prints_magnitudes_and_seeds():
    results = [
        {"deck": "pump", "seed": 0, "mismatch_pct": 0.2, "ical_ratio_error_pct": 0.1, "pulse_difference_ps": 11.0,
         "cpu_s": 20.0},
        {"deck": "pump", "seed": 4, "mismatch_pct": -6.0, "ical_ratio_error_pct": 3.0, "pulse_difference_ps": 12.5,
         "cpu_s": 21.0},
        {"deck": "pump", "seed": 7, "mismatch_pct": 5.0, "ical_ratio_error_pct": -4.0, "pulse_difference_ps": 9.0,
         "cpu_s": 22.0},
        {"deck": "startup", "seed": 0, "iunit_r_error_pct": 1.0, "startup_ns": 3.0, "cpu_s": 3.0},
        {"deck": "startup", "seed": 4, "iunit_r_error_pct": -8.0, "startup_ns": 9.0, "cpu_s": 3.5},
        {"deck": "startup", "seed": 7, "iunit_r_error_pct": 6.0, "startup_ns": 4.0, "cpu_s": 3.5},
    ]
    assert matching.summary(results) == [
        "pump_mismatch_pct = 6", "pump_mismatch_seed = 4",
        "ical_error_pct = 4", "ical_error_seed = 7",
        "iunit_r_error_pct = 8", "iunit_r_error_seed = 4",
        "startup_ns = 9", "startup_seed = 4",
        "pulse_difference_ps = 12.5", "pulse_difference_seed = 4",
        "runs = 6", "cpu_s = 73.0",
    ]


def test_override_sets_the_deck_parameter_and_refuses_an_absent_one():
    deck = "title\n.param cw=0.15f\n.param code=7\n.param vout=0.325\n.end\n"
    changed = matching.override(deck, "code", 15)
    assert ".param code=15\n" in changed
    assert ".param vout=0.325\n" in changed
    with pytest.raises(matching.MeasurementError, match="band"):
        matching.override(deck, "band", 3)


def test_jobs_run_the_nominal_corner_first_and_every_seed():
    deck = "title\n.param code=7\n.param vout=0.325\n.end\n"
    planned = matching.jobs(deck, "start\n.end\n", range(1, 3), ((15, 0.2), (0, 0.45)))
    assert [(job[0], job[1]) for job in planned] == [
        ("pump", None), ("pump", None), ("startup", None),
        ("pump", 1), ("pump", 1), ("startup", 1),
        ("pump", 2), ("pump", 2), ("startup", 2),
    ]
    assert ".param code=15\n.param vout=0.200\n" in planned[0][3]
    assert ".param code=0\n.param vout=0.450\n" in planned[1][3]


def test_outside_the_sign_off_tool_the_bench_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert matching.main([]) == 1
    assert "not run by the sign-off tool" in capsys.readouterr().err


def test_every_device_of_the_pump_deck_draws_its_own_offset():
    cells = "".join((ROOT / "cells" / f"{name}.sp").read_text() for name in ("bias", "pfd", "cp", "calref"))
    bench = (ROOT / matching.PUMP_DECK).read_text()
    deck = mismatch.seeded_deck(bench, "", cells, 3)
    offsets = re.findall(r"delvtrand=(\S+)", deck)
    assert len(offsets) == len(mismatch.devices(cells)) > 200
    assert len(set(offsets)) == len(offsets)
    for copy in ("bias__xbias", "cp__xcp", "pfd__xpfd", "calref__xcalref"):
        assert f".subckt {copy} " in deck


def test_a_seed_gives_bias_the_same_offsets_in_both_decks():
    bias = (ROOT / "cells/bias.sp").read_text()
    cells = bias + "".join((ROOT / "cells" / f"{name}.sp").read_text() for name in ("pfd", "cp", "calref"))
    pump = re.findall(r"delvtrand=(\S+)", mismatch.seeded_deck((ROOT / matching.PUMP_DECK).read_text(), "", cells, 5))
    startup = re.findall(r"delvtrand=(\S+)",
                         mismatch.seeded_deck((ROOT / matching.STARTUP_DECK).read_text(), "", bias, 5))
    assert pump[:len(startup)] == startup
    assert pump[len(startup):len(startup) + 3] != startup[:3]
