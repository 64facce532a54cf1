import math

import numpy as np
import pytest

from stofrac.benches import bench, offsetbench


def record(offset_ps, seed=None):
    return {"offset_s": offset_ps * 1e-12, "seed": seed}


def test_slope_of_known_runs():
    # 13.6 uA: 20 ps more lag takes 0.272 fC more off the filter
    assert offsetbench.charge_slope(0.0, 0.5e-15, 20e-12, 0.5e-15 - 0.272e-15) == pytest.approx(-13.6e-6)
    assert offsetbench.charge_slope(20e-12, 0.228e-15, 0.0, 0.5e-15) == pytest.approx(-13.6e-6)


def test_slope_must_fall():
    with pytest.raises(ValueError):
        offsetbench.charge_slope(0.0, 0.0, 20e-12, 0.272e-15)
    with pytest.raises(ValueError):
        offsetbench.charge_slope(10e-12, 0.1e-15, 10e-12, 0.2e-15)
    with pytest.raises(ValueError):
        offsetbench.charge_slope(0.0, math.nan, 20e-12, 0.1e-15)
    with pytest.raises(ValueError):
        offsetbench.charge_slope(0.0, None, 20e-12, 0.1e-15)


def test_offset_of_known_charge():
    # 0.68 fC left at zero lag by a 13.6 uA pump needs a 50 ps lag, and the sign follows the charge
    assert offsetbench.static_offset(0.68e-15, -13.6e-6) == pytest.approx(50e-12)
    assert offsetbench.static_offset(-0.68e-15, -13.6e-6) == pytest.approx(-50e-12)
    assert offsetbench.static_offset(0.68e-15, -27.2e-6) == pytest.approx(25e-12)


def test_offset_refuses_a_bad_slope():
    with pytest.raises(ValueError):
        offsetbench.static_offset(0.68e-15, 13.6e-6)
    with pytest.raises(ValueError):
        offsetbench.static_offset(math.inf, -13.6e-6)


def test_largest_by_magnitude_in_either_order():
    small, large, middle = record(+12.0, 1), record(-40.0, 2), record(+31.0, 3)
    assert offsetbench.largest([small, large, middle], 1) == [large]
    assert offsetbench.largest([middle, small, large], 1) == [large]
    assert offsetbench.largest([large, middle, small], 2) == [large, middle]
    assert offsetbench.largest([small, middle, large], 2) == [large, middle]


def test_largest_needs_enough_runs():
    with pytest.raises(ValueError):
        offsetbench.largest([record(1.0)], 3)
    with pytest.raises(ValueError):
        offsetbench.largest([], 1)


def test_points_cover_each_lock_range_once():
    locks = [{"n": 19, "band": 3, "trim": 5, "vtune": 0.3312},
             {"n": 21.5, "band": 7, "trim": 5, "vtune": 0.3001},
             {"n": 24, "band": 11, "trim": 8, "vtune": 0.3101}]
    ends = [{"low": 0.2301, "high": 0.3899}, {"low": 0.2301, "high": 0.3899}, {"low": 0.2412, "high": 0.3755}]
    points = offsetbench.offset_points(locks, ends)
    keys = [(point["trim"], point["vtune"]) for point in points]
    assert len(keys) == len(set(keys)) == 7
    assert (5, 0.2301) in keys and (5, 0.3899) in keys
    assert (8, 0.2412) in keys and (8, 0.3755) in keys
    assert {(5, 0.3312), (5, 0.3001), (8, 0.3101)} <= set(keys)
    low = next(point for point in points if point["vtune"] == 0.2412 and point["trim"] == 8)
    assert low["band"] == 11 and low["kind"] == "low"


def test_points_need_lock_points_and_their_ranges():
    with pytest.raises(ValueError):
        offsetbench.offset_points([], [])
    with pytest.raises(KeyError):
        offsetbench.offset_points([{"n": 19, "band": 3, "vtune": 0.33}], [{"low": 0.25, "high": 0.37}])
    with pytest.raises(ValueError):
        offsetbench.offset_points([{"n": 19, "band": 3, "trim": 5, "vtune": 0.33}], [])


class TableRuns:
    """Ring deck runs answered from a table: 6 GHz in band 0 at V_M, each band 8 % slower, and a gain that may
    bend with the voltage."""

    V_M = 0.3086
    GAIN = 5e9
    STEP = 1.08

    def __init__(self, bend=0.0):
        self.bend = bend
        self.points = []

    def frequency(self, band, vtune):
        moved = vtune - self.V_M
        return 6e9 * self.STEP ** -band - self.GAIN * (moved + self.bend * moved**2)

    def many(self, jobs):
        self.points += [(job[1]["band"], job[1]["vtune"]) for job in jobs]
        return [{"frequency_ghz": self.frequency(job[1]["band"], job[1]["vtune"]) / 1e9} for job in jobs]


def measured_ring(runs, bands, points=(0.2386, 0.3886)):
    """A ring deck with each band's gain points run, as the preset leaves it."""
    ring = bench.Ring(runs)
    ring.many([(band, vtune) for band in bands for vtune in points])
    return ring


TAPS = {"v_m": TableRuns.V_M, "v_a": 0.2386, "v_b": 0.3886}


def test_range_ends_reach_the_geometric_midpoints_on_a_straight_ring():
    runs = TableRuns()
    ends = offsetbench.range_ends(measured_ring(runs, [5]), TAPS, 5)
    at_mid = [6e9 * TableRuns.STEP ** -band for band in (4, 5, 6)]
    assert ends["ceiling_hz"] == pytest.approx(math.sqrt(at_mid[0] * at_mid[1]))
    assert ends["floor_hz"] == pytest.approx(math.sqrt(at_mid[1] * at_mid[2]))
    # half a band step over 5 GHz/V: 6 GHz / 1.08^5 * (sqrt(1.08) - 1) / 5e9 is 31.6 mV above and below
    assert ends["low"] == pytest.approx(TableRuns.V_M - at_mid[1] * (math.sqrt(1.08) - 1) / 5e9, abs=2e-6)
    assert ends["high"] == pytest.approx(TableRuns.V_M + at_mid[1] * (1 - 1 / math.sqrt(1.08)) / 5e9, abs=2e-6)
    assert ends["low"] < TableRuns.V_M < ends["high"]
    assert (4, TableRuns.V_M) in runs.points and (6, TableRuns.V_M) in runs.points
    # the two neighbours, the band at V_M and one run at each end
    assert len(runs.points) == 2 + 3 + 2


def test_range_ends_of_the_first_and_last_band_mirror_the_one_neighbour():
    runs = TableRuns()
    ring = measured_ring(runs, [0, 15])
    first = offsetbench.range_ends(ring, TAPS, 0)
    last = offsetbench.range_ends(ring, TAPS, 15)
    assert first["ceiling_hz"] / 6e9 == pytest.approx(math.sqrt(1.08))
    assert last["floor_hz"] / (6e9 * 1.08**-15) == pytest.approx(1 / math.sqrt(1.08))
    assert all(band in range(16) for band, _ in runs.points)


@pytest.mark.parametrize("bend", [-2.0, 1.0, 2.0])
def test_range_ends_on_a_bent_ring_sit_within_a_third_of_a_millivolt(bend):
    # a gain that changes by 30 % over the range at a bend of 2, more than any corner's ring bends
    runs = TableRuns(bend=bend)
    ends = offsetbench.range_ends(measured_ring(runs, [5]), TAPS, 5)
    for kind, target in (("low", ends["ceiling_hz"]), ("high", ends["floor_hz"])):
        exact = TableRuns.V_M + next(root for root in np.roots([bend, 1.0, (target - 6e9 * 1.08**-5) / 5e9]).real
                                     if abs(root) < 0.1)
        assert ends[kind] == pytest.approx(exact, abs=0.3e-3)


def test_range_ends_stay_inside_the_window():
    runs = TableRuns()
    runs.GAIN = 0.5e9
    ends = offsetbench.range_ends(measured_ring(runs, [5]), TAPS, 5)
    assert (ends["low"], ends["high"]) == bench.WINDOW_V


def test_range_ends_need_a_falling_band():
    runs = TableRuns()
    runs.GAIN = -5e9
    with pytest.raises(offsetbench.spice.SimulationError):
        offsetbench.range_ends(measured_ring(runs, [5]), TAPS, 5)
    with pytest.raises(offsetbench.spice.SimulationError):
        offsetbench.range_ends(measured_ring(TableRuns(), [5], points=()), TAPS, 5)


def test_voltage_guess_between_and_beyond_the_measured_points():
    known = [(0.30, 5.2e9), (0.25, 5.5e9), (0.40, 4.8e9)]
    assert offsetbench.voltage_guess(known, 5.35e9) == pytest.approx(0.275)
    assert offsetbench.voltage_guess(known, 5.0e9) == pytest.approx(0.35)
    assert offsetbench.voltage_guess(known, 5.8e9) == pytest.approx(0.20)
    assert offsetbench.voltage_guess(known, 4.6e9) == pytest.approx(0.45)


class LinearPump:
    """Stands in for the ripple deck: a charge that falls by the pump current times the lag."""

    def __init__(self, charge, current):
        self.charge, self.current = charge, current

    def spurs(self, jobs):
        return [{"charge_c": self.charge - self.current * values["offset"]} for values, _, _ in jobs]


def test_full_step_secant_of_a_linear_pump():
    point = {"band": 7, "trim": 4, "vtune": 0.3271, "kind": "lock", "n": 21.5, "seed": None, "step": "screening"}
    # the screen read 30 ps with a slope 30 % low; the two full-step runs put the offset at 0.2667 fC / 12.45 uA
    screened = {**point, "charge_c": 0.3e-15, "slope": -8.7e-6, "offset_s": 30e-12}
    rerun = offsetbench.full_step(LinearPump(0.2667e-15, 12.45e-6), [screened])[0]
    assert rerun["offset_s"] == pytest.approx(0.2667e-15 / 12.45e-6)
    assert rerun["slope"] == pytest.approx(-12.45e-6)
    assert rerun["step"] == "full"
    lead = offsetbench.full_step(LinearPump(-0.2667e-15, 12.45e-6), [{**screened, "offset_s": -30e-12}])[0]
    assert lead["offset_s"] == pytest.approx(-0.2667e-15 / 12.45e-6)


def test_full_step_refuses_a_reversed_pump():
    screened = {"band": 7, "trim": 4, "vtune": 0.33, "kind": "lock", "n": 19, "seed": 3, "offset_s": 20e-12}
    with pytest.raises(ValueError):
        offsetbench.full_step(LinearPump(0.2e-15, -12.45e-6), [screened])


def test_worst_corner_by_magnitude_in_either_order():
    assert offsetbench.worst_corner({"tt": 17e-12, "ss": 22.2e-12, "ff": 26.5e-12}) == "ff"
    assert offsetbench.worst_corner({"tt": 26.5e-12, "ss": 22.2e-12, "ff": 17e-12}) == "tt"
    assert offsetbench.worst_corner({"tt": 17e-12, "ss": -28e-12, "ff": 26.5e-12}) == "ss"
    assert offsetbench.worst_corner({"ff": 26.5e-12, "ss": 22.2e-12, "tt": 17e-12}) == "ff"
    # the first named corner wins a tie, whichever sign it has
    assert offsetbench.worst_corner({"tt": -20e-12, "ss": 20e-12, "ff": 1e-12}) == "tt"
    assert offsetbench.worst_corner({"tt": 20e-12, "ss": -20e-12, "ff": 1e-12}, ["ss", "tt", "ff"]) == "ss"


@pytest.mark.parametrize("figures", [{"tt": 17e-12, "ff": 26.5e-12},
                                     {"tt": 17e-12, "ss": math.nan, "ff": 26.5e-12},
                                     {"tt": 17e-12, "ss": None, "ff": 26.5e-12},
                                     {"tt": 17e-12, "ss": "22.2", "ff": 26.5e-12},
                                     {"tt": 17e-12, "ss": math.inf, "ff": 26.5e-12},
                                     {}])
def test_worst_corner_refuses_a_missing_or_garbled_figure(figures):
    with pytest.raises(ValueError):
        offsetbench.worst_corner(figures)


LIMITS_TEXT = """kind = "models"
[[corner]]
name = "tt"
process = "tt"
vdd = 0.7
temp = 25
params = { rscale = 1.0, cscale = 1.0 }

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40
params = { rscale = 0.8, cscale = 0.8 }

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = { rscale = 1.2, cscale = 1.2 }
"""


def test_corners_come_from_the_limits_file_in_the_order_named(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS_TEXT)
    corners = offsetbench.limit_corners(path)
    assert list(corners) == ["tt", "ss", "ff"]
    assert corners["ss"] == ("SS", 0.665, 125.0, 1.2, 1.2)
    assert corners["ff"] == ("FF", 0.735, -40.0, 0.8, 0.8)
    header = offsetbench.header_text("ss", corners["ss"])
    assert "7nm_SS.pm" in header and ".temp 125\n" in header and ".param vdd=0.665\n" in header
    assert ".param rscale=1.2\n" in header and ".param cscale=1.2\n" in header


def test_a_missing_or_garbled_corner_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS_TEXT.replace('name = "ss"', 'name = "slow"'))
    with pytest.raises(ValueError, match="no corner ss"):
        offsetbench.limit_corners(path)
    path.write_text(LIMITS_TEXT.replace("params = { rscale = 1.2, cscale = 1.2 }", "params = { rscale = 1.2 }"))
    with pytest.raises(ValueError):
        offsetbench.limit_corners(path)
    path.write_text(LIMITS_TEXT.replace("vdd = 0.665", 'vdd = "low"'))
    with pytest.raises(ValueError):
        offsetbench.limit_corners(path)
    path.write_text(LIMITS_TEXT + "[[corner\n")
    with pytest.raises(ValueError):
        offsetbench.limit_corners(path)
    with pytest.raises(ValueError):
        offsetbench.limit_corners(tmp_path / "none.toml")


TOOL_HEADER = """* tt
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.option seed=1 
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
"""


def test_each_corner_gets_its_own_folder_and_the_tools_header_must_agree(tmp_path):
    setups = offsetbench.corner_setups(tmp_path, "/x/cells.spice", "0.3f", ("tt", TOOL_HEADER))
    assert list(setups) == ["tt", "ss", "ff"]
    assert len({str(setup["folder"]) for setup in setups.values()}) == 3
    assert all(setup["netlist"] == "/x/cells.spice" and setup["wire"] == "0.3f" for setup in setups.values())
    assert setups["ff"]["vdd"] == 0.735 and setups["ss"]["rscale"] == 1.2
    assert "7nm_FF.pm" in (tmp_path / "ff" / "header.spice").read_text()
    assert (tmp_path / "ss" / ".spiceinit").is_file()
    with pytest.raises(ValueError, match="differs"):
        offsetbench.corner_setups(tmp_path, "/x/cells.spice", "0.15f", ("tt", TOOL_HEADER.replace("25", "27")))
    with pytest.raises(ValueError, match="differs"):
        offsetbench.corner_setups(tmp_path, "/x/cells.spice", "0.15f", ("tt", TOOL_HEADER.replace("TT", "SS")))


def nominal_result(offsets_ps, preset_ps=5.0):
    records = [{"kind": "lock", "trim": 3, "vtune": 0.30 + index / 100, "seed": None, "band": 7, "n": 21.5,
                "step": "full", "charge_c": 0.2e-15, "slope": -12e-6, "offset_s": value * 1e-12}
               for index, value in enumerate(offsets_ps)]
    chosen = offsetbench.largest(records, 1)[0]
    return {"lines": ["a corner's line"], "worst": chosen, "counted": records, "nominal": chosen,
            "preset": {"band": 7, "trim": 3, "vtune": 0.3, "offset_s": preset_ps * 1e-12}}


@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "ss", "tt")])
def test_the_seeds_run_at_the_corner_of_the_largest_nominal_figure(monkeypatch, tmp_path, order):
    nominals = {"tt": [17.0, 3.0], "ss": [-13.6, 8.0], "ff": [26.5, -4.0]}
    seen = []

    def fake_nominal(runs):
        return nominal_result(nominals[runs.corner["name"]])

    def fake_seeded(runs, worst, seeds):
        seen.append((runs.corner["name"], worst["offset_s"], seeds))
        again = [{**worst, "seed": 15, "offset_s": 31.2e-12}, {**worst, "seed": 6, "offset_s": -20e-12},
                 {**worst, "seed": 3, "offset_s": 12e-12}]
        return {"lines": ["seed line"], "again": again}

    monkeypatch.setattr(offsetbench, "nominal", fake_nominal)
    monkeypatch.setattr(offsetbench, "seeded", fake_seeded)
    setups = {name: {"name": name, "folder": tmp_path / name} for name in order}
    lines, _ = offsetbench.measure(setups, list(range(1, 17)), 2)
    assert seen == [("ff", 26.5e-12, list(range(1, 17)))]
    figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert float(figures["static_offset_nominal_ff_ps"]) == pytest.approx(26.5)
    assert float(figures["static_offset_ff_ps"]) == pytest.approx(31.2)
    assert float(figures["static_offset_ss_ps"]) == pytest.approx(13.6)
    assert float(figures["static_offset_signed_ss_ps"]) == pytest.approx(-13.6)
    assert float(figures["static_offset_tt_ps"]) == pytest.approx(17.0)
    assert float(figures["static_offset_ps"]) == pytest.approx(31.2)
    assert figures["static_offset_seed"] == "15"
    assert "# largest at ff: lock point, trim 3, 0.3000 V, seed 15" in lines
    assert "# ff: seed line" in lines


def test_the_largest_nominal_figure_holds_the_row_when_the_seeds_read_less(monkeypatch, tmp_path):
    nominals = {"tt": [17.0], "ss": [-29.0, 3.0], "ff": [26.5]}
    monkeypatch.setattr(offsetbench, "nominal", lambda runs: nominal_result(nominals[runs.corner["name"]]))
    monkeypatch.setattr(offsetbench, "seeded", lambda runs, worst, seeds: {
        "lines": [], "again": [{**worst, "seed": seed, "offset_s": -20e-12} for seed in (4, 5, 6)]})
    setups = {name: {"name": name, "folder": tmp_path / name} for name in ("tt", "ss", "ff")}
    lines, _ = offsetbench.measure(setups, list(range(1, 17)), 2)
    figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert float(figures["static_offset_ps"]) == pytest.approx(29.0)
    assert float(figures["static_offset_signed_ps"]) == pytest.approx(-29.0)
    assert "# largest at ss: lock point, trim 3, 0.3000 V, nominal" in lines
    assert "# seeds 1 to 16 at ss, the corner of the largest nominal figure" in lines


def test_a_failed_corner_fails_the_bench(monkeypatch, tmp_path):
    def fake_nominal(runs):
        if runs.corner["name"] == "ss":
            raise offsetbench.spice.SimulationError("refspur run zero_t06_v3386: reached is 0")
        return nominal_result([10.0])

    monkeypatch.setattr(offsetbench, "nominal", fake_nominal)
    setups = {name: {"name": name, "folder": tmp_path / name} for name in ("tt", "ss", "ff")}
    with pytest.raises(offsetbench.spice.SimulationError):
        offsetbench.measure(setups, list(range(1, 17)), 2)



class StuckRuns:
    """Ripple deck runs that find no initial time point at the voltages given, as ngspice logs it."""

    def __init__(self, folder, stuck, log="doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble"):
        self.corner = {"folder": folder}
        self.workers = 2
        self.stuck, self.log = stuck, log
        self.calls = []

    def spur(self, values, label, seed=None):
        self.calls.append((values["vlock"], label))
        if values["vlock"] in self.stuck:
            folder = self.corner["folder"] / "runs" / label
            folder.mkdir(parents=True)
            (folder / "refspur.log").write_text(self.log + "\n")
            raise offsetbench.spice.SimulationError(f"ngspice exited 1 on {label}")
        return {"charge_c": 0.1e-15 + values["vlock"] * 1e-15}


def test_a_run_without_an_initial_point_runs_again_10_uv_higher(tmp_path):
    runs = StuckRuns(tmp_path, {0.357892})
    retried = offsetbench.RetriedRuns(runs)
    results = retried.spurs([({"vlock": 0.357892}, "seed_t01_v3579_s09", 9), ({"vlock": 0.30}, "zero", None)])
    assert results[0]["charge_c"] == pytest.approx(0.1e-15 + 0.357902e-15)
    assert results[1]["charge_c"] == pytest.approx(0.4e-15)
    assert (0.357902, "seed_t01_v3579_s09_r1") in runs.calls
    assert retried.moved == ["seed_t01_v3579_s09 found no initial time point at 0.357892 V and ran at 0.357902 V"]


def test_a_run_that_fails_otherwise_or_three_times_fails(tmp_path):
    with pytest.raises(offsetbench.spice.SimulationError):
        offsetbench.RetriedRuns(StuckRuns(tmp_path / "a", {0.3455}, "charge measure failed")).spur(
            {"vlock": 0.3455}, "zero", None)
    runs = StuckRuns(tmp_path / "b", {0.3455, 0.34551, 0.34552})
    with pytest.raises(offsetbench.spice.SimulationError):
        offsetbench.RetriedRuns(runs).spur({"vlock": 0.3455}, "zero", None)
    assert [call[0] for call in runs.calls] == [0.3455, 0.34551, 0.34552]
