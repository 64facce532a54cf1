import math
from pathlib import Path

import numpy as np

HARMONICS = 5
POINTS_PER_CYCLE = 400


def read_ripple(path, columns=("time", "v(vtune)")):
    """The named columns of a wrdata file with vector names, as float arrays; anything missing or garbled fails."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path}: too short")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise ValueError(f"{path}: a line that is not numbers") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise ValueError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value that is not finite")
    return {name: table[:, names.index(name)] for name in columns}


def harmonics(time, values, start, period, cycles, count=HARMONICS, points=POINTS_PER_CYCLE):
    """Peak amplitudes of the harmonics 1 to count of the period, over cycles whole periods from start.

    The waveform is resampled evenly and its ramp taken out first, since a residual net charge ramps the
    filter and would leak into every harmonic. The ramp is read from the means of the first and last
    cycles, which a periodic ripple leaves equal; a least-squares line would take part of the ripple too.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise ValueError("time and values must be equal, non-empty arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("time and values must be finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not run backwards")
    if not (period > 0 and cycles >= 2 and count >= 1):
        raise ValueError("need a positive period, two cycles and one harmonic at least")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise ValueError(f"the waveform ({time[0]:.4g} to {time[-1]:.4g} s) does not cover {start:.4g} to {stop:.4g} s")

    cycles = int(cycles)
    samples = cycles * points
    grid = np.arange(samples) * (cycles * period / samples)
    even = np.interp(start + grid, time, values)
    each = even.reshape(int(cycles), points).mean(axis=1)
    even = even - (each[-1] - each[0]) / ((cycles - 1) * period) * grid
    phase = 2j * np.pi * grid / period
    return [float(2 * abs(np.mean(even * np.exp(-phase * k)))) for k in range(1, count + 1)]


def spur_dbc(amplitude_v, gain_hz_per_v, offset_hz):
    """Level of each sideband of a ring frequency-modulated by a sinusoidal control ripple (narrowband FM)."""
    if not (math.isfinite(amplitude_v) and math.isfinite(gain_hz_per_v) and offset_hz > 0):
        raise ValueError("need a finite ripple and gain and a positive offset")
    if amplitude_v <= 0 or gain_hz_per_v == 0:
        raise ValueError("a ripple and a gain of zero give no spur to report")
    index = abs(gain_hz_per_v) * amplitude_v / offset_hz
    return 20 * math.log10(index / 2)


def spurs(amplitudes, gain_hz_per_v, reference_hz):
    """The spur at every harmonic of the reference, in dBc."""
    return [spur_dbc(amplitude, gain_hz_per_v, k * reference_hz) for k, amplitude in enumerate(amplitudes, start=1)]


def static_offset(charge_c, current_a):
    """Divider lag that cancels the pump's net charge of a cycle, for a charge that falls as the lag grows."""
    if not (math.isfinite(charge_c) and math.isfinite(current_a)) or current_a <= 0:
        raise ValueError("need a finite charge and a positive pump current")
    return charge_c / current_a


def secant_zero(lag_a, charge_a, lag_b, charge_b):
    """Lag at which the straight line through two (lag, charge) runs crosses zero charge."""
    values = (lag_a, charge_a, lag_b, charge_b)
    if not all(math.isfinite(value) for value in values):
        raise ValueError("need finite lags and charges")
    if charge_a == charge_b or lag_a == lag_b:
        raise ValueError("two runs of equal charge or lag give no secant")
    return lag_b - charge_b * (lag_b - lag_a) / (charge_b - charge_a)


def worst(records, key="spur_dbc"):
    """The record with the highest spur; the earliest wins a tie."""
    if not records:
        raise ValueError("no spur run to choose from")
    chosen = records[0]
    for record in records[1:]:
        if record[key] > chosen[key]:
            chosen = record
    return chosen


def largest_offset(records, key="offset_s"):
    """The record with the largest static offset in magnitude; the earliest wins a tie."""
    if not records:
        raise ValueError("no offset run to choose from")
    chosen = records[0]
    for record in records[1:]:
        if abs(record[key]) > abs(chosen[key]):
            chosen = record
    return chosen
