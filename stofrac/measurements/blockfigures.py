import numpy as np

BANDS = 16
WINDOW_V = (0.20, 0.45)


def band_table(vtune, frequency, bands=BANDS):
    """The ring's table as arrays, refused unless it spans the window and falls with vtune and with band."""
    try:
        vtune = np.asarray(vtune, dtype=float)
        table = np.asarray(frequency, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"ring table is not numbers: {error}") from error
    if vtune.ndim != 1 or vtune.size < 2:
        raise ValueError("ring table needs two or more control voltages")
    if table.shape != (bands, vtune.size):
        raise ValueError(f"ring table is {table.shape}, not {bands} bands by {vtune.size} control voltages")
    if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(table))) or np.any(table <= 0):
        raise ValueError("ring table holds a value that is not a positive finite number")
    if np.any(np.diff(vtune) <= 0):
        raise ValueError("control voltages must rise")
    if abs(vtune[0] - WINDOW_V[0]) > 1e-6 or abs(vtune[-1] - WINDOW_V[1]) > 1e-6:
        raise ValueError(f"ring table runs from {vtune[0]:.4g} to {vtune[-1]:.4g} V, not over the window "
                         f"{WINDOW_V[0]} to {WINDOW_V[1]} V")
    rising = [band for band in range(bands) if np.any(np.diff(table[band]) >= 0)]
    if rising:
        raise ValueError(f"band {rising[0]} does not fall with vtune")
    faster = [band for band in range(1, bands) if np.any(table[band] >= table[band - 1])]
    if faster:
        raise ValueError(f"band {faster[0]} is not slower than band {faster[0] - 1}")
    return vtune, table


def range_low(vtune, frequency):
    """Lowest ring frequency over every band with vtune inside the window (Hz)."""
    _, table = band_table(vtune, frequency)
    return float(table.min())


def range_high(vtune, frequency):
    """Highest ring frequency over every band with vtune inside the window (Hz)."""
    _, table = band_table(vtune, frequency)
    return float(table.max())


def band_overlaps(vtune, frequency):
    """Overlap of each pair of adjacent bands over the window, as a percentage of their step.

    The step is the distance between the centres of the two bands' spans, so a band that spans
    1.2 steps overlaps its neighbour by 20 %. A gap gives a negative overlap.
    """
    _, table = band_table(vtune, frequency)
    top = table[:, 0]
    bottom = table[:, -1]
    centre = 0.5 * (top + bottom)
    overlap = top[1:] - bottom[:-1]
    step = centre[:-1] - centre[1:]
    if np.any(step <= 0):
        raise ValueError("band centres must fall with band")
    return 100.0 * overlap / step


def band_overlap(vtune, frequency):
    """Smallest overlap of two adjacent bands (%) and the faster band of that pair."""
    shares = band_overlaps(vtune, frequency)
    worst = int(np.argmin(shares))
    return float(shares[worst]), worst
