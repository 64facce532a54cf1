import sys

import numpy as np

from stofrac.models import fit, model, sequence
from stofrac.measurements import spice
from stofrac.benches import bench, loopbench


def level_steps(levels):
    """Each step between adjacent levels (%), from the list of 16 levels in code order."""
    try:
        levels = np.asarray(levels, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("pump levels are not numbers") from None
    if levels.shape != (model.CODES,):
        raise ValueError(f"need {model.CODES} pump levels, got {levels.size}")
    if not np.all(np.isfinite(levels)) or np.any(levels <= 0):
        raise ValueError("pump levels must be finite and positive")
    return 100.0 * (levels[1:] / levels[:-1] - 1.0)


def step_extremes(steps):
    """The smallest and the largest step, each with the code that it starts from."""
    steps = np.asarray(steps, dtype=float)
    if steps.size == 0 or not np.all(np.isfinite(steps)):
        raise ValueError("need finite steps")
    low, high = int(np.argmin(steps)), int(np.argmax(steps))
    return (float(steps[low]), low), (float(steps[high]), high)


def gain_pair(low, high):
    """Ring gain (Hz/V) from a run either side of V_M, as (vtune, frequency) pairs; a ring that does not slow as
    vtune rises fails."""
    record = {"band": 0, "vtune_v": 0.5 * (low[0] + high[0]), "vtune_low_v": low[0], "vtune_high_v": high[0],
              "frequency_low_hz": low[1], "frequency_high_hz": high[1]}
    gain = fit.lock_point_gain(record)
    if gain >= 0:
        raise ValueError(f"the ring does not slow as vtune rises ({gain / 1e9:+.3f} GHz/V)")
    return gain


def loop_parameters(corner, taps, levels, band, gain):
    """The model's parameters that the linear loop reads, from this bench's runs: the filter at the corner's
    spread, the pump's levels at V_M and the ring's gain at V_M in the band."""
    # The linear loop reads only the filter, the reference, the pump level and the ring gain, so the
    # architecture's figures fill the fields that no run here measures; none of them enters the row.
    p = model.nominal("tt").replace(
        corner=corner["name"], vdd=corner["vdd"],
        pump_source_a=np.asarray(levels["source_a"]), pump_sink_a=np.asarray(levels["sink_a"]),
        v_m=taps["v_m"], v_a=taps["v_a"], v_b=taps["v_b"], delta_v=taps["delta_v"],
        ring_lock_gains=[(band, taps["v_m"], gain)], **bench.filter_values(corner))
    p.sources.update({"corner": "pump bench", "vdd": "corner supply",
                      "pump_source_a": "benches/pump.sp at V_M", "pump_sink_a": "benches/pump.sp at V_M",
                      "v_m": "benches/taps.sp", "v_a": "benches/taps.sp", "v_b": "benches/taps.sp",
                      "delta_v": "benches/taps.sp"})
    for name in ("r1", "c1", "c2", "r3", "c3"):
        scale = "rscale" if name.startswith("r") else "cscale"
        p.sources[name] = f"filter {name.upper()} at {scale} {corner[scale]:g}"
    return p


def preset(runs, taps, n_int=loopbench.N_INT, frac=loopbench.FRACTION):
    """The logic's band search at V_M and its two gain counts, as the loop bench makes its preset."""
    ring = bench.Ring(runs)
    chosen = bench.preset(ring, taps, sequence.target_count(n_int, frac, True))
    v_m = round(taps["v_m"], 6)
    chosen["searched"] = {band: value for (band, vtune), value in ring.measured.items() if vtune == v_m}
    low, high = [result["frequency_ghz"] * 1e9
                 for result in runs.many(list(bench.lock_point_jobs([(chosen["band"], taps["v_m"])]).values()))]
    step = bench.LOCK_STEP_V
    chosen["gain"] = gain_pair((round(taps["v_m"] - step, 6), low), (round(taps["v_m"] + step, 6), high))
    return chosen


def pump():
    corner = spice.corner()
    spice.prepare(corner["folder"])
    runs = bench.Runs(corner)
    taps = bench.tap_figures(runs.one("taps", {}, "taps"))
    print(f"# wire load {corner['wire']} on every local net")
    print(f"# taps: V_M {taps['v_m']:.4f} V, V_A {taps['v_a']:.4f} V, V_B {taps['v_b']:.4f} V")

    # the 16 levels at V_M, steps read on the sink
    results = runs.many([bench.pump_job(code, taps["v_m"]) for code in range(model.CODES)])
    levels = bench.pump_levels(results, range(model.CODES))
    steps = level_steps(levels["sink_a"])
    for code in range(model.CODES):
        print(f"# code {code:2d}: sink {levels['sink_a'][code] * 1e6:.3f} uA, source "
              f"{levels['source_a'][code] * 1e6:.3f} uA")
    for code, step in enumerate(steps):
        print(f"# step {code} to {code + 1}: {step:.3f} %")
    (low, low_code), (high, high_code) = step_extremes(steps)
    print(f"# smallest step from code {low_code}, largest from code {high_code}")
    print(f"step_min_pct = {low:.6g}")
    print(f"step_max_pct = {high:.6g}")

    # preset band, trim and the loop there
    chosen = preset(runs, taps)
    band, trim, gain = chosen["band"], chosen["trim"], chosen["gain"]
    for trial, frequency in sorted(chosen["searched"].items()):
        print(f"# band search: band {trial} at V_M {frequency / 1e9:.4f} GHz, "
              f"{bench.count(frequency, bench.COUNT_CYCLES)} counts against {chosen['target']}")
    print(f"# band {band}: {chosen['f_a'] / 1e9:.4f} GHz at V_A, {chosen['f_b'] / 1e9:.4f} GHz at V_B, gain counts "
          f"differ by {chosen['delta']}, trim {trim} (TRIM_K {model.TRIM_K})")
    p = loop_parameters(corner, taps, levels, band, gain)
    loop = model.open_loop(p, loopbench.N, trim, taps["v_m"], band=band)
    if loop["kvco_source"] != "schematic":
        raise ValueError("the loop did not take the ring's measured gain")
    print(f"# N = {loopbench.N:g}, band {band}, trim {trim}: pump {loop['icp_a'] * 1e6:.3f} uA (mean of source and "
          f"sink at V_M), ring {gain / 1e9:.3f} GHz/V (+-{bench.LOCK_STEP_V * 1e3:g} mV at V_M), margin "
          f"{loop['phase_margin_deg']:.2f} deg, closed-loop -3 dB {loop['closed_loop_3db_hz'] / 1e6:.3f} MHz")
    print(f"preset_band = {band}")
    print(f"preset_trim = {trim}")
    print(f"bandwidth_mhz = {loop['bandwidth_hz'] / 1e6:.6g}")
    print(f"# {runs.count} deck runs, {runs.cpu_s:.1f} CPU-seconds in ngspice")
    print(f"cpu_s = {runs.cpu_s + bench.self_cpu_s():.1f}")


def main():
    try:
        pump()
    except (spice.SimulationError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
