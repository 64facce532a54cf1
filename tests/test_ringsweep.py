import json
import math

import numpy as np
import pytest

from stofrac.benches import ringsweep

VOLTAGES = np.array([0.20, 0.25, 0.30, 0.35, 0.40, 0.45])
STEP = 1.08
TUNING = 1.15


def ideal_table():
    """Bands 8 % apart, each falling linearly by 15 % of its high end over the window."""
    bands = np.arange(16)[:, None]
    return 10 * STEP ** -bands * (TUNING - 0.6 * (VOLTAGES[None, :] - 0.20))


def test_known_figures():
    result = ringsweep.figures(VOLTAGES, ideal_table(), 0.3248)
    assert result["band0_low_edge_ghz"] == pytest.approx(11.5)
    assert result["band15_high_edge_ghz"] == pytest.approx(10 * STEP ** -15)
    assert result["step_min_pct"] == pytest.approx(8.0)
    assert result["step_max_pct"] == pytest.approx(8.0)
    overlap = (TUNING / STEP - 1) / (np.sqrt(TUNING) * (1 - 1 / STEP))
    assert result["overlap_min_pct"] == pytest.approx(100 * overlap)
    # bands 10 and 11 both cross 4.75 GHz, and the slower one has the lower gain
    assert result["gain_near_4p75_ghz_per_v"] == pytest.approx(10 * STEP ** -11 * 0.6)


@pytest.mark.parametrize("narrow", [3, 11])
def test_smallest_overlap_and_largest_step_found_anywhere(narrow):
    table = ideal_table()
    table[narrow + 1:] /= 1.03
    result = ringsweep.figures(VOLTAGES, table, 0.3248)
    assert result["step_max_pct"] == pytest.approx(100 * (STEP * 1.03 - 1))
    assert result["step_min_pct"] == pytest.approx(8.0)
    overlap = (TUNING / (STEP * 1.03) - 1) / (np.sqrt(TUNING) * (1 - 1 / (STEP * 1.03)))
    assert result["overlap_min_pct"] == pytest.approx(100 * overlap)


def test_table_short_of_the_window_fails():
    with pytest.raises(ValueError):
        ringsweep.figures(VOLTAGES[1:], ideal_table()[:, 1:], 0.3248)


def write(path, rows):
    path.write_text("corner,band,vtune_v,frequency_ghz,cpu_s\n" + "".join(f"tt,{row}\n" for row in rows))


def test_table_round_trip(tmp_path):
    table = ideal_table()
    rows = [f"{band},{vtune},{table[band, index]},2.0" for band in range(16) for index, vtune in enumerate(VOLTAGES)]
    write(tmp_path / "sweep.csv", rows)
    voltages, values = ringsweep.read_table(tmp_path / "sweep.csv")
    assert np.allclose(voltages, VOLTAGES)
    assert np.allclose(values, table)


def test_missing_band_fails(tmp_path):
    rows = [f"{band},{vtune},5.0,2.0" for band in range(15) for vtune in VOLTAGES]
    write(tmp_path / "sweep.csv", rows)
    with pytest.raises(ValueError):
        ringsweep.read_table(tmp_path / "sweep.csv")


def test_garbled_row_fails(tmp_path):
    rows = [f"{band},{vtune},5.0,2.0" for band in range(16) for vtune in VOLTAGES]
    rows[7] = "3,0.30,fast,2.0"
    write(tmp_path / "sweep.csv", rows)
    with pytest.raises(ValueError):
        ringsweep.read_table(tmp_path / "sweep.csv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        ringsweep.read_table(tmp_path / "absent.csv")


def test_run_without_stop_time_fails():
    with pytest.raises(ringsweep.spice.SimulationError):
        ringsweep.frequency("frequency_ghz = 5.0\nreached = 0\n")
    with pytest.raises(ringsweep.spice.SimulationError):
        ringsweep.frequency("reached = 1\n")
    assert ringsweep.frequency("frequency_ghz = 5.25e+00\nreached = 1\n") == 5.25


@pytest.mark.parametrize("flat", [2, 13])
def test_least_tuning_below_mid_found_anywhere(flat):
    table = ideal_table()
    result = ringsweep.figures(VOLTAGES, table, vm=0.3248)
    at_mid = TUNING - 0.6 * (0.3248 - 0.20)
    assert result["below_mid_min_pct"] == pytest.approx(100 * (TUNING / at_mid - 1))
    assert result["above_mid_min_pct"] == pytest.approx(100 * (at_mid - 1))
    table[flat, 0] = table[flat, 1]
    flattened = ringsweep.figures(VOLTAGES, table, vm=0.3248)
    expected = (TUNING - 0.6 * 0.05) / at_mid - 1
    assert flattened["below_mid_min_pct"] == pytest.approx(100 * expected)


# lock ranges and local gains

SLOPE = 3.0
CURVE = 20.0
VM = 0.325


def curved(vtune):
    """A band falling at 3 GHz/V at V_M, its gain growing by 40 GHz/V^2 towards higher vtune."""
    return 5.4 - SLOPE * (vtune - VM) - CURVE * (vtune - VM) ** 2


@pytest.mark.parametrize("offset", [-0.06, 0.0, 0.045])
def test_pair_gain_returns_slope_and_curvature(offset):
    centre = VM + offset
    gain, frequency = ringsweep.pair_gain(curved(centre - 0.010), curved(centre + 0.010))
    assert gain == pytest.approx(SLOPE + 2 * CURVE * offset, rel=1e-9)
    assert ringsweep.PAIR_V == 0.010
    assert frequency == pytest.approx(curved(centre) - CURVE * 0.010 ** 2, rel=1e-9)


def test_flatness_sign_and_size():
    edges = [ringsweep.pair_gain(curved(v - 0.005), curved(v + 0.005))[0] for v in (VM - 0.05, VM, VM + 0.05)]
    # 2 * 20 * 0.05 / 3 = 66.7 % above V_M at the high side, 66.7 % below at the low side: a tie, so the first
    assert abs(ringsweep.flatness_pct(edges, edges[1])) == pytest.approx(66.67, abs=0.01)
    assert ringsweep.flatness_pct([3.0, 3.3, 2.85], 3.0) == pytest.approx(10.0)
    assert ringsweep.flatness_pct([3.0, 2.85, 3.3], 3.0) == pytest.approx(10.0)
    assert ringsweep.flatness_pct([3.0, 2.6, 3.2], 3.0) == pytest.approx(-13.33, abs=0.01)
    assert ringsweep.flatness_pct([3.2, 2.6, 3.0], 3.0) == pytest.approx(-13.33, abs=0.01)


@pytest.mark.parametrize("pair", [(5.0, math.nan), (5.0, 5.1), (-1.0, -2.0), (5.0, 5.0)])
def test_garbled_pair_fails(pair):
    with pytest.raises(ValueError):
        ringsweep.pair_gain(*pair)


def test_flatness_of_nothing_fails():
    with pytest.raises(ValueError):
        ringsweep.flatness_pct([], 3.0)
    with pytest.raises(ValueError):
        ringsweep.flatness_pct([3.0, math.nan], 3.0)


def test_spread_names_both_ends_in_either_order():
    assert ringsweep.spread({"ss": 0.5, "ff": 1.5, "tt": 1.0}) == (pytest.approx(3.0), "ff", "ss")
    assert ringsweep.spread({"ff": 1.5, "ss": 0.5, "tt": 1.0}) == (pytest.approx(3.0), "ff", "ss")
    with pytest.raises(ValueError):
        ringsweep.spread({"ss": 0.0, "ff": 1.5})
    with pytest.raises(ValueError):
        ringsweep.spread({})


def test_pick_band_nearest_and_slower_on_a_tie():
    at_mid = 10 * STEP ** -np.arange(16.0)
    assert ringsweep.pick_band(at_mid, at_mid[6] * 1.01) == 6
    assert ringsweep.pick_band(at_mid, at_mid[6] / 1.01) == 6
    # exactly between bands 6 and 7 in ratio
    assert ringsweep.pick_band(at_mid, np.sqrt(at_mid[6] * at_mid[7])) == 7
    assert ringsweep.pick_band(at_mid, 100.0) == 0
    assert ringsweep.pick_band(at_mid, 0.1) == 15
    with pytest.raises(ValueError):
        ringsweep.pick_band(at_mid, 0.0)
    with pytest.raises(ValueError):
        ringsweep.pick_band(np.r_[at_mid[:-1], math.nan], 5.0)


def test_lock_range_and_pickable_bands():
    at_mid = 10 * STEP ** -np.arange(16.0)
    floor, ceiling = ringsweep.lock_range(at_mid, 5)
    assert floor == pytest.approx(at_mid[5] / np.sqrt(STEP))
    assert ceiling == pytest.approx(at_mid[5] * np.sqrt(STEP))
    # the end bands mirror their one neighbour
    assert ringsweep.lock_range(at_mid, 0)[1] == pytest.approx(10 * np.sqrt(STEP))
    assert ringsweep.lock_range(at_mid, 15)[0] == pytest.approx(at_mid[15] / np.sqrt(STEP))
    bands = ringsweep.pickable_bands(at_mid)
    nearest = {ringsweep.pick_band(at_mid, target) for target in np.linspace(4.75, 6.0, 400)}
    assert set(bands) == nearest
    with pytest.raises(ValueError):
        ringsweep.lock_range(at_mid[::-1], 5)


def test_voltage_at_inverts_a_falling_curve():
    voltages = np.array([0.20, 0.25, 0.30, 0.35, 0.40, 0.45])
    frequencies = 6.0 - 4.0 * (voltages - 0.20)
    assert ringsweep.voltage_at(voltages, frequencies, 5.5) == pytest.approx(0.325)
    with pytest.raises(ValueError):
        ringsweep.voltage_at(voltages, frequencies, 6.5)
    with pytest.raises(ValueError):
        ringsweep.voltage_at(voltages, frequencies[::-1], 5.5)


def test_lock_plan_puts_half_steps_around_v_mid():
    table = 10 * STEP ** -np.arange(16)[:, None] * (TUNING - 0.6 * (VOLTAGES[None, :] - 0.20))
    at_mid, bands, locks = ringsweep.lock_plan(VOLTAGES, table, 0.3248)
    for band, points in bands.items():
        assert points[2] == pytest.approx(0.3248)
        assert points[0] < points[1] < points[2] < points[3] < points[4]
        floor, ceiling = ringsweep.lock_range(at_mid, band)
        assert np.interp(points[4], VOLTAGES, table[band]) == pytest.approx(floor)
        assert np.interp(points[0], VOLTAGES, table[band]) == pytest.approx(ceiling)
    for target, (band, vlock) in locks.items():
        assert band in bands
        assert np.interp(vlock, VOLTAGES, table[band]) == pytest.approx(target)


def lock_result(corner, ks, flatness):
    locks = {str(target): {"band": 3, "vlock_v": 0.3, "gain_ghz_per_v": 5.0, "k_per_v": k}
             for target, k in zip(ringsweep.TARGETS_GHZ, ks)}
    return {"corner": corner, "locks": locks, "bands": {"3": {"flatness_pct": flatness}}}


@pytest.mark.parametrize("order", [1, -1])
def test_spread_over_results_in_either_order(tmp_path, capsys, order):
    paths = []
    for corner, ks, flat in [("ss", (0.9, 0.6, 0.7), -3.0), ("ff", (1.8, 1.5, 1.2), 9.5)][::order]:
        path = tmp_path / f"lock_{corner}.json"
        path.write_text(json.dumps(lock_result(corner, ks, flat)))
        paths.append(str(path))
    ringsweep.main(["spread", *paths])
    printed = capsys.readouterr().out
    assert "k_max/k_min = 3.000" in printed
    assert "highest ff, N = 19" in printed and "lowest ss, N = 21.5" in printed
    assert "worst flatness = +9.50 % (ff, band 3)" in printed


def test_spread_of_a_garbled_result_fails(tmp_path):
    path = tmp_path / "lock_tt.json"
    path.write_text(json.dumps({"corner": "tt", "locks": {"4.75": {"band": 3}}}))
    with pytest.raises(ValueError):
        ringsweep.main(["spread", str(path)])
    path.write_text("{not json")
    with pytest.raises(ValueError):
        ringsweep.main(["spread", str(path)])


def fake_runs(monkeypatch, failing):
    """Ring runs on the curved band, failing at the given voltages, counting every call."""
    calls = []

    def run_point(folder, corner, band, vtune):
        calls.append(vtune)
        if any(abs(vtune - bad) < 1e-9 for bad in failing):
            raise ringsweep.spice.SimulationError("Timestep too small")
        return {"frequency_ghz": curved(vtune), "cpu_s": 1.0}

    monkeypatch.setattr(ringsweep, "run_point", run_point)
    return calls


def test_pair_retried_higher_after_a_failed_run(monkeypatch):
    calls = fake_runs(monkeypatch, [VM - ringsweep.PAIR_V])
    gain, frequency, used, cpu = ringsweep.pair_at(None, "tt", 7, VM)
    assert used == pytest.approx(VM + ringsweep.NUDGE_V, abs=1e-9)
    assert gain == pytest.approx(SLOPE + 2 * CURVE * ringsweep.NUDGE_V, rel=1e-6)
    assert cpu == 2.0
    assert len(calls) == 3


def test_pair_that_never_runs_fails(monkeypatch):
    fake_runs(monkeypatch, [round(VM + ringsweep.PAIR_V + k * ringsweep.NUDGE_V, 4) for k in range(3)])
    with pytest.raises(ringsweep.spice.SimulationError):
        ringsweep.pair_at(None, "tt", 7, VM)


def test_lock_check_on_straight_bands(monkeypatch):
    table = ideal_table()

    def run_point(folder, corner, band, vtune):
        return {"frequency_ghz": 10 * STEP ** -band * (TUNING - 0.6 * (vtune - 0.20)), "cpu_s": 1.0}

    monkeypatch.setattr(ringsweep, "run_point", run_point)
    result = ringsweep.lock_check(None, "tt", VOLTAGES, table, 1, VM)
    assert result["bands"] and all(row["flatness_pct"] == pytest.approx(0, abs=1e-6) for row in result["bands"].values())
    for target, row in result["locks"].items():
        gain = 10 * STEP ** -row["band"] * 0.6
        assert row["gain_ghz_per_v"] == pytest.approx(gain, rel=1e-6)
        assert row["k_per_v"] == pytest.approx(gain / target, rel=1e-6)
        frequency = 10 * STEP ** -row["band"] * (TUNING - 0.6 * (row["vlock_v"] - 0.20))
        assert frequency == pytest.approx(target, rel=1e-6)


def test_v_mid_token_takes_the_corners_value():
    assert ringsweep.parse_voltages("0.20,V_M,0.45", 0.30043) == pytest.approx([0.20, 0.3004, 0.45])
    assert ringsweep.parse_voltages("0.45,V_M,0.20", 0.2638) == pytest.approx([0.20, 0.2638, 0.45])
    with pytest.raises(ValueError):
        ringsweep.parse_voltages("0.20,V_X", 0.3)
    with pytest.raises(ValueError):
        ringsweep.parse_voltages("0.20,0.20", 0.3)


def test_v_mid_is_read_from_the_taps_run(tmp_path, monkeypatch):
    calls = []

    def fake_run(text, folder, name):
        calls.append(text)
        folder.mkdir(parents=True, exist_ok=True)
        log = "v_m_v = 0.2638\nv_a_v = 0.1844\n"
        (folder / "taps.log").write_text(log)
        return log, 1.0

    monkeypatch.setattr(ringsweep.spice, "run", fake_run)
    assert ringsweep.v_mid("slow_cold", tmp_path) == pytest.approx(0.2638)
    assert ringsweep.v_mid("slow_cold", tmp_path) == pytest.approx(0.2638)
    assert len(calls) == 1
    assert "7nm_SS.pm" in calls[0] and ".temp -40" in calls[0] and "cells/calref.sp" in calls[0]
    with pytest.raises(ValueError):
        ringsweep.v_mid("nocorner", tmp_path)
    (tmp_path / "taps_tt").mkdir()
    (tmp_path / "taps_tt" / "taps.log").write_text("garbled\n")
    monkeypatch.setattr(ringsweep.spice, "run", lambda text, folder, name: ("no figure\n", 1.0))
    with pytest.raises(ringsweep.spice.SimulationError):
        ringsweep.v_mid("tt", tmp_path)


def test_wire_load_replaces_the_decks_own():
    assert ".param cw=0.15f" in ringsweep.deck("ss", 0, 0.2).splitlines()
    text = ringsweep.deck("ss", 0, 0.2, "0.3f").splitlines()
    assert ".param cw=0.3f" in text and ".param cw=0.15f" not in text


def test_wire_load_without_its_line_fails(monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "ring.sp").write_text("title\n.param cw=0.2f\n.control\n.endc\n")
    monkeypatch.setattr(ringsweep, "ROOT", tmp_path)
    with pytest.raises(ValueError, match="wire load"):
        ringsweep.deck("tt", 0, 0.2, "0.3f")


def fake_spice(monkeypatch, logs):
    """spice.run that writes and returns the given logs in turn, raising as the real one does on an error line."""
    calls = []

    def run(text, folder, name):
        log = logs[len(calls)]
        calls.append(text)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.log").write_text(log)
        if any(line.lower().startswith("error") for line in log.splitlines()):
            raise ringsweep.spice.SimulationError("ngspice reported an error")
        return log, 2.0

    monkeypatch.setattr(ringsweep.spice, "run", run)
    return calls


STOPPED = "Error: measure t_first when(WHEN) : out of interval\nerror: ring did not run after 2e-09\nreached = 1\n"
RAN = "frequency_ghz = 6.437\nreached = 1\n"


def test_ring_that_did_not_start_is_run_again_from_a_higher_start(monkeypatch, tmp_path):
    calls = fake_spice(monkeypatch, [STOPPED, RAN])
    point = ringsweep.run_point(tmp_path, "slow_cold", 0, 0.40)
    assert point["frequency_ghz"] == 6.437 and point["vtune_v"] == 0.40
    assert ".param start=0.3" not in calls[0] and ".param start=0.3" in calls[1]
    assert ".param vtune=0.4" in calls[1]


@pytest.mark.parametrize("logs", [[STOPPED, STOPPED], ["Error: timestep too small\nreached = 0\n", RAN]])
def test_ring_failing_otherwise_or_twice_fails(monkeypatch, tmp_path, logs):
    calls = fake_spice(monkeypatch, logs)
    with pytest.raises(ringsweep.spice.SimulationError):
        ringsweep.run_point(tmp_path, "tt", 0, 0.40)
    assert len(calls) == (2 if logs[1] is STOPPED else 1)
