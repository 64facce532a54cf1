import argparse
import json
import math
import sys
import time
from pathlib import Path

import numpy as np
from scipy import ndimage

from stofrac.reference import mash
from stofrac.models import eventloop, sequence

ROOT = Path(__file__).resolve().parents[2]

# N_int 21 puts every word between 21 and 22, the middle of the range at 5.25 to 5.5 GHz
N_INT = 21
SEED = 1
CYCLES = 2**16
# about 50 time constants of the filter's slowest pole-zero pair (R1 C1, 0.3 us) at every corner
SETTLE_CYCLES = 4096

# word list
NEAR_STEP = 64
NEAR_WORDS = 16
HALF_STEP = 32
WORD_SEED = 20261221
GROUPS = ("near 0", "near 1", "near 0.5", "drawn")

# spectrum and the floor rule
LOBE_BINS = 2
FLOOR_BINS = 257
LINE_DB = 12.0
LOWEST_HZ = 10e3
JITTER_BAND_HZ = (10e3, 100e6)
REPORTED_LINES = 5


def words():
    """The 64 swept words as (group, frac): k 2^-14 and 1 - k 2^-14 for k = 1 to 16, 0.5 + j 2^-15 for j = -7 to 8
    (0x80000 among them, whose second harmonic j 2^-14 lies close in), and 16 drawn from WORD_SEED."""
    near_zero = [NEAR_STEP * k for k in range(1, NEAR_WORDS + 1)]
    near_one = [mash.MODULUS - NEAR_STEP * k for k in range(1, NEAR_WORDS + 1)]
    half = [0x80000 + HALF_STEP * j for j in range(-7, 9)]
    taken = set(near_zero + near_one + half)
    rng = np.random.default_rng(WORD_SEED)
    drawn = []
    while len(drawn) < NEAR_WORDS:
        word = int(rng.integers(1, mash.MODULUS))
        if word not in taken:
            taken.add(word)
            drawn.append(word)
    groups = [near_zero, near_one, half, drawn]
    return [(name, word) for name, group in zip(GROUPS, groups) for word in group]


def _trimmed(p, n_int, frac):
    loop = sequence.trimmed_loop(p, n_int, frac, True, seed=SEED)
    if loop["cal_fail"] or not loop["inside"]:
        raise ValueError(f"n_int {n_int}, frac {frac:#07x}: band search and trim end in band {loop['band']} at "
                         f"{loop['vtune']:.4f} V (cal_fail {int(loop['cal_fail'])}), outside the window")
    return loop


def ring_phase(trace, n):
    """Ring phase against N times the reference (rad) at each reference edge, positive when the ring leads."""
    cycles = np.asarray(trace.ring_cycles, dtype=float)
    return 2 * math.pi * (cycles - n * np.arange(cycles.size))


def locked_phase(p, n_int, frac, cycles=CYCLES, settle=SETTLE_CYCLES, plain=False):
    """The model's output phase (rad) over cycles reference cycles after settle cycles of lock, from the band
    and trim of the model's own calibration at the word and the band's lock voltage; and that trimmed loop.
    Every analysed cycle must hold exactly one divider edge."""
    frac = mash._word(frac, "fraction")
    loop = _trimmed(p, n_int, frac)
    trace = eventloop.run(p, n_int, frac, True, SEED, loop["band"], loop["trim"], loop["vtune"], 0.0,
                          settle + cycles, plain=plain)
    slips = np.flatnonzero(trace.divisions[settle:] != 1)
    if slips.size:
        raise ValueError(f"n_int {n_int}, frac {frac:#07x}: the loop is not locked, cycle {settle + slips[0]} "
                         f"holds {trace.divisions[settle + slips[0]]} divider edges")
    return ring_phase(trace, n_int + frac / mash.MODULUS)[settle:], loop


def _record(phase_rad):
    phase = np.asarray(phase_rad, dtype=float)
    if phase.ndim != 1 or phase.size < 4 * FLOOR_BINS:
        raise ValueError(f"a phase record needs at least {4 * FLOOR_BINS} samples")
    if not np.all(np.isfinite(phase)):
        raise ValueError("the phase record holds a value that is not finite")
    return phase


def periodogram(phase_rad):
    """Bin powers P_k of the Hann-windowed record, scaled so that a line of phase amplitude beta sums to
    (beta / 2)^2 over its main lobe, bins 0 to N/2."""
    phase = _record(phase_rad)
    window = np.hanning(phase.size + 1)[:-1]
    spectrum = np.fft.rfft(window * (phase - phase.mean()))
    return np.abs(spectrum) ** 2 / (phase.size * np.sum(window**2))


def line_levels(powers):
    """Line power at each bin, the sum over the Hann main lobe (bin +-2), which holds a line's power to 0.01 dB
    wherever it falls between bins; and the floor under it, a running median of those sums."""
    lobe = ndimage.uniform_filter1d(np.asarray(powers, dtype=float), 2 * LOBE_BINS + 1, mode="reflect")
    lobe *= 2 * LOBE_BINS + 1
    floor = ndimage.median_filter(lobe, size=FLOOR_BINS, mode="reflect")
    return lobe, floor


def find_lines(phase_rad, reference_hz, threshold_db=LINE_DB, lowest_hz=LOWEST_HZ):
    """Spurs as (offset Hz, dBc, rise over the floor in dB), largest first, from lowest_hz to Nyquist: each a bin
    that is the largest within +-2 bins, whose main-lobe sum stands threshold_db over the running median.
    Also the largest main-lobe sum in that range (dBc), a bound on any line that the floor hides."""
    phase = _record(phase_rad)
    powers = periodogram(phase)
    lobe, floor = line_levels(powers)
    step = reference_hz / phase.size
    first = int(math.ceil(lowest_hz / step))
    width = 2 * LOBE_BINS + 1
    padded = np.concatenate((np.zeros(LOBE_BINS), powers, np.zeros(LOBE_BINS)))
    neighbourhood = np.lib.stride_tricks.sliding_window_view(padded, width).max(axis=1)
    bins = np.arange(powers.size)
    peaks = (bins >= first) & (powers >= neighbourhood) & (lobe > floor * 10 ** (threshold_db / 10))
    lines = []
    last = -width
    for k in np.flatnonzero(peaks):
        # two equal bins of one line count once
        if k - last <= LOBE_BINS:
            continue
        last = k
        lines.append((k * step, 10 * math.log10(lobe[k]), 10 * math.log10(lobe[k] / floor[k])))
    lines.sort(key=lambda line: -line[1])
    bound = 10 * math.log10(lobe[first:].max())
    return lines, bound


def phase_psd(phase_rad, reference_hz, lowest_hz=LOWEST_HZ):
    """One-sided PSD (rad^2/Hz) of the Hann-windowed record from the first bin at or above lowest_hz to the
    reference's Nyquist frequency; its sum times the bin step is the phase's mean square in that band."""
    phase = _record(phase_rad)
    powers = periodogram(phase)
    step = reference_hz / phase.size
    density = 2 * powers / step
    # bin N/2 has no negative twin
    if phase.size % 2 == 0:
        density[-1] /= 2
    first = int(math.ceil(lowest_hz / step))
    return np.arange(first, powers.size) * step, density[first:]


def integrated_jitter_s(offset_hz, s_phi, carrier_hz, band=JITTER_BAND_HZ):
    """Rms jitter (s) of a one-sided phase PSD on an even grid, summed over the band."""
    offset = np.asarray(offset_hz, dtype=float)
    density = np.asarray(s_phi, dtype=float)
    if offset.ndim != 1 or offset.shape != density.shape or offset.size < 2:
        raise ValueError("offsets and densities must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise ValueError("densities must be finite and not negative")
    step = np.diff(offset)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step[0]:
        raise ValueError("offsets must rise in even steps")
    inside = (offset >= band[0]) & (offset <= band[1])
    if not np.any(inside):
        raise ValueError("no offset inside the band")
    return math.sqrt(np.sum(density[inside]) * step[0]) / (2 * math.pi * carrier_hz)


def modulator_phase_noise(parameters, n_int, frac, cycles=CYCLES):
    """Offsets (Hz) and one-sided PSD (rad^2/Hz) of the noiseless model's output phase at n_int + frac 2^-20,
    from 10 kHz to the reference's Nyquist frequency on a grid of f_ref / cycles."""
    phase, _ = locked_phase(parameters, n_int, frac, cycles)
    return phase_psd(phase, parameters.reference_hz)


def word_figures(p, group, frac, n_int=N_INT, cycles=CYCLES, plain=False):
    phase, loop = locked_phase(p, n_int, frac, cycles, plain=plain)
    lines, bound = find_lines(phase, p.reference_hz)
    spur = lines[0] if lines else None
    return {"group": group, "frac": frac, "n": n_int + frac / mash.MODULUS, "band": loop["band"],
            "trim": loop["trim"], "vtune": loop["vtune"], "lines": lines, "bound_dbc": bound,
            "spur_dbc": spur[1] if spur else None, "spur_hz": spur[0] if spur else None,
            "rms_rad": float(np.std(phase)), "phase": phase}


def sweep(p, n_int=N_INT, cycles=CYCLES):
    """Every word's figures, in the order of words()."""
    return [word_figures(p, group, frac, n_int, cycles) for group, frac in words()]


def largest(records):
    """The record with the largest spur, or with the largest bound where no word shows a line."""
    if not records:
        raise ValueError("no word was swept")
    found = [record for record in records if record["spur_dbc"] is not None]
    if found:
        return max(found, key=lambda record: record["spur_dbc"]), True
    return max(records, key=lambda record: record["bound_dbc"]), False


def group_line(name, records):
    chosen = [record for record in records if record["group"] == name]
    if not chosen:
        raise ValueError(f"no word in group {name}")
    found = [record for record in chosen if record["spur_dbc"] is not None]
    if found:
        worst = max(found, key=lambda record: record["spur_dbc"])
        text = (f"largest spur {worst['spur_dbc']:.1f} dBc at {worst['spur_hz'] / 1e3:.2f} kHz, word "
                f"{worst['frac']:#07x}, lines in {len(found)} of them")
    else:
        text = "no line over the floor"
    return (f"# fractional spur, {name}: {len(chosen)} words, {text}; highest main lobe "
            f"{max(record['bound_dbc'] for record in chosen):.1f} dBc")


def report(p, n_int=N_INT):
    """The row's lines for the blocks bench."""
    start = time.process_time()
    records = sweep(p, n_int)
    for name in GROUPS:
        print(group_line(name, records))
    worst, is_line = largest(records)
    print(f"# fractional spur: {len(records)} words at n_int {n_int}, {CYCLES} reference cycles each after "
          f"{SETTLE_CYCLES} of lock, seed {SEED}, with the pump's fitted source, sink and window, reset pulse "
          f"{p.reset_pulse_s * 1e12:.1f} ps, dead zone {p.dead_zone_s * 1e12:.1f} ps, pulse charge "
          f"{p.pulse_charge_c * 1e15:.3g} fC; {time.process_time() - start:.1f} CPU-seconds (model)")
    if is_line:
        print(f"# largest fractional spur at word {worst['frac']:#07x} (N = {worst['n']:.6f}), "
              f"{worst['spur_hz'] / 1e3:.3f} kHz offset")
        value = worst["spur_dbc"]
    else:
        print(f"# no word shows a line {LINE_DB:g} dB over its floor; the figure is the highest main lobe, word "
              f"{worst['frac']:#07x}, a bound on any spur")
        value = worst["bound_dbc"]
    print(f"fractional_spur_dbc = {value:.6g}")
    print(f"fractional_spur_word = {worst['frac']}")
    print(f"fractional_spur_offset_khz = {(worst['spur_hz'] or 0.0) / 1e3:.6g}")
    return records


def _plot(record, reference_hz, path, command):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    lobe, floor = line_levels(periodogram(record["phase"]))
    step = reference_hz / record["phase"].size
    offset = np.arange(lobe.size) * step
    first = int(math.ceil(LOWEST_HZ / step))
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=80)
    axis.semilogx(offset[first:], 10 * np.log10(lobe[first:]), linewidth=0.4, color="k", label="main-lobe sum")
    axis.semilogx(offset[first:], 10 * np.log10(floor[first:]) + LINE_DB, linewidth=0.8, color="tab:blue",
                  label=f"floor + {LINE_DB:g} dB")
    for frequency, level, _ in record["lines"][:REPORTED_LINES]:
        axis.plot(frequency, level, "rv", markersize=4)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("line power (dBc)")
    axis.set_title(f"model output phase, N = {record['n']:.6f} ({record['frac']:#07x})", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.text(0.99, 0.005, f"generated by {command}", ha="right", fontsize=6)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def read_fit(path):
    """A committed fit (stofrac.models.fit.write) and the run it came from; a missing or garbled file fails."""
    from stofrac.models import fit

    path = Path(path)
    try:
        document = json.loads(path.read_text())
        run = document["run"]
        p = fit.from_dict(document["parameters"])
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ValueError(f"cannot read the fit {path}: {error!r}") from None
    if not isinstance(run, str) or not run:
        raise ValueError(f"the fit {path} names no run")
    return p, run


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stofrac.models.fracspur")
    parser.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    parser.add_argument("--frac", default="0x80000", help="word whose own spectrum is printed")
    parser.add_argument("--n-int", type=int, default=N_INT)
    parser.add_argument("--plot", metavar="PNG", help="write that word's phase spectrum")
    args = parser.parse_args(argv)
    try:
        frac = mash._word(int(args.frac, 0), "fraction")
        path = ROOT / "tests" / "cases" / f"fitted_{args.corner}.json"
        p, run = read_fit(path)
    except ValueError as error:
        print(f"make spurs: {error}", file=sys.stderr)
        return 1
    print(f"# fit {path.relative_to(ROOT)}, from {run}")
    print(f"# pulse charge {p.pulse_charge_c * 1e15:+.4g} fC in the fit ({p.source('pulse_charge_c')})")

    # numba sweep, warmed up first so that compilation is not timed
    locked_phase(p, args.n_int, frac, 1024, settle=16)
    start = time.process_time()
    records = report(p, args.n_int)
    swept_s = time.process_time() - start

    record = word_figures(p, "asked", frac, args.n_int)
    carrier = record["n"] * p.reference_hz
    offset, density = phase_psd(record["phase"], p.reference_hz)
    jitter = integrated_jitter_s(offset, density, carrier)
    print(f"# word {frac:#07x}, N = {record['n']:.6f}: band {record['band']}, trim {record['trim']}, vtune "
          f"{record['vtune']:.4f} V, rms output phase {record['rms_rad'] * 1e3:.2f} mrad")
    for frequency, level, rise in record["lines"][:REPORTED_LINES]:
        print(f"#   line at {frequency / 1e3:.3f} kHz: {level:.1f} dBc, {rise:.1f} dB over the floor")
    if record["lines"]:
        print(f"word_spur_dbc = {record['spur_dbc']:.6g}")
    else:
        print(f"#   no line {LINE_DB:g} dB over the floor, so the highest main lobe bounds any spur")
        print(f"word_spur_bound_dbc = {record['bound_dbc']:.6g}")
    print(f"word_modulator_jitter_ps = {jitter * 1e12:.6g}")
    print("# the modulator's jitter is the noiseless model's, from 10 kHz to 100 MHz, not random jitter")

    # the same word with the step in plain Python
    start = time.process_time()
    plain = word_figures(p, "asked", frac, args.n_int, plain=True)
    plain_s = time.process_time() - start
    difference = float(np.max(np.abs(plain["phase"] - record["phase"])))
    print(f"sweep_cpu_s = {swept_s:.2f}")
    print(f"plain_word_cpu_s = {plain_s:.2f}")
    print(f"# {len(records)} words compiled against one word in plain Python (eventloop.run plain, the step's "
          f"outer loop in Python, its ring and filter helpers still compiled): {plain_s * len(records) / swept_s:.1f} "
          f"times faster compiled; the two phases differ by {difference:.2e} rad at most")
    if args.plot:
        command = f"make spurs CORNER={args.corner} FRAC={args.frac}"
        _plot(record, p.reference_hz, args.plot, command)
        print(f"# spectrum of word {frac:#07x} in {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
