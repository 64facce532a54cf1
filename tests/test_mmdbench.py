import math

import numpy as np
import pytest

from stofrac.measurements import spice
from stofrac.benches import bench, mmdbench


def ring_at_v_m(band):
    return 8e9 / 1.1**band


class Ring:
    """A ring that runs 8 GHz / 1.1**band at V_M, with its runs logged."""

    def __init__(self, edge_factor):
        self.edge_factor = edge_factor
        self.batches = []
        self.edges = []

    def bands(self, bands):
        self.batches.append(list(bands))
        return [ring_at_v_m(band) for band in bands]

    def low_edge(self, band):
        self.edges.append(band)
        return self.edge_factor * ring_at_v_m(band)


def test_searches_visit_the_known_bands():
    # counts of 8 GHz / 1.1**band over 256 cycles of ring/16: band 3 gives 384, exactly N_int 24's target
    visited, chosen = mmdbench.searches(ring_at_v_m, [19, 24])
    assert visited == {19: [4, 5, 6, 8], 24: [2, 3, 4, 8]}
    assert chosen == {19: 5, 24: 3}


def test_fastest_visited_band_sets_the_requirement():
    ring = Ring(1.05)
    reach = mmdbench.ring_reach(ring.bands, ring.low_edge)
    assert reach.fastest_visited() == (2, ring_at_v_m(2))
    assert reach.low_edge == (3, 1.05 * ring_at_v_m(3))
    assert reach.fastest_hz() == pytest.approx(6.6116e9, rel=1e-4)


def test_lowest_chosen_band_at_the_edge_sets_the_requirement():
    ring = Ring(1.2)
    reach = mmdbench.ring_reach(ring.bands, ring.low_edge)
    assert ring.edges == [3]
    assert reach.fastest_hz() == pytest.approx(1.2 * 8e9 / 1.1**3)


def test_ring_runs_only_the_bands_of_the_highest_search():
    ring = Ring(1.05)
    mmdbench.ring_reach(ring.bands, ring.low_edge)
    assert ring.batches == [[8], [4], [2], [3]]


@pytest.mark.parametrize("base, step", [(8e9, 1.1), (6.2e9, 1.08), (11e9, 1.095), (7.7e9, 1.02), (16e9, 1.12),
                                        (5.9e9, 1.15)])
def test_highest_search_reaches_as_far_as_every_search(base, step):
    def at_v_m(band):
        return base / step**band

    visited, chosen = mmdbench.searches(at_v_m)
    reach = mmdbench.ring_reach(lambda bands: [at_v_m(band) for band in bands], at_v_m)
    assert reach.fastest_visited()[0] == min(min(bands) for bands in visited.values())
    assert reach.low_edge[0] == min(chosen.values())
    assert set(reach.at_v_m) <= {band for bands in visited.values() for band in bands}


def test_uneven_steps_reach_as_far_as_every_search():
    rng = np.random.default_rng(7)
    for _ in range(40):
        table = 12e9 / np.cumprod(np.concatenate([[1.0], rng.uniform(1.02, 1.2, bench.BANDS - 1)]))
        table *= rng.uniform(0.5, 1.1)
        visited, chosen = mmdbench.searches(lambda band: table[band])
        reach = mmdbench.ring_reach(lambda bands: [table[band] for band in bands], lambda band: table[band])
        assert reach.fastest_visited()[0] == min(min(bands) for bands in visited.values())
        assert reach.low_edge[0] == min(chosen.values())


def test_ring_faster_at_a_higher_code_fails():
    # band 4 runs slower than band 8, and the search for N_int 24 visits both
    def frequencies(bands):
        return [ring_at_v_m(9) if band == 4 else ring_at_v_m(band) for band in bands]

    with pytest.raises(ValueError):
        mmdbench.ring_reach(frequencies, lambda band: 1e10)


def test_ring_frequency_that_is_not_a_number_fails():
    with pytest.raises(ValueError):
        mmdbench.ring_reach(lambda bands: [math.nan for _ in bands], lambda band: 1e10)


def test_ring_runs_that_return_too_few_frequencies_fail():
    with pytest.raises(ValueError):
        mmdbench.ring_reach(lambda bands: [8e9] * (len(bands) - 1), lambda band: 1e10)


def counts_below(limit, tried):
    def counts_at(ratio):
        tried.append(ratio)
        return ratio <= limit
    return counts_at


def test_bisection_above_the_requirement_takes_a_third_step():
    tried = []
    assert mmdbench.bisect(counts_below(1.3, tried), True) == (pytest.approx(2**0.375), pytest.approx(2**0.5))
    assert tried == [pytest.approx(2**0.5), pytest.approx(2**0.25), pytest.approx(2**0.375)]


def test_bisection_just_above_the_requirement():
    # ss at twice the wire load: 8.13 GHz counted, 11.50 and 9.67 GHz missed
    tried = []
    assert mmdbench.bisect(counts_below(1.05, tried), True) == (1.0, pytest.approx(2**0.125))
    assert tried == [pytest.approx(2**0.5), pytest.approx(2**0.25), pytest.approx(2**0.125)]


def test_bisection_below_the_requirement():
    tried = []
    highest, lowest = mmdbench.bisect(counts_below(0.8, tried), False)
    assert tried == [pytest.approx(2**-0.5), pytest.approx(2**-0.25), pytest.approx(2**-0.375)]
    assert highest == pytest.approx(2**-0.375)
    assert lowest == pytest.approx(2**-0.25)


@pytest.mark.parametrize("threshold", np.geomspace(0.55, 1.68, 60))
def test_bisection_reads_a_known_threshold_within_nine_percent(threshold):
    tried = []
    highest, lowest = mmdbench.bisect(counts_below(threshold, tried), threshold >= 1)
    assert highest <= threshold < lowest
    assert lowest / highest == pytest.approx(2**0.125)
    assert (threshold - highest) / threshold < 0.09
    assert len(tried) == 3


@pytest.mark.parametrize("threshold", [1.69, 1.9, 2.5])
def test_bisection_that_counts_at_every_step_stops_after_two(threshold):
    tried = []
    assert mmdbench.bisect(counts_below(threshold, tried), True) == (pytest.approx(2**0.75), None)
    assert tried == [pytest.approx(2**0.5), pytest.approx(2**0.75)]


def test_finer_resolution_takes_more_steps():
    tried = []
    highest, lowest = mmdbench.bisect(counts_below(1.3, tried), True, resolution=2**0.0625)
    assert len(tried) == 4
    assert highest <= 1.3 < lowest == pytest.approx(highest * 2**0.0625)


@pytest.mark.parametrize("verdict", [None, 0, 1, math.nan, "1"])
def test_step_verdict_that_is_not_true_or_false_fails(verdict):
    with pytest.raises(ValueError):
        mmdbench.bisect(lambda ratio: verdict, True)


@pytest.mark.parametrize("first", [None, 0, np.float64(0.0)])
def test_retiming_verdict_that_is_not_true_or_false_fails(first):
    with pytest.raises(ValueError):
        mmdbench.bisect(lambda ratio: True, first)


@pytest.mark.parametrize("bracket, resolution", [((1.0, 2.0), 2**0.125), ((0.5, 0.9), 2**0.125),
                                                 ((0.5, 2.0), 1.0)])
def test_bracket_or_resolution_that_cannot_bisect_fails(bracket, resolution):
    with pytest.raises(ValueError):
        mmdbench.bisect(lambda ratio: True, True, bracket=bracket, resolution=resolution)


def test_margin_is_the_highest_ratio_that_counted():
    assert mmdbench.margin_figure(1.19, 1.41) == 1.19
    assert mmdbench.margin_figure(1.41, None) == 1.41


def test_margin_without_a_count_is_the_lowest_tried():
    highest, lowest = mmdbench.bisect(lambda ratio: False, False)
    assert highest is None
    assert mmdbench.margin_figure(highest, lowest) == pytest.approx(2**-0.875)


def test_margin_without_any_run_fails():
    with pytest.raises(ValueError):
        mmdbench.margin_figure(None, None)


class Runs:
    def __init__(self, folder, log):
        self.folder = folder
        self.log = log
        self.calls = []

    def raw(self, deck, values, label):
        self.calls.append((deck, values, label))
        return self.log, self.folder


def test_stalled_divider_counts_every_division_as_miscounted(tmp_path):
    runs = Runs(tmp_path, "stalled = 1\n")
    assert mmdbench.divider_run(runs, 12e9, 12, "step", mmdbench.STEP_TAIL) == (13, 0)
    assert runs.calls == [("mmd", {"fin": 12e9, "launches": 12, "tail": 0}, "step")]


def test_retiming_run_keeps_its_tail():
    runs = Runs(None, "stalled = 1\n")
    mmdbench.divider_run(runs, 8e9, mmdbench.RETIME_LAUNCHES, "mmd_retime")
    assert runs.calls[0][1]["tail"] == 16


def test_deck_takes_every_value_of_the_bench():
    _, body = bench.substitute("mmd", {"wire": "0.15f"}, {"fin": 12e9, "launches": 12, "tail": 0})
    text = "\n".join(body)
    assert ".param fin=1.2e+10" in text
    assert ".param launches=12" in text
    assert ".param tail=0" in text


def test_run_that_wrote_no_waveforms_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        mmdbench.divider_run(Runs(tmp_path, "stalled = 0\n"), 12e9, 12, "step")


def test_bench_outside_the_sign_off_tool_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert mmdbench.main() == 1
