import argparse
import sys

import numpy as np
from numba import njit
from scipy import ndimage, signal

from stofrac.reference import mash

SEGMENT = 32768
SEGMENTS = 16
OVERLAP = SEGMENT // 2
SAMPLES = SEGMENT + (SEGMENTS - 1) * OVERLAP
INPUT = 0x80000
ODD_SEED = 0x00001
DITHER_SEED = 20091
DITHER_VARIANCE = 0.05
DITHER_RMS = float(np.sqrt(DITHER_VARIANCE) * mash.MODULUS)
FLOOR_BINS = 257
EXCLUDED_BINS = 3
NUMERIC_FLOOR = 1e-25

# Welch with 16 Hann segments, 50 % overlapped, has about 30 degrees of
# freedom a bin, so on a noise floor a single bin passes 4.8 dB above the
# median only once in 1000 spectra of 16385 bins.  The seeded modulator's
# floor is not Gaussian and its largest bin reaches 7.4 dB, so the criterion
# is set at 10 dB.
TONE_DB = 10.0


def last_stage_dither(n=SAMPLES, seed=DITHER_SEED):
    """Zero-mean Gaussian dither of variance 0.05 quantizer steps squared,
    scaled to accumulator LSBs (one step is the modulus, 2^20) and rounded."""
    rng = np.random.default_rng(seed)
    return np.rint(rng.normal(0.0, DITHER_RMS, mash._count(n))).astype(np.int64)


@njit(cache=False)
def _dithered_core(frac, dither, y):
    width = mash.WIDTH
    modulus = mash.MODULUS
    mask = mash.MASK
    acc1 = 0
    acc2 = 0
    acc3 = 0
    c2_d = 0
    c3_d = 0
    c3_dd = 0

    for k in range(y.shape[0]):
        s1 = acc1 + frac
        c1 = s1 >> width
        acc1 = s1 & mask

        s2 = acc2 + acc1
        c2 = s2 >> width
        acc2 = s2 & mask

        # The dithered sum can fall below 0 or reach 2^21, where a wrapping
        # carry would give -1 or 2.  The quantizer is kept single-bit (0 below
        # one step, 1 from one step up) and acc3 is left unwrapped.
        s3 = acc3 + acc2 + dither[k]
        c3 = 1 if s3 >= modulus else 0
        acc3 = s3 - c3 * modulus

        y[k] = c1 + c2 - c2_d + c3 - 2 * c3_d + c3_dd
        c2_d = c2
        c3_dd = c3_d
        c3_d = c3


def mash_last_stage_dithered(frac, dither):
    """Reference-only modulator from zero state with dither added to the
    third stage's quantizer input.  The third stage keeps the dithered sum
    minus its carry.  With no dither it matches mash.mash_free(frac, 0, n)."""
    frac = mash._word(frac, "fraction")
    dither = np.ascontiguousarray(dither, dtype=np.int64)
    if dither.ndim != 1:
        raise ValueError("dither must hold one value a sample")
    y = np.zeros(dither.size, dtype=np.int64)
    _dithered_core(np.int64(frac), dither, y)
    return y.astype(np.int8)


def sequences(n=SAMPLES):
    """Modulator output at input 0.5 for the three schemes, from the first
    clock of the seeded state."""
    return {
        "no seed": mash.mash_free(INPUT, 0, n),
        "odd seed": mash.mash_free(INPUT, ODD_SEED, n),
        "last-stage dither": mash_last_stage_dithered(INPUT, last_stage_dither(n)),
    }


def welch(y):
    y = np.asarray(y, dtype=float)
    if y.ndim != 1 or y.size != SAMPLES:
        raise ValueError(f"expected {SAMPLES} samples, got {y.size}")
    if not np.all(np.isfinite(y)):
        raise ValueError("non-finite samples")
    return signal.welch(y, fs=1.0, window="hann", nperseg=SEGMENT, noverlap=OVERLAP,
                        detrend="constant", scaling="density")


def rise_db(psd):
    """Each bin against the running median of its 257 neighbours, in dB.

    The median follows the third-order shaping without bias, because the
    median of a monotonic stretch is its middle value.  Reflection at DC and
    Nyquist matches the even symmetry of the spectrum.  A periodic sequence
    leaves only rounding noise near -320 dB between its lines, so the floor
    is held at least 250 dB below the mean density."""
    psd = np.asarray(psd, dtype=float)
    if psd.ndim != 1 or psd.size <= FLOOR_BINS or not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise ValueError("bad spectrum")
    floor = ndimage.median_filter(psd, size=FLOOR_BINS, mode="reflect")
    floor = np.maximum(floor, NUMERIC_FLOOR * psd.mean())
    rise = 10.0 * np.log10(np.maximum(psd, floor * 1e-10) / floor)
    rise[:EXCLUDED_BINS] = -np.inf
    return rise


def find_tones(frequency, psd, threshold=TONE_DB):
    """Tones as (frequency, rise_db, psd_db), one a group of adjacent bins
    above the threshold, each at its group's highest bin."""
    rise = rise_db(psd)
    above = np.flatnonzero(rise > threshold)
    tones = []
    if above.size == 0:
        return tones
    groups = np.split(above, np.flatnonzero(np.diff(above) > 2) + 1)
    for group in groups:
        peak = group[np.argmax(psd[group])]
        tones.append((float(frequency[peak]), float(rise[peak]), float(10.0 * np.log10(psd[peak]))))
    return tones


def compare(n=SAMPLES):
    results = {}
    for name, y in sequences(n).items():
        frequency, psd = welch(y)
        rise = rise_db(psd)
        results[name] = {
            "frequency": frequency,
            "psd": psd,
            "max_rise_db": float(np.max(rise)),
            "tones": find_tones(frequency, psd),
        }
    return results


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, 1, figsize=(6.4, 6.4), sharex=True, sharey=True)
    for axis, (name, result) in zip(axes, results.items()):
        psd_db = 10.0 * np.log10(np.maximum(result["psd"], 1e-30))
        axis.semilogx(result["frequency"][1:], psd_db[1:], linewidth=0.5, color="k")
        for frequency, _, level in result["tones"]:
            axis.plot(frequency, level, "rv", markersize=4)
        axis.set_title(f"MASH 1-1-1 at 0.5, {name}", fontsize=9)
        axis.set_ylim(-260, 60)
        axis.grid(True, which="both", linewidth=0.3)
        axis.set_ylabel("PSD (dB)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[-1].set_xlabel("frequency (cycles a sample)", fontsize=8)
    figure.text(0.99, 0.005, "generated by python3 -m stofrac.reference.tones --plot", ha="right", fontsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stofrac.reference.tones")
    parser.add_argument("--plot", metavar="FILE")
    args = parser.parse_args(argv)

    results = compare()
    dither = last_stage_dither()
    print(f"welch: {SEGMENTS} hann segments of {SEGMENT}, {OVERLAP} overlap, {SAMPLES} samples; "
          f"tone: a bin more than {TONE_DB:g} dB above the {FLOOR_BINS}-bin running median")
    print(f"dither: gaussian, seed {DITHER_SEED}, rms {DITHER_RMS:.0f} LSB (variance {DITHER_VARIANCE:g} "
          f"of 2^{mash.WIDTH} squared), measured variance {dither.var() / mash.MODULUS**2:.4f}, "
          f"mean {dither.mean() / mash.MODULUS:+.5f}")
    for name, result in results.items():
        listed = ", ".join(f"{f:.5f} (rise {rise:.1f} dB, {level:.1f} dB)" for f, rise, level in result["tones"])
        print(f"{name}: {len(result['tones'])} tones, largest rise {result['max_rise_db']:.1f} dB, "
              f"at {listed or 'none'}")
    if args.plot:
        plot(results, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
