import numpy as np

from stofrac.measurements import measure

WINDOW_CYCLES = 32


def fitted_frequency(edges):
    """Frequency from a straight-line fit of edge time against edge number, which averages out the modulator's wander."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise ValueError("need three or more edges for a fitted frequency")
    slope = np.polyfit(np.arange(edges.size), edges, 1)[0]
    return 1.0 / slope


def modulus_at(edges, time, bit_waves, vdd):
    """The modulus p read from its bit waveforms at each edge time."""
    value = np.zeros(len(edges), dtype=int)
    for index, wave in enumerate(bit_waves):
        value += (np.interp(edges, time, wave) > vdd / 2).astype(int) << index
    return value


def division_frequency(division_edges, modulus):
    """Ring frequency from a straight-line fit of the ring cycles counted up to each division edge, 16 + p a
    division, against the edge's time: the fit of the ring's own edges, sampled at those that end a division."""
    edges = np.asarray(division_edges, dtype=float)
    modulus = np.asarray(modulus)
    if edges.size < 2:
        raise ValueError("need two or more division edges")
    if modulus.shape != edges.shape:
        raise ValueError(f"{modulus.size} moduli for {edges.size} division edges")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("division edges must increase")
    if np.any((modulus < 0) | (modulus > 15)):
        raise ValueError("a modulus lies outside 0 to 15")
    cycles = np.concatenate(([0], np.cumsum(16 + modulus[:-1])))
    return 1.0 / np.polyfit(cycles, edges, 1)[0]


def count_errors(ring_edges, division_edges, modulus, first):
    """Divisions from the one starting at or after first whose ring count differs from 16 plus the modulus taken at their start."""
    counts = measure.division_counts(ring_edges, division_edges)
    starts = np.asarray(division_edges[:-1])
    chosen = starts >= first
    if not np.any(chosen):
        raise ValueError("no division to check")
    expected = 16 + np.asarray(modulus[:-1])
    return int(np.count_nonzero(counts[chosen] != expected[chosen])), int(np.count_nonzero(chosen))


def _last_window(columns, vdd, reference_hz, stop):
    """Time, stop, the last window's start, the reference and divider edges, and the divider edges in the window."""
    time = columns["time"]
    if time[-1] < stop - 1e-12:
        raise ValueError("waveform ends before the stop time")
    stop = min(stop, time[-1])
    level = vdd / 2
    window = stop - WINDOW_CYCLES / reference_hz
    division = measure.crossings(time, columns["v(div_out)"], level, "rise")
    reference = measure.crossings(time, columns["v(ref)"], level, "rise")
    division_window = division[division >= window]
    if division_window.size < WINDOW_CYCLES - 2:
        raise ValueError(f"only {division_window.size} divider edges in the last {WINDOW_CYCLES} reference cycles")
    return time, stop, window, reference, division, division_window


def figures(columns, vdd, output_hz, reference_hz, release, stop):
    time, stop, window, reference, division, division_window = _last_window(columns, vdd, reference_hz, stop)
    level = vdd / 2
    ring = measure.crossings(time, columns["v(ring)"], level, "rise")
    clock = measure.crossings(time, columns["v(clk_out)"], level, "rise")

    clock_window = clock[clock >= window]
    frequency = fitted_frequency(clock_window)
    phase = np.mean(measure.phase_errors(reference, division_window))

    bits = [columns[f"v(p{index})"] for index in range(4)]
    modulus = modulus_at(division, time, bits, vdd)
    errors, checked = count_errors(ring, division, modulus, release - 1 / reference_hz)

    power = measure.average_power(time, columns["i(vdd)"], vdd, window, stop)
    return {
        "frequency_error_ppm": abs(frequency / output_hz - 1.0) * 1e6,
        "frequency_error_signed_ppm": (frequency / output_hz - 1.0) * 1e6,
        "phase_error_ps": abs(phase) * 1e12,
        "phase_error_signed_ps": phase * 1e12,
        "count_errors": errors,
        "divisions_checked": checked,
        "power_mw": power * 1e3,
        "vtune_end_v": float(np.mean(np.interp(np.linspace(window, stop, 200), time, columns["v(xpll.vtune)"]))),
    }


def held_frequency(columns, vdd, start):
    """The stand-in ring's frequency from the divisions after start, for a probe whose ring net is digital."""
    time = columns["time"]
    division = measure.crossings(time, columns["v(div_out)"], vdd / 2, "rise")
    division = division[division >= start]
    bits = [columns[f"v(p{index})"] for index in range(4)]
    return division_frequency(division, modulus_at(division, time, bits, vdd))


def settling_figures(columns, vdd, output_hz, reference_hz, stop):
    """Figures of the settling run, whose ring net is digital, so its frequency is fitted to the divisions."""
    time, stop, window, reference, division, division_window = _last_window(columns, vdd, reference_hz, stop)
    bits = [columns[f"v(p{index})"] for index in range(4)]
    frequency = division_frequency(division_window, modulus_at(division_window, time, bits, vdd))
    phase = np.mean(measure.phase_errors(reference, division_window))
    return {
        "frequency_error_ppm": abs(frequency / output_hz - 1.0) * 1e6,
        "frequency_error_signed_ppm": (frequency / output_hz - 1.0) * 1e6,
        "phase_error_ps": abs(phase) * 1e12,
        "phase_error_signed_ps": phase * 1e12,
        "vtune_end_v": float(np.mean(np.interp(np.linspace(window, stop, 200), time, columns["v(xpll.vtune)"]))),
    }


def correction_errors(time, vc, reference_edges, division_edges, least=20e-12, before=0.2e-9, after=0.3e-9):
    """Comparisons whose pump step on vc has the wrong sign for their phase error.

    A lagging divider edge gives UP, which drives the sink, so vc must fall; a leading one must make it rise.
    Errors under least are left out, since the reset pulse then decides the step.
    """
    errors = measure.phase_errors(reference_edges, division_edges)
    nearest = division_edges - errors
    checked = 0
    wrong = 0
    for edge, error, reference in zip(division_edges, errors, nearest):
        if abs(error) < least:
            continue
        first = min(edge, reference) - before
        last = max(edge, reference) + after
        if first < time[0] or last > time[-1]:
            continue
        step = np.interp(last, time, vc) - np.interp(first, time, vc)
        checked += 1
        if np.sign(step) != -np.sign(error):
            wrong += 1
    return wrong, checked


def corrections(columns, vdd, release):
    """Wrong-sign pump corrections among the comparisons after the release, and how many were checked; a run with
    none to check fails."""
    time = columns["time"]
    reference = measure.crossings(time, columns["v(ref)"], vdd / 2, "rise")
    division = measure.crossings(time, columns["v(div_out)"], vdd / 2, "rise")
    wrong, checked = correction_errors(time, columns["v(xpll.vc)"], reference, division[division > release])
    if checked == 0:
        raise ValueError("no comparison with a phase error large enough to check the correction")
    return {"correction_sign_errors": wrong, "corrections_checked": checked}


def short_figures(columns, vdd, reference_hz, release, stop):
    """Figures of a few reference cycles on transistors: counts, pump corrections and supply power."""
    time = columns["time"]
    if time[-1] < stop - 1e-12:
        raise ValueError("waveform ends before the stop time")
    stop = min(stop, time[-1])
    level = vdd / 2
    ring = measure.crossings(time, columns["v(ring)"], level, "rise")
    division = measure.crossings(time, columns["v(div_out)"], level, "rise")
    reference = measure.crossings(time, columns["v(ref)"], level, "rise")
    bits = [columns[f"v(p{index})"] for index in range(4)]
    modulus = modulus_at(division, time, bits, vdd)
    errors, checked = count_errors(ring, division, modulus, release - 1 / reference_hz)
    return {
        "count_errors": errors,
        "divisions_checked": checked,
        **corrections(columns, vdd, release),
        "power_mw": measure.average_power(time, columns["i(vdd)"], vdd, release, stop) * 1e3,
    }
