import math
from pathlib import Path

import numpy as np

from stofrac.measurements import measure, spice

NODES = ("x0", "x1", "x2", "vring")
RING_NODES = NODES[:3]
KICK_COLUMNS = {node: f"i(vkick{index})" for index, node in enumerate(NODES)}
NODE_COLUMNS = {node: f"v(xvco.{node})" for node in NODES}

# kick schedule of the impulse deck
KICKS = 5
SPACING_CYCLES = 3.6
KICK_CHARGE_C = 5e-15
KICK_START_S = 1.2e-9
# x0's start as a share of the supply for an impulse run whose first operating point fails
ISF_RESTART = 0.30
# cycles after a kick before its edges count again, and before it where they stop counting
RECOVERY_CYCLES = 1.5
GUARD_CYCLES = 0.05

# bias points over one cycle, and the first third of them that the noise deck runs
BIAS_POINTS = 12
RUN_POINTS = BIAS_POINTS // 3
# the noise deck's decades, from a millionth of the ring frequency up to it
DECADES = 6

OFFSET_HZ = np.logspace(4, 8, 241)
REFERENCE_OFFSET_HZ = 1e6


def kick_pulses(time, current, threshold=1e-3):
    """Centroid time and charge of every current pulse of one kick source."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 3 or not np.all(np.isfinite(current)):
        raise ValueError("kick current and time must be equal finite arrays")
    peak = np.max(np.abs(current))
    if peak <= 0:
        raise ValueError("kick source carries no current")
    active = np.abs(current) > threshold * peak
    # a pulse keeps the sample either side of its active run, so the trapezoids close at zero
    edges = np.diff(active.astype(int))
    starts = np.nonzero(edges == 1)[0]
    stops = np.nonzero(edges == -1)[0] + 1
    if active[0]:
        starts = np.concatenate([[0], starts])
    if active[-1]:
        stops = np.concatenate([stops, [time.size - 1]])
    times, charges = [], []
    for start, stop in zip(starts, stops):
        span = slice(start, stop + 1)
        charge = np.trapezoid(current[span], time[span])
        moment = np.trapezoid(current[span] * time[span], time[span])
        times.append(moment / charge)
        charges.append(charge)
    return np.array(times), np.array(charges)


def phase_step(sequences, kick_time, before_start, before_stop, after_start, after_stop):
    """Phase step in rad (positive: the ring advanced) at a kick, and the ring period, from the edges in
    (before_start, before_stop) and in (after_start, after_stop).

    sequences holds the edge times of one or more edge sequences of the ring. The edges of each sequence lie
    on a line before the kick and on a parallel one after it; the lines share one period and one slow drift
    of that period (a term in the square of the cycle count), each sequence has its own intercept, and the
    step is the time between the two lines. The drift term keeps the ring's slow settling after start-up
    out of the step."""
    sequences = [np.asarray(edges, dtype=float) for edges in sequences]
    rows, times = [], []
    for column, edges in enumerate(sequences):
        origin = np.searchsorted(edges, kick_time)
        before = np.nonzero((edges > before_start) & (edges < before_stop))[0]
        after = np.nonzero((edges > after_start) & (edges < after_stop))[0]
        if before.size < 1 or after.size < 1 or before.size + after.size < 3:
            raise ValueError("too few edges either side of a kick")
        for index, later in [(i, 0.0) for i in before] + [(i, 1.0) for i in after]:
            row = np.zeros(len(sequences) + 3)
            row[column] = 1.0
            row[-3] = index - origin
            row[-2] = (index - origin) ** 2
            row[-1] = later
            rows.append(row)
            times.append(edges[index])
    solution = np.linalg.lstsq(np.array(rows), np.array(times), rcond=None)[0]
    period, shift = solution[-3], solution[-1]
    if not period > 0:
        raise ValueError("edges do not advance")
    return -2 * math.pi * shift / period, period


def edge_sequences(time, waves):
    """Rising and falling crossings of every ring node through the middle of its own swing."""
    sequences = {}
    for node in RING_NODES:
        wave = np.asarray(waves[node], dtype=float)
        level = 0.5 * (np.max(wave) + np.min(wave))
        for edge in ("rise", "fall"):
            crossings = measure.crossings(time, wave, level, edge)
            if crossings.size < 4:
                raise ValueError(f"{node} has fewer than four {edge} edges")
            sequences[(node, edge)] = crossings
    return sequences


def own_phase(rise_edges, kick_time):
    """Phase in rad of kick_time after the latest rising edge of a node before it, in units of the cycle
    that ended at that edge."""
    rise_edges = np.asarray(rise_edges, dtype=float)
    earlier = rise_edges[rise_edges < kick_time]
    if earlier.size < 2:
        raise ValueError("a kick comes before two rising edges")
    period = earlier[-1] - earlier[-2]
    return 2 * math.pi * (((kick_time - earlier[-1]) / period) % 1.0)


def impulse_sensitivity(time, waves, kicks, recovery_cycles=RECOVERY_CYCLES):
    """Phase step per kick charge (rad/C) of every kick, with its phase in its own node's frame and in the
    frame of x0's rising edge.

    waves maps every ring node to its voltage and kicks maps each kicked node to (times, charges). Every
    kick is measured on all six edge sequences of the ring at once, from the edges between the end of the
    previous kick's recovery and the start of the next kick."""
    time = np.asarray(time, dtype=float)
    sequences = edge_sequences(time, waves)
    schedule = sorted((t, q, node) for node, (times, charges) in kicks.items() for t, q in zip(times, charges))
    if len(schedule) < 3:
        raise ValueError("need three or more kicks")
    period = np.median(np.diff(sequences[("x0", "rise")]))
    records = []
    for number, (kick_time, charge, node) in enumerate(schedule):
        previous = schedule[number - 1][0] if number else kick_time - 2 * (recovery_cycles + 1) * period
        before_start = previous + recovery_cycles * period
        after_start = kick_time + recovery_cycles * period
        after_stop = schedule[number + 1][0] - GUARD_CYCLES * period if number + 1 < len(schedule) else time[-1]
        try:
            step, step_period = phase_step(list(sequences.values()), kick_time, before_start,
                                           kick_time - GUARD_CYCLES * period, after_start, after_stop)
        except ValueError:
            # the last kick has too few edges after it
            if number + 1 == len(schedule):
                continue
            raise
        frame = "x0" if node == "vring" else node
        records.append({
            "node": node,
            "time_s": kick_time,
            "charge_c": charge,
            "phase_step_rad": float(step),
            "period_s": float(step_period),
            "own_phase_rad": own_phase(sequences[(frame, "rise")], kick_time),
            "phase_rad": own_phase(sequences[("x0", "rise")], kick_time),
        })
    return records, period


def pooled_ring_isf(records):
    """Phase and ISF (rad/C) of every ring-node kick in its own node's frame, sorted by phase; the three
    inverters are alike, so their kicks sample one shape."""
    rows = sorted((r["own_phase_rad"], r["phase_step_rad"] / r["charge_c"]) for r in records
                  if r["node"] in RING_NODES)
    if len(rows) < 3:
        raise ValueError("need three or more kicks on the ring nodes")
    phase, isf = (np.array(column) for column in zip(*rows))
    return phase, isf


def periodic_interp(phase, values, at):
    """Linear interpolation of samples over one cycle of 2 pi, wrapping round."""
    phase = np.asarray(phase, dtype=float) % (2 * math.pi)
    order = np.argsort(phase)
    phase, values = phase[order], np.asarray(values, dtype=float)[order]
    extended_phase = np.concatenate([phase[-1:] - 2 * math.pi, phase, phase[:1] + 2 * math.pi])
    extended = np.concatenate([values[-1:], values, values[:1]])
    return np.interp(np.asarray(at, dtype=float) % (2 * math.pi), extended_phase, extended)


def node_rise_phase(sequences, node):
    """Phase of node's rising edge after x0's, in rad."""
    reference = sequences[("x0", "rise")]
    edges = sequences[(node, "rise")]
    period = np.median(np.diff(reference))
    middle = reference[reference.size // 2]
    nearest = edges[np.argmin(np.abs(edges - middle))]
    return 2 * math.pi * (((nearest - middle) / period) % 1.0)


def bias_cycle(rise_edges, first_kick):
    """Start and period of the last whole cycle of x0 that ends before the first kick."""
    rise_edges = np.asarray(rise_edges, dtype=float)
    earlier = rise_edges[rise_edges < first_kick]
    if earlier.size < 3:
        raise ValueError("fewer than two whole cycles before the first kick")
    return earlier[-2], earlier[-1] - earlier[-2]


def bias_points(time, waves, start, period, count=BIAS_POINTS):
    """Phases (rad, x0's frame) and node voltages at count even phases of the cycle that begins at start."""
    at = start + period * np.arange(count) / count
    if at[0] < time[0] or at[-1] > time[-1]:
        raise ValueError("bias cycle lies outside the waveform")
    return 2 * math.pi * np.arange(count) / count, {node: np.interp(at, time, waves[node]) for node in NODES}


def rate_psd(sources, frequency_hz):
    """PSD in rad^2/s^2/Hz of the ring's phase rate at each analysis frequency, summed over independent
    sources, and each source's share.

    sources maps a name to (isf, psd): the ISF in rad/C that the source's current sees at even bias phases
    of one cycle, and its one-sided PSD in A^2/Hz at those phases (rows) and at the analysis frequencies
    (columns), whose last is the ring frequency. Each source is taken as stationary noise modulated over the
    cycle. Near the carrier its noise at the offset enters through the square of the cycle's mean of ISF
    times amplitude (the DC term, through which flicker upconverts), and its noise near the harmonics,
    taken as white at the ring frequency's level, through the mean of (ISF times amplitude)^2 less that DC
    term. For white noise the two add up to the mean of (ISF times amplitude)^2."""
    if not sources:
        raise ValueError("no noise sources")
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    if frequency_hz.ndim != 1 or frequency_hz.size < 2 or np.any(np.diff(frequency_hz) <= 0) or frequency_hz[0] <= 0:
        raise ValueError("analysis frequencies must be positive and rise")
    shares = {}
    for name, (isf, psd) in sources.items():
        isf = np.asarray(isf, dtype=float)
        psd = np.asarray(psd, dtype=float)
        if isf.ndim != 1 or isf.size < 2 or psd.shape != (isf.size, frequency_hz.size):
            raise ValueError(f"{name}: ISF and noise must hold the same bias points and frequencies")
        if not (np.all(np.isfinite(isf)) and np.all(np.isfinite(psd))):
            raise ValueError(f"{name}: a value that is not finite")
        if np.any(psd < 0):
            raise ValueError(f"{name}: a noise PSD is negative")
        direct = np.mean(isf[:, None] * np.sqrt(psd), axis=0) ** 2
        harmonics = np.mean(isf ** 2 * psd[:, -1]) - direct[-1]
        shares[name] = direct + harmonics
    return sum(shares.values()), shares


def s_phi(offset_hz, frequency_hz, rate):
    """One-sided phase noise in rad^2/Hz of the free-running ring at the offsets, from the phase rate's PSD
    at the analysis frequencies, interpolated in log-log."""
    offset_hz = np.asarray(offset_hz, dtype=float)
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    rate = np.asarray(rate, dtype=float)
    if np.any(offset_hz <= 0):
        raise ValueError("offsets must be positive")
    if np.any(offset_hz < frequency_hz[0] * (1 - 1e-9)) or np.any(offset_hz > frequency_hz[-1] * (1 + 1e-9)):
        raise ValueError("offsets lie outside the analysis frequencies")
    if np.any(rate <= 0):
        raise ValueError("phase rate PSD must be positive")
    at = np.exp(np.interp(np.log(offset_hz), np.log(frequency_hz), np.log(rate)))
    return at / (2 * math.pi * offset_hz) ** 2


def phase_noise(result, offset_hz):
    """One-sided phase noise in rad^2/Hz at any offsets inside the analysis of a ring_phase_noise result."""
    return s_phi(offset_hz, result["analysis_hz"], result["rate_psd"])


def flicker_corner(frequency_hz, rate):
    """Offset at which the phase rate's PSD is twice its level at the ring frequency, where the 1/f^3 and
    1/f^2 parts of the phase noise meet; the lowest analysis frequency if it lies below."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    excess = np.asarray(rate, dtype=float) / rate[-1] - 1
    above = np.nonzero(excess > 1)[0]
    if above.size == 0:
        return float(frequency_hz[0])
    last = above[-1]
    if last + 1 == excess.size:
        return float(frequency_hz[-1])
    low, high = np.log(excess[last]), np.log(max(excess[last + 1], 1e-12))
    step = np.log(frequency_hz[last + 1] / frequency_hz[last])
    return float(frequency_hz[last] * np.exp(step * low / (low - high)))


def source_phase_noise(offset_hz, analysis_hz, rate, share, spectrum):
    """One source's part of the ring's phase noise at the offsets: the whole spectrum times that source's
    fraction of the phase rate's PSD, interpolated over log frequency."""
    rate = np.asarray(rate, dtype=float)
    share = np.asarray(share, dtype=float)
    if share.shape != rate.shape or np.any(share < 0) or np.any(share > rate * (1 + 1e-9)):
        raise ValueError("a source's share must lie between zero and the whole phase rate")
    fraction = np.interp(np.log(np.asarray(offset_hz, dtype=float)), np.log(analysis_hz), share / rate)
    return np.asarray(spectrum, dtype=float) * fraction


def figure_of_merit(l_dbc, offset_hz, frequency_hz, power_w):
    if offset_hz <= 0 or frequency_hz <= 0 or power_w <= 0:
        raise ValueError("offset, frequency and power must be positive")
    return l_dbc - 20 * math.log10(frequency_hz / offset_hz) + 10 * math.log10(power_w / 1e-3)


def read_impulse_run(path):
    """Time, ring node voltages and the kicks of every node from the impulse deck's waveform file."""
    columns = [*NODE_COLUMNS.values(), *KICK_COLUMNS.values()]
    data = measure.read_wrdata(path, columns)
    time = data["time"]
    for name in columns:
        if not np.all(np.isfinite(data[name])):
            raise ValueError(f"{path}: {name} holds a value that is not finite")
    if time.size < 100 or np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase over enough samples")
    waves = {node: data[column] for node, column in NODE_COLUMNS.items()}
    kicks = {node: kick_pulses(time, data[column]) for node, column in KICK_COLUMNS.items()}
    return time, waves, kicks


def check_kicks(kicks, charge, tolerance=0.02):
    """Every node kicked three or more times, each with the deck's charge."""
    for node in NODES:
        if node not in kicks:
            raise ValueError(f"{node} was not kicked")
        times, charges = kicks[node]
        if times.size < 3:
            raise ValueError(f"{node} has {times.size} kicks, fewer than three")
        if np.any(np.abs(charges - charge) > tolerance * abs(charge)):
            raise ValueError(f"{node} kicks carry {charges.min():.4g} to {charges.max():.4g} C, not {charge:.4g} C")


def node_isf(records, sequences, phases):
    """ISF in rad/C that the charge into each node sees at phases (rad, x0's frame).

    The ring nodes take the pooled shape of all three, moved to each node's own rising edge; vring takes its
    own kicks."""
    pooled_phase, pooled = pooled_ring_isf(records)
    isf = {}
    for node in RING_NODES:
        isf[node] = periodic_interp(pooled_phase, pooled, np.asarray(phases) - node_rise_phase(sequences, node))
    ring_supply = [(r["phase_rad"], r["phase_step_rad"] / r["charge_c"]) for r in records if r["node"] == "vring"]
    if len(ring_supply) < 3:
        raise ValueError("fewer than three vring kicks were measured")
    phase, values = zip(*ring_supply)
    isf["vring"] = periodic_interp(phase, values, phases)
    return isf


def noise_table(log, points, frequencies=DECADES + 1):
    """Amplitude densities (A/rtHz) of the noise deck: node totals, the ring devices of each stage and the
    bypass at vring, one array of bias points by analysis frequencies for each."""
    names = []
    for stage in range(3):
        for quantity in ("total", "n", "p"):
            names += [f"x{stage}_{k}_{j}_{quantity}" for k in range(points) for j in range(frequencies)]
    for quantity in ("total", "bypass"):
        names += [f"vring_{k}_{j}_{quantity}" for k in range(points) for j in range(frequencies)]
    figures = measure.figures(log, names + ["points", "frequencies"], reached=True)
    if figures["points"] != points or figures["frequencies"] != frequencies:
        raise ValueError(f"the noise deck ran {figures['points']:g} points at {figures['frequencies']:g} "
                         f"frequencies, not {points} at {frequencies}")
    table = {}
    for name in names:
        node, k, j, quantity = name.split("_")
        table.setdefault((node, quantity), np.zeros((points, frequencies)))[int(k), int(j)] = figures[name]
    if any(np.any(values < 0) for values in table.values()):
        raise ValueError("the noise deck printed a negative density")
    return table


def rotated_table(table, run_points, points=BIAS_POINTS):
    """The noise table over the whole cycle from its first third.

    The three stages are alike, so a third of a cycle on, every stage stands where the stage after it stood:
    stage i at point k + points/3 is stage i + 1 at point k, and vring is itself."""
    if points != 3 * run_points:
        raise ValueError("the run must cover a third of the bias points")
    whole = {}
    for (node, quantity), values in table.items():
        if values.shape[0] != run_points:
            raise ValueError(f"{node} {quantity} holds {values.shape[0]} points, not {run_points}")
        rows = []
        for k in range(points):
            turns, point = divmod(k, run_points)
            source = node if node == "vring" else f"x{(int(node[1]) + turns) % 3}"
            rows.append(table[(source, quantity)][point])
        whole[(node, quantity)] = np.array(rows)
    return whole


def noise_sources(table, isf):
    """Independent noise sources of the ring, each with the ISF that its current sees and its PSD in A^2/Hz
    at every bias point and analysis frequency.

    Every terminal of a ring inverter sits on a held node, so the drain noise of its nmos reaches the
    stage's own node alone, and that of its pmos leaves vring as it enters the stage's node and sees the
    difference of the two ISFs. The bypass's noise enters vring alone. What remains of each node's noise (band
    switches, stop device and restorer at the ring nodes, header at vring) is taken as independent of the
    other nodes."""
    sources = {}
    pmos_total = 0.0
    for stage in range(3):
        node = f"x{stage}"
        nmos = table[(node, "n")] ** 2
        pmos = table[(node, "p")] ** 2
        sources[f"{node}_nmos"] = (isf[node], nmos)
        sources[f"{node}_pmos"] = (isf[node] - isf["vring"], pmos)
        sources[f"{node}_other"] = (isf[node], np.clip(table[(node, "total")] ** 2 - nmos - pmos, 0, None))
        pmos_total = pmos_total + pmos
    bypass = table[("vring", "bypass")] ** 2
    sources["vring_bypass"] = (isf["vring"], bypass)
    sources["vring_other"] = (isf["vring"], np.clip(table[("vring", "total")] ** 2 - pmos_total - bypass, 0, None))
    return sources


def ring_phase_noise(run, band, vtune, label, frequency_hz, offsets_hz=OFFSET_HZ, run_points=RUN_POINTS):
    """Phase noise of the free-running ring at one band and control voltage, an estimate from its impulse
    sensitivity and device noise (ngspice has no periodic noise analysis and its devices are silent in
    transient).

    run(deck, values, label) runs benches/DECK.sp filled with the corner and values and returns its log and
    run folder. frequency_hz is the ring's expected frequency, which places the kicks; it must be within a
    few tenths of a percent, or the kicks' phases bunch. The noise deck runs the first run_points bias
    points, a third of the cycle by default, and the rest follow by symmetry."""
    if not frequency_hz > 0:
        raise ValueError("expected frequency must be positive")
    impulse_values = {"band": band, "vtune": vtune, "period": 1 / frequency_hz, "kicks": KICKS,
                      "spacing": SPACING_CYCLES, "charge": KICK_CHARGE_C, "tkick": KICK_START_S}
    try:
        impulse_log, impulse_folder = run("isf", impulse_values, f"{label}_isf")
    except spice.InitialPointError:
        # x0 held higher gives the operating point another start; any other failure, or a second, stands
        impulse_log, impulse_folder = run("isf", {**impulse_values, "start": ISF_RESTART}, f"{label}_isf_restart")
    impulse = measure.figures(impulse_log, ["charge", "supply_current_a", "power_w", "cpu_s"], reached=True)
    time, waves, kicks = read_impulse_run(Path(impulse_folder) / "isf.txt")
    check_kicks(kicks, impulse["charge"])
    records, _ = impulse_sensitivity(time, waves, kicks)
    sequences = edge_sequences(time, waves)
    period = float(np.mean([r["period_s"] for r in records]))

    first_kick = min(times[0] for times, _ in kicks.values())
    start, bias_period = bias_cycle(sequences[("x0", "rise")], first_kick)
    phases, voltages = bias_points(time, waves, start, bias_period)
    isf = node_isf(records, sequences, phases)

    noise_values = {"band": band, "vtune": vtune, "fhigh": 1 / period, "points": run_points}
    for node in NODES:
        for k, value in enumerate(voltages[node][:run_points]):
            noise_values[f"{node}_{k}"] = round(float(value), 7)
    noise_log, noise_folder = run("ringnoise", noise_values, f"{label}_noise")
    noise_cpu = measure.figures(noise_log, ["cpu_s"])["cpu_s"]
    table = noise_table(noise_log, run_points)
    if run_points < BIAS_POINTS:
        table = rotated_table(table, run_points)
    sources = noise_sources(table, isf)
    frequency = 1 / period
    # each node swings once a cycle, so a third of the supply charge a cycle bounds one node's swing charge
    kick_fraction = impulse["charge"] / (impulse["supply_current_a"] / (3 * frequency))
    analysis_hz = frequency * np.logspace(-DECADES, 0, DECADES + 1)
    rate, shares = rate_psd(sources, analysis_hz)

    offsets = np.asarray(offsets_hz, dtype=float)
    spectrum = s_phi(offsets, analysis_hz, rate)
    l_1mhz = 10 * math.log10(s_phi(REFERENCE_OFFSET_HZ, analysis_hz, rate) / 2)
    return {
        "offset_hz": offsets,
        "s_phi": spectrum,
        "l_dbc": 10 * np.log10(spectrum / 2),
        "s_phi_bypass": source_phase_noise(offsets, analysis_hz, rate, shares["vring_bypass"], spectrum),
        "analysis_hz": analysis_hz,
        "rate_psd": rate,
        "white_rad2_hz": rate[-1] / (2 * math.pi) ** 2,
        "flicker_corner_hz": flicker_corner(analysis_hz, rate),
        "frequency_hz": frequency,
        "power_w": impulse["power_w"],
        "kick_fraction": kick_fraction,
        "l_1mhz_dbc": l_1mhz,
        "fom_db": figure_of_merit(l_1mhz, REFERENCE_OFFSET_HZ, frequency, impulse["power_w"]),
        "isf": {node: {"phase_rad": np.array([r["phase_rad"] for r in records if r["node"] == node]),
                       "rad_per_c": np.array([r["phase_step_rad"] / r["charge_c"] for r in records
                                              if r["node"] == node])} for node in NODES},
        "bias_phase_rad": phases,
        "bias_isf": isf,
        "bias_v": voltages,
        "sources": {name: {"isf": value[0], "psd_a2_hz": value[1]} for name, value in sources.items()},
        "shares": shares,
        "folders": {"isf": str(impulse_folder), "noise": str(noise_folder)},
        "cpu_s": {"isf": impulse["cpu_s"], "noise": noise_cpu},
    }
