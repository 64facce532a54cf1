import re
from pathlib import Path

import pytest

from stofrac.measurements import mismatch
from stofrac.benches import matching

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
sink_on_ps = 6.710000e+01
sink_off_ps = 1.218000e+02
source_on_ps = 6.720000e+01
source_off_ps = 1.207000e+02
pulse_charge_fc = -9.017000e-01
reached = 1.0000000000e+00
"""


def run(seed, **values):
    return {"deck": "pump", "seed": seed, **values}


def test_figures_reads_every_named_value():
    values = matching.figures(PUMP_LOG, matching.PUMP_FIGURES)
    assert values == {"source_ua": 41.27717, "sink_ua": 41.35637, "mismatch_pct": 0.1916816, "ical_ua": 41.29959,
                      "ical_ratio_error_pct": -0.04159236, "pulse_difference_ps": 11.126, "sink_on_ps": 67.1,
                      "sink_off_ps": 121.8, "source_on_ps": 67.2, "source_off_ps": 120.7, "pulse_charge_fc": -0.9017,
                      "cpu_s": 24.36}


@pytest.mark.parametrize("log, message", [
    ("", "printed no"),
    (PUMP_LOG.replace("sink_ua = 4.135637e+01\n", ""), "printed no sink_ua"),
    (PUMP_LOG.replace("mismatch_pct = 1.916816e-01", "mismatch_pct = failed"), "not a number"),
    (PUMP_LOG.replace("mismatch_pct = 1.916816e-01", "mismatch_pct = nan"), "not a number"),
    (PUMP_LOG + "mismatch_pct = 3.0\n", "printed twice"),
    (PUMP_LOG.replace("source_off_ps = 1.207000e+02\n", ""), "printed no source_off_ps"),
    (PUMP_LOG.replace("pulse_charge_fc = -9.017000e-01", "pulse_charge_fc = -"), "not a number"),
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


def edges(sink_on, sink_off, source_on, source_off, sink_ua=8.0, source_ua=8.4, charge_fc=0.0):
    return {"sink_on_ps": sink_on, "sink_off_ps": sink_off, "source_on_ps": source_on, "source_off_ps": source_off,
            "sink_ua": sink_ua, "source_ua": source_ua, "pulse_charge_fc": charge_fc}


def test_gate_pulses_take_sink_high_less_source_low_and_the_charge_at_the_mean_level():
    pulses = matching.gate_pulses(edges(10.0, 62.5, 12.0, 61.0, charge_fc=-0.82))
    assert pulses == pytest.approx({"up_gate_ps": 52.5, "dn_gate_ps": 49.0, "pulse_balance_ps": 3.5,
                                    "charge_ps": -100.0}, abs=1e-9)
    assert matching.gate_pulses(edges(12.0, 61.0, 10.0, 62.5))["pulse_balance_ps"] == pytest.approx(-3.5, abs=1e-9)


@pytest.mark.parametrize("values", [edges(62.5, 10.0, 12.0, 61.0), edges(10.0, 62.5, 61.0, 12.0),
                                    edges(10.0, 62.5, 12.0, 12.0), edges(10.0, 62.5, 12.0, 61.0, 0.0, 0.0)])
def test_gate_pulses_refuse_an_edge_out_of_order_or_no_pump(values):
    with pytest.raises(matching.MeasurementError):
        matching.gate_pulses(values)


def balance_runs(values, seed=0):
    points = [(code, vout) for code in (0, 15) for vout in (0.2, 0.325, 0.45)]
    return [{"deck": "pump", "seed": seed, "code": code, "vout": vout, "pulse_balance_ps": value}
            for (code, vout), value in zip(points, values)]


def test_balance_takes_the_largest_magnitude_of_the_six_nominal_points_in_either_order():
    runs = balance_runs([1.0, -0.5, -4.25, 0.2, 3.0, -1.0])
    assert (matching.balance(runs)["code"], matching.balance(runs)["vout"]) == (0, 0.45)
    assert matching.balance(runs[::-1])["pulse_balance_ps"] == -4.25

    runs = balance_runs([1.0, -0.5, -3.0, 0.2, 4.25, -1.0])
    assert (matching.balance(runs)["code"], matching.balance(runs)["vout"]) == (15, 0.325)
    assert matching.balance(runs[::-1])["pulse_balance_ps"] == 4.25


def test_balance_ignores_seeds_and_other_codes():
    runs = balance_runs([1.0, -0.5, -2.0, 0.2, 3.0, -1.0])
    runs += balance_runs([9.0] * 6, seed=3)
    runs.append({"deck": "pump", "seed": 0, "code": 8, "vout": 0.325, "pulse_balance_ps": -9.0})
    assert matching.balance(runs)["pulse_balance_ps"] == 3.0


def test_balance_fails_on_a_missing_or_repeated_point():
    runs = balance_runs([1.0, -0.5, -2.0, 0.2, 3.0, -1.0])
    with pytest.raises(matching.MeasurementError, match="code 15 and 0.325"):
        matching.balance(runs[:4] + runs[5:])
    with pytest.raises(matching.MeasurementError, match="2 nominal"):
        matching.balance(runs + runs[:1])
    with pytest.raises(matching.MeasurementError):
        matching.balance(balance_runs([1.0] * 6, seed=2))


def test_summary_prints_magnitudes_and_seeds():
    nominal = balance_runs([1.0, -0.5, -2.0, 0.2, 3.0, -1.0])
    for run, charge in zip(nominal, [-110.0, -20.0, -58.0, -5.0, -2.0, -8.0]):
        run.update(mismatch_pct=0.1, ical_ratio_error_pct=0.1, pulse_difference_ps=0.3, charge_ps=charge, cpu_s=10.0)
    results = [
        *nominal,
        {"deck": "pump", "seed": 0, "mismatch_pct": 0.2, "ical_ratio_error_pct": 0.1, "pulse_difference_ps": 11.0,
         "pulse_balance_ps": 0.1, "charge_ps": -9.0, "cpu_s": 20.0},
        {"deck": "pump", "seed": 4, "mismatch_pct": -6.0, "ical_ratio_error_pct": 3.0, "pulse_difference_ps": 12.5,
         "pulse_balance_ps": -4.5, "charge_ps": 130.0, "cpu_s": 21.0},
        {"deck": "pump", "seed": 7, "mismatch_pct": 5.0, "ical_ratio_error_pct": -4.0, "pulse_difference_ps": 9.0,
         "pulse_balance_ps": 2.0, "charge_ps": -40.0, "cpu_s": 22.0},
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
        "pulse_balance_ps = 3", "pulse_balance_code = 15", "pulse_balance_vout = 0.325",
        "pulse_balance_worst_ps = 4.5", "pulse_balance_worst_seed = 4",
        "pulse_charge_ps = 130", "pulse_charge_seed = 4",
        "runs = 12", "decks = 6", "cpu_s = 133.0",
    ]


def test_override_sets_the_deck_parameter_and_refuses_an_absent_one():
    deck = "title\n.param cw=0.15f\n.param code=7\n.param vout=0.325\n.end\n"
    changed = matching.override(deck, "code", 15)
    assert ".param code=15\n" in changed
    assert ".param vout=0.325\n" in changed
    with pytest.raises(matching.MeasurementError, match="band"):
        matching.override(deck, "band", 3)


def test_set_line_takes_exactly_one_line_and_names_it_otherwise():
    deck = "title\n.PARAM code=7\n.param vout=0.325\n.end\n"
    assert matching.set_line(deck, r"^\.param\s+code\s*=.*$", ".param code=15", ".param code=") == (
        "title\n.param code=15\n.param vout=0.325\n.end\n")
    with pytest.raises(matching.MeasurementError, match=r"^the deck has no single '\.param band=' line to set$"):
        matching.override(deck, "band", 3)
    with pytest.raises(matching.MeasurementError, match=r"^the deck has no single 'compose codes values' line"):
        matching.with_points(deck, [(0, 0.2)])


def test_jobs_run_one_pump_deck_a_seed_with_every_point():
    deck = "title\n.control\ncompose codes values 7\ncompose vouts values 0.325\n.endc\n.end\n"
    planned = matching.jobs(deck, "start\n.end\n", range(1, 3), ((15, 0.2), (0, 0.45)), ((0, 0.325),))
    assert [(job[0], job[1]) for job in planned] == [
        ("pump", None), ("startup", None), ("pump", 1), ("startup", 1), ("pump", 2), ("startup", 2)]
    assert planned[0][2] == [(15, 0.2), (0, 0.45), (0, 0.325)]
    assert "compose codes values 15 0 0\ncompose vouts values 0.200 0.450 0.325\n" in planned[0][3]
    assert planned[2][2] == [(15, 0.2), (0, 0.45)]
    assert "compose codes values 15 0\ncompose vouts values 0.200 0.450\n" in planned[2][3]


def test_with_points_refuses_a_deck_without_its_point_lines():
    with pytest.raises(matching.MeasurementError, match="compose vouts"):
        matching.with_points("title\ncompose codes values 7\n.end\n", [(0, 0.2)])
    with pytest.raises(matching.MeasurementError, match="compose codes"):
        matching.with_points("compose codes values 7\ncompose codes values 8\ncompose vouts values 0.2\n",
                             [(0, 0.2)])


def test_the_pump_deck_sets_its_points_in_place_of_the_default():
    deck = matching.with_points((ROOT / matching.PUMP_DECK).read_text(), matching.PUMP_POINTS)
    assert "compose codes values 15 15 0 0 8\n" in deck
    assert "compose vouts values 0.200 0.450 0.200 0.450 0.325\n" in deck


POINT = """pump point {index}
code = {code}
vout_v = {vout}
source_ua = {source}
sink_ua = {sink}
mismatch_pct = 0.5
ical_ratio_error_pct = {ical_error}
up_pulse_ps = 43.5
pulse_difference_ps = 1.25
sink_on_ps = 67.1
sink_off_ps = 121.8
source_on_ps = 67.2
source_off_ps = 120.7
pulse_charge_fc = -0.9
reached = 1.0
"""


def pump_log(points, readings=(12.5, 20.0), ical=17.0):
    # the shell's readings land ahead of ngspice's own output, as in a real log
    log = "".join(f"cpu_s_{index} = {cpu}\n" for index, cpu in enumerate(readings))
    log += f"Circuit: pump matching testbench\nical_ua = {ical}\ndelta_v_v = 0.159\n"
    for index, (code, vout) in enumerate(points):
        log += POINT.format(index=index, code=f"{code:e}", vout=f"{vout:e}", source=8.0 + code, sink=8.1 + code,
                            ical_error=0.1 * (index + 1))
        log += "up_rise             =  1.553337e-09\n"
    return log


def test_pump_points_read_each_point_in_order_with_the_shared_gain_step():
    points = [(15, 0.2), (0, 0.45)]
    results = matching.pump_points(pump_log(points), points)
    assert [(run["code"], run["vout"]) for run in results] == points
    assert [run["source_ua"] for run in results] == [23.0, 8.0]
    assert [run["ical_ratio_error_pct"] for run in results] == pytest.approx([0.1, 0.2])
    assert [run["ical_ua"] for run in results] == [17.0, 17.0]
    assert [run["cpu_s"] for run in results] == pytest.approx([12.5, 7.5])
    assert sum(run["cpu_s"] for run in results) == pytest.approx(20.0)


@pytest.mark.parametrize("log, message", [
    (pump_log([(15, 0.2)], readings=(12.5,)), "points 0, not 0 to 1"),
    (pump_log([(15, 0.2), (0, 0.45)]).replace("pump point 1", "pump point 2"), "points 0, 2"),
    (pump_log([(0, 0.45), (15, 0.2)]), "not code 15 at 0.2 V"),
    (pump_log([(15, 0.2), (0, 0.2)]), "not code 0 at 0.45 V"),
    (pump_log([(15, 0.2), (0, 0.45)], readings=(12.5,)), "printed no cpu_s_1"),
    (pump_log([(15, 0.2), (0, 0.45)], readings=(12.5, 9.0)), "time falls"),
    (pump_log([(15, 0.2), (0, 0.45)]).replace("ical_ua = 17.0\n", ""), "printed no ical_ua"),
    (pump_log([(15, 0.2), (0, 0.45)]).replace("sink_ua = 23.1\n", ""), "printed no sink_ua"),
    ("\n".join(pump_log([(15, 0.2), (0, 0.45)]).splitlines()[:-3]), "printed no"),
    (pump_log([(15, 0.2), (0, 0.45)]).replace("reached = 1.0\nup_rise", "reached = 0\nup_rise", 1), "stop time"),
])
def test_pump_points_fail_on_a_missing_garbled_or_misplaced_point(log, message):
    with pytest.raises(matching.MeasurementError, match=message):
        matching.pump_points(log, [(15, 0.2), (0, 0.45)])


def test_the_bench_runs_each_balance_point_on_the_nominal_run():
    points = set(matching.PUMP_POINTS) | set(matching.NOMINAL_POINTS)
    assert {(code, vout) for code in matching.BALANCE_CODES for vout in matching.BALANCE_VOUTS} <= points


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
