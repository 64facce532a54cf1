import math
import sys
from dataclasses import dataclass

import numpy as np

from stofrac.models import sequence
from stofrac.measurements import mmd_post, spice
from stofrac.benches import bench

N_INT = range(19, 25)
LOW_EDGE_V = bench.WINDOW_V[0]
REQUIREMENT_FACTOR = 1.2

# the retiming run: every arrival of the 13 three or four times, 50 divisions
RETIME_LAUNCHES = 49
# a bisection step counts each modulus 16 to 27 once
STEP_LAUNCHES = 12
# Input cycles run after the last scheduled out edge. The retiming run's last launch is modulus 0, so its
# 16 cycles hold a 51st division. A step checks no division after its last scheduled edge.
RETIME_TAIL = 16
STEP_TAIL = 0
# inputs tried as ratios to the requirement, below it when the retiming run miscounts
BRACKET = (0.5, 2.0)
STEPS = 2
# steps go on while an input that miscounted lies more than this ratio above the highest that counted
RESOLUTION = 2**0.125


class Missing(Exception):
    def __init__(self, band):
        super().__init__(f"band {band} not run yet")
        self.band = band


@dataclass
class Reach:
    visited: dict
    chosen: dict
    at_v_m: dict
    low_edge: tuple

    def fastest_visited(self):
        band = min(band for bands in self.visited.values() for band in bands)
        return band, self.at_v_m[band]

    def fastest_hz(self):
        return max(self.fastest_visited()[1], self.low_edge[1])


def searches(frequency_at_v_m, n_values=N_INT):
    """Bands that the logic's search counts at V_M and the band it chooses, for each N_int; frequency_at_v_m
    raises Missing for a band that has not run."""
    visited, chosen = {}, {}
    for n_int in n_values:
        trials = []

        def count_at(band):
            trials.append(band)
            return bench.count(frequency_at_v_m(band), bench.COUNT_CYCLES)

        chosen[n_int] = bench.band_search(count_at, sequence.target_count(n_int))
        visited[n_int] = sorted(set(trials))
    return visited, chosen


def ring_reach(run_bands, run_low_edge, n_values=N_INT):
    """The fastest ring that the loop can reach: the bands that the band search visits at V_M, run as the
    search asks for them (run_bands takes a list of bands and returns their frequencies in Hz), and the lowest
    band chosen at the window's low edge (run_low_edge takes a band).

    Counts fall with band code, so the search for the highest N_int visits the fastest band that any search
    of n_values visits and chooses the lowest band of them all. Only its bands are run, and a ring that is not
    slower at each higher code among them fails."""
    n_int = max(n_values)
    at_v_m = {}

    def lookup(band):
        if band not in at_v_m:
            raise Missing(band)
        return at_v_m[band]

    for _ in range(bench.BANDS + 1):
        try:
            searches(lookup, [n_int])
            break
        except Missing as missing:
            frequencies = list(run_bands([missing.band]))
            if len(frequencies) != 1:
                raise ValueError(f"{len(frequencies)} ring frequencies for band {missing.band}")
            at_v_m[missing.band] = frequencies[0]
    else:
        raise ValueError("the band search did not settle")

    bands = sorted(at_v_m)
    for faster, slower in zip(bands, bands[1:]):
        if not at_v_m[faster] > at_v_m[slower]:
            raise ValueError(f"ring band {slower} at {at_v_m[slower] / 1e9:.4f} GHz is not slower than band "
                             f"{faster} at {at_v_m[faster] / 1e9:.4f} GHz")

    visited, chosen = searches(lookup, [n_int])
    band = chosen[n_int]
    return Reach(visited, chosen, at_v_m, (band, run_low_edge(band)))


def bisect(counts_at, first_counts, bracket=BRACKET, steps=STEPS, resolution=RESOLUTION):
    """Highest ratio that counted and lowest that did not, after the first run at ratio 1 and geometric
    halvings of the bracket's side on which the first run fell; None where no such ratio was tried.

    The first steps are always made. Steps then go on while a ratio that miscounted lies more than resolution
    above the highest that counted, so there the highest input that counts lies within resolution of the
    highest ratio returned. Where every step counts, only the first steps are made."""
    if not resolution > 1:
        raise ValueError(f"bisection resolution {resolution} is not above 1")
    if not bracket[0] < 1 < bracket[1]:
        raise ValueError(f"bisection bracket {bracket} does not hold the requirement")
    if not isinstance(first_counts, (bool, np.bool_)):
        raise ValueError(f"retiming verdict {first_counts!r} is not true or false")
    low, high = (1.0, bracket[1]) if first_counts else (bracket[0], 1.0)
    tried = {1.0: bool(first_counts)}
    taken = 0
    # the tolerance keeps rounding in the square roots from adding a step at exactly the resolution
    while taken < steps or (high in tried and high / low > resolution * (1 + 1e-9)):
        middle = math.sqrt(low * high)
        verdict = counts_at(middle)
        if not isinstance(verdict, (bool, np.bool_)):
            raise ValueError(f"step verdict {verdict!r} at ratio {middle:.4f} is not true or false")
        tried[middle] = bool(verdict)
        taken += 1
        if tried[middle]:
            low = middle
        else:
            high = middle
    counted = [ratio for ratio, good in tried.items() if good]
    failed = [ratio for ratio, good in tried.items() if not good]
    return (max(counted) if counted else None), (min(failed) if failed else None)


def margin_figure(highest, lowest_failed):
    """The margin row's figure: the highest ratio that counted, or, where none did, the lowest tried, which
    bounds it from above."""
    if highest is not None:
        return highest
    if lowest_failed is None:
        raise ValueError("no input was tried")
    return lowest_failed


def divider_run(runs, frequency, launches, label, tail=RETIME_TAIL):
    log, folder = runs.raw("mmd", {"fin": frequency, "launches": launches, "tail": tail}, label)
    if mmd_post.stalled(log):
        return launches + 1, 0
    if not (folder / "mmd.dat").is_file():
        raise spice.SimulationError(f"mmd run {label} wrote no waveforms; it stopped before its end")
    errors, divisions, _ = mmd_post.check(folder, launches)
    return errors, divisions


def main():
    try:
        corner = spice.corner()
        spice.prepare(corner["folder"])
        runs = bench.Runs(corner)
        v_m = round(bench.tap_figures(runs.one("taps", {}, "taps"))["v_m"], 6)

        def run_bands(bands):
            return [result["frequency_ghz"] * 1e9 for result in runs.many([bench.ring_job(band, v_m)
                                                                            for band in bands])]

        def run_low_edge(band):
            return runs.one(*bench.ring_job(band, LOW_EDGE_V))["frequency_ghz"] * 1e9

        reach = ring_reach(run_bands, run_low_edge)
        for band in sorted(reach.at_v_m):
            print(f"# ring band {band} at {v_m:.4f} V: {reach.at_v_m[band] / 1e9:.4f} GHz")
        for n_int in sorted(reach.visited):
            print(f"# N_int {n_int}: search visits bands {reach.visited[n_int]}, chooses {reach.chosen[n_int]}")
        band, fastest = reach.fastest_visited()
        print(f"# fastest visited: band {band} at V_M, {fastest / 1e9:.4f} GHz")
        print(f"# fastest chosen: band {reach.low_edge[0]} at {LOW_EDGE_V} V, {reach.low_edge[1] / 1e9:.4f} GHz")
        requirement = REQUIREMENT_FACTOR * reach.fastest_hz()

        errors, divisions = divider_run(runs, requirement, RETIME_LAUNCHES, "mmd_retime")
        print(f"# {requirement / 1e9:.3f} GHz: {errors} of {divisions} divisions miscounted")

        def counts_at(ratio):
            step_errors, step_divisions = divider_run(runs, ratio * requirement, STEP_LAUNCHES,
                                                      f"mmd_step_{ratio * 1000:.0f}", STEP_TAIL)
            print(f"# {ratio * requirement / 1e9:.3f} GHz: {step_errors} of {step_divisions} divisions miscounted")
            return step_errors == 0

        highest, lowest_failed = bisect(counts_at, errors == 0)
        margin = margin_figure(highest, lowest_failed)
    except (spice.SimulationError, ValueError) as error:
        print(f"mmd bench failed: {error}", file=sys.stderr)
        return 1

    if highest is None:
        print(f"# no input counted; the lowest tried was {lowest_failed * requirement / 1e9:.3f} GHz")
    if lowest_failed is not None:
        print(f"# lowest input that miscounted: {lowest_failed * requirement / 1e9:.3f} GHz")
    if highest is not None and lowest_failed is None:
        print(f"# every step counted, so the margin is at least {highest:.4f}")
    print(f"requirement_ghz = {requirement / 1e9:.4f}")
    if highest is not None:
        print(f"highest_counting_ghz = {highest * requirement / 1e9:.4f}")
    print(f"margin = {margin:.4f}")
    print(f"count_errors = {errors}")
    print(f"divisions = {divisions}")
    print(f"cpu_s = {runs.cpu_s + bench.self_cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
