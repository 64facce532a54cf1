import numpy as np
import pytest

from stofrac.models import model, sequence
from stofrac.measurements import spice
from stofrac.benches import bench, loopbench, pumpbench

CORNER = {"name": "tt", "vdd": 0.7, "rscale": 1.0, "cscale": 1.0, "wire": "0.15f", "folder": None,
          "header": "/kit/header.sp", "netlist": "/run/cells.sp"}
TAPS = {"v_m": 0.3248, "v_a": 0.2516, "v_b": 0.4092, "v_low": 0.2131, "v_high": 0.4262, "delta_v": 0.1576,
        "source_ohm": 1.76e4, "precharge_ohm": 6.8e3}


def geometric(step=1.11, base=8.2e-6):
    return base * step ** np.arange(16)


def test_steps_of_geometric_levels():
    assert pumpbench.level_steps(geometric()) == pytest.approx(np.full(15, 11.0))
    assert pumpbench.level_steps(geometric(1.2)) == pytest.approx(np.full(15, 20.0))


def test_a_doubled_top_segment_shows_at_code_8():
    levels = geometric()
    levels[8:] += levels[0] * (1.11**8 - 1)
    steps = pumpbench.level_steps(levels)
    assert steps[7] == pytest.approx(100 * ((2 * 1.11**8 - 1) / 1.11**7 - 1))
    assert steps[7] > 70
    assert steps[8] < 11.0


@pytest.mark.parametrize("levels", [geometric()[:15], list(geometric()) + [5e-5], [1e-6] * 15 + [float("nan")],
                                    [1e-6] * 15 + [-1e-6], [1e-6] * 15 + [0.0], ["8.2u"] * 16, None])
def test_missing_or_garbled_levels_fail(levels):
    with pytest.raises(ValueError):
        pumpbench.level_steps(levels)


@pytest.mark.parametrize("order", [1, -1])
def test_step_extremes_in_either_order(order):
    steps = np.array([11.0, 10.6, 11.0, 11.4, 10.9])[::order]
    (low, low_code), (high, high_code) = pumpbench.step_extremes(steps)
    assert (low, high) == (10.6, 11.4)
    assert steps[low_code] == 10.6 and steps[high_code] == 11.4


def test_step_extremes_refuse_nothing_and_nan():
    with pytest.raises(ValueError):
        pumpbench.step_extremes([])
    with pytest.raises(ValueError):
        pumpbench.step_extremes([11.0, float("nan")])


def test_gain_of_a_known_pair():
    assert pumpbench.gain_pair((0.3198, 5.45e9), (0.3298, 5.36e9)) == pytest.approx(-9e9)


def test_a_ring_that_speeds_up_or_a_swapped_pair_fails():
    with pytest.raises(ValueError):
        pumpbench.gain_pair((0.3198, 5.36e9), (0.3298, 5.45e9))
    with pytest.raises(ValueError):
        pumpbench.gain_pair((0.3298, 5.36e9), (0.3198, 5.45e9))
    with pytest.raises(ValueError):
        pumpbench.gain_pair((0.3198, float("nan")), (0.3298, 5.45e9))


def levels_of(current):
    return {"code": list(range(16)), "source_a": list(current), "sink_a": list(current)}


def test_the_loop_takes_the_measured_level_and_gain():
    levels = levels_of(geometric())
    p = pumpbench.loop_parameters(CORNER, TAPS, levels, 7, -9.46e9)
    loop = model.open_loop(p, 21.5, 4, TAPS["v_m"], band=7)
    assert loop["kvco_source"] == "schematic"
    assert loop["kvco_hz_per_v"] == -9.46e9
    assert loop["icp_a"] == pytest.approx(8.2e-6 * 1.11**4)
    expected = model.loop_gain(model.nominal("tt"), 21.5, 8.2e-6 * 1.11**4, -9.46e9).unity_gain_hz()
    assert loop["bandwidth_hz"] == pytest.approx(expected, rel=1e-9)
    assert 3.5e6 < loop["bandwidth_hz"] < 4.5e6

    # twice the level moves the crossover well up
    doubled = pumpbench.loop_parameters(CORNER, TAPS, levels_of(2 * geometric()), 7, -9.46e9)
    assert model.open_loop(doubled, 21.5, 4, TAPS["v_m"], band=7)["bandwidth_hz"] > 1.6 * loop["bandwidth_hz"]


def test_the_filter_follows_the_corner_spread():
    slow = {**CORNER, "name": "ss", "vdd": 0.665, "rscale": 1.2, "cscale": 1.2}
    p = pumpbench.loop_parameters(slow, TAPS, levels_of(geometric()), 2, -6.9e9)
    assert p.r1 == pytest.approx(4.7e3 * 1.2) and p.c1 == pytest.approx(67e-12 * 1.2)
    assert p.corner == "ss" and p.vdd == 0.665
    assert "rscale 1.2" in p.source("r1")


def ring_ghz(band, vtune):
    # 5.375 GHz at V_M in band 7, bands 8.5 % apart, -9 GHz/V at band 7
    return 5.375 * 1.085 ** (7 - band) * (1 - 9 / 5.375 * (vtune - TAPS["v_m"]))


class FakeRuns:
    def __init__(self, sink=None, broken=None):
        self.sink = geometric() if sink is None else sink
        self.broken = broken
        self.labels = []
        self.count = 0
        self.cpu_s = 0.0

    def one(self, deck, values, label):
        self.labels.append(label)
        self.count += 1
        if deck == self.broken:
            raise spice.SimulationError(f"{deck} run {label}: the deck printed no figure")
        if deck == "taps":
            return {"v_m_v": TAPS["v_m"], "v_a_v": TAPS["v_a"], "v_b_v": TAPS["v_b"], "v_low_v": TAPS["v_low"],
                    "v_high_v": TAPS["v_high"], "delta_v_v": TAPS["delta_v"], "tap_source_ohm": 1.76e4,
                    "precharge_ohm": 6.8e3}
        if deck == "pump":
            sink = self.sink[values["code"]] * 1e6
            return {"source_ua": sink * 1.001, "sink_ua": sink, "mismatch_pct": -0.1}
        if deck == "ring":
            return {"frequency_ghz": ring_ghz(values["band"], values["vtune"])}
        raise AssertionError(deck)

    def many(self, jobs):
        return [self.one(*job) for job in jobs]


def test_preset_band_and_trim_as_the_logic_makes_them():
    runs = FakeRuns()
    chosen = pumpbench.preset(runs, TAPS)
    target = sequence.target_count(21, 0x80000, True)
    assert chosen["target"] == 344
    assert chosen["band"] == bench.band_search(lambda band: bench.count(ring_ghz(band, TAPS["v_m"]) * 1e9, 256),
                                               target)
    assert chosen["band"] == 7
    delta = bench.count(ring_ghz(7, TAPS["v_a"]) * 1e9, 512) - bench.count(ring_ghz(7, TAPS["v_b"]) * 1e9, 512)
    assert chosen["delta"] == delta
    assert chosen["trim"] == sequence.trim_code(target, delta)
    assert chosen["gain"] == pytest.approx(-9e9, rel=1e-9)
    assert "ring_lock_b07_v314800" in runs.labels and "ring_lock_b07_v334800" in runs.labels


def run_bench(monkeypatch, tmp_path, capsys, runs):
    monkeypatch.setattr(spice, "corner", lambda: {**CORNER, "folder": tmp_path})
    monkeypatch.setattr(bench, "Runs", lambda corner: runs)
    status = pumpbench.main()
    return status, capsys.readouterr()


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()
            if " = " in line and not line.startswith("#")}


def test_the_bench_prints_its_rows(monkeypatch, tmp_path, capsys):
    status, out = run_bench(monkeypatch, tmp_path, capsys, FakeRuns())
    assert status == 0, out.err
    values = figures(out.out)
    assert values["step_min_pct"] == pytest.approx(11.0) and values["step_max_pct"] == pytest.approx(11.0)
    assert values["preset_band"] == 7
    trim = int(values["preset_trim"])
    levels = levels_of(geometric())
    levels["source_a"] = list(geometric() * 1.001)
    p = pumpbench.loop_parameters(CORNER, TAPS, levels, 7, -9e9)
    expected = model.open_loop(p, loopbench.N, trim, TAPS["v_m"], band=7)["bandwidth_hz"] / 1e6
    assert values["bandwidth_mhz"] == pytest.approx(expected, rel=1e-4)
    assert "cpu_s" in values
    assert out.out.count("# step ") == 15 and out.out.count("# code ") == 16


def test_a_slipped_level_moves_the_step_rows(monkeypatch, tmp_path, capsys):
    sink = geometric()
    sink[8:] += sink[0] * (1.11**8 - 1)
    status, out = run_bench(monkeypatch, tmp_path, capsys, FakeRuns(sink))
    assert status == 0, out.err
    values = figures(out.out)
    assert values["step_max_pct"] > 70
    assert values["step_min_pct"] < 10.5


@pytest.mark.parametrize("deck", ["taps", "pump", "ring"])
def test_a_failed_run_fails_the_bench(monkeypatch, tmp_path, capsys, deck):
    status, out = run_bench(monkeypatch, tmp_path, capsys, FakeRuns(broken=deck))
    assert status == 1
    assert "pump bench failed" in out.err
    assert "bandwidth_mhz" not in out.out
