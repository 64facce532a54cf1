import dataclasses
import math
from dataclasses import dataclass, field

import numpy as np
from scipy import interpolate, optimize, signal

REFERENCE_HZ = 250e6
BANDS = 16
CODES = 16
# lowest pump level at tt (A), 16.42 uA on the schematic, and the code whose level is I_cal
PUMP_BASE_A = 16.4e-6
ICAL_CODE = 7
# the logic's trim constant, Q12. It is the geometric middle of the window of constants (sequence.trim_window) that
# keeps every case of N = 19 to 24 inside the bandwidth row on the measured gain at tt, ss and ff, 1522 to 1935
# on the first blocks runs with V_M on the header's gain peak
TRIM_K = 1716
WINDOW_V = (0.20, 0.45)
# a measured lock-point gain serves a lock point this close in the same band
LOCK_GAIN_MATCH_V = 1e-3

# supply, passive spread and the nominal ring's speed at V_M against tt
CORNERS = {
    "tt": {"vdd": 0.700, "rscale": 1.0, "cscale": 1.0, "ring_scale": 1.00},
    "ss": {"vdd": 0.665, "rscale": 1.2, "cscale": 1.2, "ring_scale": 0.64},
    "ff": {"vdd": 0.735, "rscale": 0.8, "cscale": 0.8, "ring_scale": 1.54},
}

NOMINAL = "nominal, architecture"


def _field(unit, source, **kwargs):
    return field(metadata={"unit": unit, "source": source}, **kwargs)


@dataclass(eq=False)
class Parameters:
    corner: str = _field("", "corner name")
    vdd: float = _field("V", "corner supply")
    reference_hz: float = _field("Hz", NOMINAL)

    # ring table
    ring_vtune_v: np.ndarray = _field("V", "benches/ring.sp, control voltages of the table")
    ring_frequency_hz: np.ndarray = _field("Hz", "benches/ring.sp, frequency table (band by vtune)")

    # pump at V_M, and its shape over the window at one code
    pump_source_a: np.ndarray = _field("A", "benches/pump.sp at V_M")
    pump_sink_a: np.ndarray = _field("A", "benches/pump.sp at V_M")
    window_vtune_v: np.ndarray = _field("V", "benches/pump.sp, window sweep")
    window_source_ratio: np.ndarray = _field("", "benches/pump.sp, source against its value at V_M")
    window_sink_ratio: np.ndarray = _field("", "benches/pump.sp, sink against its value at V_M")
    ical_a: float = _field("A", "benches/ical.sp")
    ical_ratio_error: float = _field("", "benches/ical.sp against the levels of benches/pump.sp, worst over them")

    # calibration taps
    v_m: float = _field("V", "benches/taps.sp")
    v_a: float = _field("V", "benches/taps.sp")
    v_b: float = _field("V", "benches/taps.sp")
    v_low: float = _field("V", "benches/taps.sp")
    v_high: float = _field("V", "benches/taps.sp")
    delta_v: float = _field("V", "benches/taps.sp")
    tap_source_ohm: float = _field("ohm", "benches/taps.sp, V_M drive at vtune")
    precharge_ohm: float = _field("ohm", "benches/taps.sp, precharge path into vc")

    # detector and divider
    reset_pulse_s: float = _field("s", "benches/detector.sp")
    dead_zone_s: float = _field("s", "benches/detector.sp")
    divider_latency_s: float = _field("s", "benches/divider_latency.sp")

    # filter with the corner's spread
    r1: float = _field("ohm", "filter, R1 4.7 kOhm times rscale")
    c1: float = _field("F", "filter, C1 67 pF times cscale")
    c2: float = _field("F", "filter, C2 1.1 pF times cscale")
    r3: float = _field("ohm", "filter, R3 1.65 kOhm times rscale")
    c3: float = _field("F", "filter, C3 0.98 pF times cscale")
    sampling_delay: bool = _field("", "model, Tref/2 sampling delay in the linear part", default=True)

    # net charge that a pulse pair at zero lag leaves on vc beyond (source - sink) x reset pulse
    pulse_charge_c: float = _field("C", "benches/refspur.sp at zero lag, less the currents' mismatch over the "
                                   "reset pulse", default=0.0)

    # ring gain measured either side of lock points, taken by the linear loop there
    ring_lock_gains: list = _field("Hz/V", "benches/ring.sp at lock band and vtune +-10 mV, as (band, vtune, gain)",
                                   default_factory=list)

    sources: dict = field(default_factory=dict)

    # ring_coefficients[band, piece] holds the not-a-knot spline through the table on ring_vtune_v[piece] and up,
    # as c0 + c1 d + c2 d^2 + c3 d^3 with d = vtune - ring_vtune_v[piece]
    ring_coefficients: np.ndarray = field(init=False, repr=False, metadata={
        "unit": "Hz/V^k", "source": "benches/ring.sp, not-a-knot cubic spline through the table"})

    def __post_init__(self):
        self.ring_coefficients = ring_spline(self.ring_vtune_v, self.ring_frequency_hz)
        self.ring_lock_gains = lock_gain_list(self.ring_lock_gains)

    def source(self, name):
        return self.sources.get(name, Parameters.__dataclass_fields__[name].metadata["source"])

    def unit(self, name):
        return Parameters.__dataclass_fields__[name].metadata["unit"]

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)

    def bands(self):
        return [band for band in range(BANDS) if np.all(np.isfinite(self.ring_coefficients[band]))]

    def lines(self):
        out = []

        def line(name, value, unit, source):
            text = f"# {name} = {value:.6g}"
            out.append(f"{text} {unit} ({source})" if unit else f"{text} ({source})")

        line("vdd", self.vdd, "V", self.source("vdd"))
        for band in self.bands():
            frequency = ring_frequency(self, band, self.v_m)
            gain = ring_gain(self, band, self.v_m)
            source = self.source("ring_coefficients")
            line(f"ring_band{band:02d}_frequency", frequency, "Hz", f"{source}, at V_M")
            line(f"ring_band{band:02d}_gain", gain, "Hz/V", f"{source}, local slope at V_M")
        for band, vtune, gain in self.ring_lock_gains:
            line(f"ring_band{band:02d}_lock_gain", gain, "Hz/V", f"benches/ring.sp at {vtune:.4f} V +-10 mV")
        for code in range(CODES):
            if np.isfinite(self.pump_source_a[code]):
                line(f"pump_source_{code:02d}", self.pump_source_a[code], "A", self.source("pump_source_a"))
                line(f"pump_sink_{code:02d}", self.pump_sink_a[code], "A", self.source("pump_sink_a"))
        for name in ["ical_a", "ical_ratio_error", "v_m", "v_a", "v_b", "v_low", "v_high", "delta_v",
                     "tap_source_ohm", "precharge_ohm", "reset_pulse_s", "dead_zone_s", "divider_latency_s",
                     "pulse_charge_c", "r1", "c1", "c2", "r3", "c3"]:
            line(name, getattr(self, name), self.unit(name), self.source(name))
        return out


def nominal_ring_table(vdd, ring_scale, vtune):
    """Nominal tuning curves: 16 bands 8.5 % apart, about 3 GHz/V at 5.375 GHz, the local gain rising with vtune."""
    v_m = 0.464 * vdd
    x = np.asarray(vtune) - v_m
    centre = 5.375e9 * ring_scale * 1.085 ** (7.5 - np.arange(BANDS))
    return centre[:, None] * (1.0 - 0.558 * x - 0.25 * x**2)[None, :]


def ring_spline(vtune, frequency):
    """Piecewise cubic coefficients (band, piece, power) of the not-a-knot spline through every band's row.

    A band without a row (None or all NaN) gets NaN; two points give a line and three a parabola.
    """
    try:
        knots = np.asarray(vtune, dtype=float)
        rows = [np.full(knots.size, np.nan) if row is None else np.asarray(row, dtype=float) for row in frequency]
    except (TypeError, ValueError):
        raise ValueError("ring table is not numbers") from None
    if knots.ndim != 1 or knots.size < 2 or not np.all(np.isfinite(knots)) or np.any(np.diff(knots) <= 0):
        raise ValueError("ring control voltages must be finite and rise through two or more points")
    if len(rows) != BANDS:
        raise ValueError(f"ring table holds {len(rows)} bands, not {BANDS}")
    coefficients = np.full((BANDS, knots.size - 1, 4), np.nan)
    for band, row in enumerate(rows):
        if row.shape != knots.shape:
            raise ValueError(f"ring band {band} holds {row.size} values for {knots.size} control voltages")
        if np.all(np.isnan(row)):
            continue
        if not np.all(np.isfinite(row)):
            raise ValueError(f"ring band {band} holds a value that is not finite")
        if knots.size == 2:
            slope = (row[1] - row[0]) / (knots[1] - knots[0])
            coefficients[band, 0] = [row[0], slope, 0.0, 0.0]
            continue
        spline = interpolate.CubicSpline(knots, row, bc_type="not-a-knot")
        coefficients[band] = spline.c[::-1].T
    return coefficients


def lock_gain_list(gains):
    """Measured lock-point gains as (band, vtune, gain) tuples; a garbled entry fails."""
    checked = []
    for entry in gains:
        try:
            band, vtune, gain = entry
            band_number = int(band)
            vtune, gain = float(vtune), float(gain)
        except (TypeError, ValueError):
            raise ValueError(f"lock-point gain {entry!r} is not (band, vtune, gain)") from None
        if band_number != band or not 0 <= band_number < BANDS:
            raise ValueError(f"lock-point gain names band {band!r}")
        if not (math.isfinite(vtune) and math.isfinite(gain)) or gain == 0:
            raise ValueError(f"lock-point gain {entry!r} is not a finite non-zero slope")
        checked.append((band_number, vtune, gain))
    return checked


def nominal(corner="tt"):
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    figures = CORNERS[corner]
    vdd = figures["vdd"]
    rscale = figures["rscale"]
    cscale = figures["cscale"]
    vtune = np.linspace(WINDOW_V[0], WINDOW_V[1], 11)
    table = nominal_ring_table(vdd, figures["ring_scale"], vtune)
    # the bias holds I_unit*R, so the pump and I_cal scale as 1/rscale and delta_v stays
    pump = PUMP_BASE_A * 1.11 ** np.arange(CODES) / rscale
    v_m = 0.464 * vdd
    delta_v = 0.16
    parameters = Parameters(
        corner=corner, vdd=vdd, reference_hz=REFERENCE_HZ,
        ring_vtune_v=vtune, ring_frequency_hz=table,
        pump_source_a=pump.copy(), pump_sink_a=pump.copy(),
        window_vtune_v=np.array(WINDOW_V), window_source_ratio=np.ones(2), window_sink_ratio=np.ones(2),
        ical_a=pump[ICAL_CODE], ical_ratio_error=0.0,
        v_m=v_m, v_a=v_m - delta_v / 2, v_b=v_m + delta_v / 2, v_low=0.31 * vdd, v_high=0.60 * vdd,
        delta_v=delta_v, tap_source_ohm=8e3, precharge_ohm=10e3,
        reset_pulse_s=40e-12, dead_zone_s=0.0, divider_latency_s=60e-12,
        r1=4.7e3 * rscale, c1=67e-12 * cscale, c2=1.1e-12 * cscale, r3=1.65e3 * rscale, c3=0.98e-12 * cscale,
    )
    parameters.sources = {name: NOMINAL for name in Parameters.__dataclass_fields__ if name != "sources"}
    parameters.sources.update({
        "corner": "corner name",
        "vdd": "corner supply",
        "ring_coefficients": f"{NOMINAL}, 8.5 % band steps, 6 GHz/V at 5.375 GHz, ring {figures['ring_scale']} times tt",
        "pump_source_a": f"{NOMINAL}, 8.2 uA times 1.11^code over rscale {rscale}",
        "pump_sink_a": f"{NOMINAL}, 8.2 uA times 1.11^code over rscale {rscale}",
        "ical_a": f"{NOMINAL}, the pump's level at code {ICAL_CODE}",
        "v_m": f"{NOMINAL}, 0.464 VDD",
        "v_low": f"{NOMINAL}, 0.31 VDD, inside the window at every supply",
        "v_high": f"{NOMINAL}, 0.60 VDD, inside the window at every supply",
        "tap_source_ohm": f"{NOMINAL}, ladder tap and switch (estimate)",
        "precharge_ohm": f"{NOMINAL}, own tap and switch (estimate)",
        "divider_latency_s": f"{NOMINAL}, four TSPC stages (estimate)",
        "r1": f"{NOMINAL}, 4.7 kOhm times rscale {rscale}",
        "c1": f"{NOMINAL}, 67 pF times cscale {cscale}",
        "c2": f"{NOMINAL}, 1.1 pF times cscale {cscale}",
        "r3": f"{NOMINAL}, 1.65 kOhm times rscale {rscale}",
        "c3": f"{NOMINAL}, 0.98 pF times cscale {cscale}",
    })
    return parameters


# ring, pump and taps

def _band_row(p, band):
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} is outside 0 to 15")
    row = p.ring_coefficients[band]
    if not np.all(np.isfinite(row)):
        raise ValueError(f"band {band} has no measured tuning curve")
    return row


def _pieces(p, row, vtune):
    knots = np.asarray(p.ring_vtune_v, dtype=float)
    inside = np.clip(vtune, knots[0], knots[-1])
    piece = np.clip(np.searchsorted(knots, inside, side="right") - 1, 0, row.shape[0] - 1)
    c = row[piece]
    d = inside - knots[piece]
    value = c[..., 0] + d * (c[..., 1] + d * (c[..., 2] + d * c[..., 3]))
    slope = c[..., 1] + d * (2.0 * c[..., 2] + 3.0 * d * c[..., 3])
    return inside, value, slope


def ring_frequency(p, band, vtune):
    """Ring frequency (Hz) on the band's spline, continued along its edge slope outside the table."""
    row = _band_row(p, band)
    v = np.asarray(vtune, dtype=float)
    inside, value, slope = _pieces(p, row, v)
    value = np.maximum(value + slope * (v - inside), 0.05 * row[0, 0])
    return float(value) if np.ndim(value) == 0 else value


def ring_gain(p, band, vtune):
    """Local slope of the band's spline (Hz/V), the edge slope outside the table; negative, since a higher vtune
    slows the ring."""
    row = _band_row(p, band)
    _, _, slope = _pieces(p, row, np.asarray(float(vtune)))
    return float(slope)


def measured_gain(p, band, vtune, match=LOCK_GAIN_MATCH_V):
    """The measured lock-point gain nearest vtune in the band, or None when none lies within match."""
    near = [(abs(v - vtune), gain) for b, v, gain in p.ring_lock_gains if b == band and abs(v - vtune) <= match]
    return min(near)[1] if near else None


def loop_ring_gain(p, band, vtune):
    """The ring gain that the linear loop takes at a lock point, and where it came from."""
    gain = measured_gain(p, band, vtune)
    if gain is not None:
        return gain, "schematic"
    return ring_gain(p, band, vtune), "interpolant"


def lock_vtune(p, band, n, window=WINDOW_V):
    """Control voltage at which the band runs at n times the reference, or None outside the window."""
    target = n * p.reference_hz

    def error(v):
        return ring_frequency(p, band, v) - target

    low, high = window
    if error(low) * error(high) > 0:
        return None
    return optimize.brentq(error, low, high, xtol=1e-9)


def tap_voltage(p, sel):
    if not 0 <= sel <= 7:
        raise ValueError(f"sel {sel} is outside 0 to 7")
    return {1: p.v_a, 2: p.v_b, 3: p.v_low, 4: p.v_high}.get(sel, p.v_m)


def pump_current(p, code):
    """(source, sink) in A at V_M."""
    if not 0 <= code < CODES:
        raise ValueError(f"pump code {code} is outside 0 to 15")
    source = float(p.pump_source_a[code])
    sink = float(p.pump_sink_a[code])
    if not (np.isfinite(source) and np.isfinite(sink)):
        raise ValueError(f"pump code {code} was not measured")
    return source, sink


def window_ratios(p, vout):
    """Source and sink against their values at V_M, at the pump output voltage vout."""
    source = np.interp(vout, p.window_vtune_v, p.window_source_ratio)
    sink = np.interp(vout, p.window_vtune_v, p.window_sink_ratio)
    return float(source), float(sink)


# linear part

def filter_impedance(p, s):
    """Transimpedance of the passive filter from the pump current to vtune."""
    s = np.asarray(s, dtype=complex)
    branch1 = s * p.c1 / (1.0 + s * p.r1 * p.c1)
    branch3 = s * p.c3 / (1.0 + s * p.r3 * p.c3)
    z_in = 1.0 / (s * p.c2 + branch1 + branch3)
    return z_in / (1.0 + s * p.r3 * p.c3)


@dataclass
class LoopGain:
    """Loop gain -Icp/(2 pi) * Z(s) * 2 pi Kvco/(N s) * exp(-s Tref/2); the minus sign is the detector's UP driving the sink."""
    icp: float
    kvco: float
    n: float
    parameters: Parameters

    @property
    def delay(self):
        return 0.5 / self.parameters.reference_hz if self.parameters.sampling_delay else 0.0

    def __call__(self, s):
        s = np.asarray(s, dtype=complex)
        z = filter_impedance(self.parameters, s)
        return -self.icp * z * self.kvco / (self.n * s) * np.exp(-s * self.delay)

    def phase_deg(self, frequency):
        """Phase of the loop gain, continuous from low frequency, where a loop of the right sign sits at -180 deg."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        grid = np.unique(np.concatenate([np.geomspace(1e2, frequency.max(), 4000), frequency]))
        s = 2j * np.pi * grid
        z_phase = np.unwrap(np.angle(filter_impedance(self.parameters, s)))
        z_phase -= 2 * np.pi * np.round((z_phase[0] + np.pi / 2) / (2 * np.pi))
        sign = 0.0 if -self.icp * self.kvco > 0 else -np.pi
        total = sign - np.pi / 2 + z_phase - 2 * np.pi * grid * self.delay
        return np.degrees(np.interp(frequency, grid, total))

    def unity_gain_hz(self):
        def excess(log_frequency):
            return math.log(abs(self(2j * math.pi * 10**log_frequency)))

        return 10 ** optimize.brentq(excess, 3.0, 10.0, xtol=1e-12)


def loop_gain(p, n, icp, kvco):
    return LoopGain(icp=icp, kvco=kvco, n=n, parameters=p)


def pump_level(p, code):
    source, sink = pump_current(p, code)
    return 0.5 * (source + sink)


def open_loop(p, n, code, vtune, band=None, icp=None):
    """Linear loop at a lock point. The ring gain is the one measured there, when the parameters carry it, and
    otherwise the local slope of the band's spline at vtune."""
    if band is None:
        band = nearest_band(p, n, vtune)
    kvco, kvco_source = loop_ring_gain(p, band, vtune)
    current = pump_level(p, code) if icp is None else icp
    gain = loop_gain(p, n, current, kvco)
    bandwidth = gain.unity_gain_hz()
    margin = 180.0 + float(gain.phase_deg(bandwidth)[0])
    closed = closed_loop_figures(gain, bandwidth)
    return {"phase_margin_deg": margin, "bandwidth_hz": bandwidth, "kvco_hz_per_v": kvco,
            "kvco_source": kvco_source, "icp_a": current, "band": band, "gain": gain,
            "closed_loop_3db_hz": closed["closed_loop_3db_hz"], "peaking_db": closed["peaking_db"]}


def closed_loop_figures(gain, crossover_hz):
    """-3 dB frequency (Hz) and peaking (dB) of the closed loop L/(1 + L), from the output phase to the reference.

    A type-II loop passes 1 at low frequency, peaks near the crossover and falls through -3 dB beyond it.
    """
    def level_db(frequency):
        loop = gain(2j * np.pi * np.asarray(frequency, dtype=float))
        return 20.0 * np.log10(np.abs(loop / (1.0 + loop)))

    grid = np.geomspace(crossover_hz / 100.0, crossover_hz * 100.0, 4001)
    levels = level_db(grid)
    peak = int(np.argmax(levels))
    if 0 < peak < grid.size - 1:
        found = optimize.minimize_scalar(lambda x: -float(level_db(math.exp(x))),
                                         bounds=(math.log(grid[peak - 1]), math.log(grid[peak + 1])),
                                         method="bounded", options={"xatol": 1e-9})
        peaking = max(float(levels[peak]), -float(found.fun))
    else:
        peaking = float(levels[peak])
    if abs(levels[0]) > 0.1:
        raise ValueError(f"the closed loop is at {levels[0]:.2f} dB a hundredth of the crossover below it, not 0 dB")
    half_power_db = 10.0 * math.log10(0.5)
    below = np.nonzero(levels[peak:] < half_power_db)[0]
    if below.size == 0:
        raise ValueError("the closed loop does not fall through -3 dB within a hundred times the crossover")
    last = peak + int(below[0])
    edge = optimize.brentq(lambda x: float(level_db(math.exp(x))) - half_power_db, math.log(grid[last - 1]),
                           math.log(grid[last]), xtol=1e-12)
    return {"closed_loop_3db_hz": math.exp(edge), "peaking_db": max(peaking, 0.0)}


def nearest_band(p, n, vtune):
    target = n * p.reference_hz
    bands = p.bands()
    errors = [abs(ring_frequency(p, band, vtune) - target) for band in bands]
    return bands[int(np.argmin(errors))]


def _pade_delay(delay, order=4):
    if delay == 0:
        return np.array([1.0]), np.array([1.0])
    c = [math.factorial(2 * order - k) * math.factorial(order)
         / (math.factorial(2 * order) * math.factorial(k) * math.factorial(order - k)) for k in range(order + 1)]
    numerator = np.array([c[k] * (-delay) ** k for k in range(order, -1, -1)])
    denominator = np.array([c[k] * delay**k for k in range(order, -1, -1)])
    return numerator, denominator


def closed_loop_error(gain):
    """Detector phase error against a reference phase step, 1/(1 + L), as numerator and denominator in s."""
    p = gain.parameters
    r1, c1, c2, r3, c3 = p.r1, p.c1, p.c2, p.r3, p.c3
    one_c1 = np.array([r1 * c1, 1.0])
    one_c3 = np.array([r3 * c3, 1.0])

    # filter as a ratio of polynomials
    admittance_num = np.polyadd(np.polyadd(np.polymul([c2, 0.0], np.polymul(one_c1, one_c3)),
                                           np.polymul([c1, 0.0], one_c3)),
                                np.polymul([c3, 0.0], one_c1))
    z_num = np.polymul(one_c1, one_c3)
    z_den = np.polymul(admittance_num, one_c3)

    delay_num, delay_den = _pade_delay(gain.delay)
    scale = -gain.icp * gain.kvco / gain.n
    l_num = scale * np.polymul(z_num, delay_num)
    l_den = np.polymul(np.polymul(z_den, [1.0, 0.0]), delay_den)
    return np.trim_zeros(l_den, "f"), np.trim_zeros(np.polyadd(l_den, l_num), "f")


def step_response(p, n, code, vtune, step_s=250e-12, cycles=120, band=None, icp=None):
    """Linear detector phase error (s) at the reference edges after a step of the divider phase by step_s.

    A positive step_s puts the divider edge late, as a lagging divider, so the error starts at +step_s and decays.
    """
    loop = open_loop(p, n, code, vtune, band=band, icp=icp)
    numerator, denominator = closed_loop_error(loop["gain"])
    system = signal.lti(numerator, denominator)
    time = np.arange(cycles) / p.reference_hz
    _, response = signal.step(system, T=time)
    return time, step_s * response


def second_order_closed_form(icp, kvco, n, r1, c1):
    """Natural frequency (rad/s), damping, unity-gain frequency (Hz) and phase margin (deg) of the R1-C1 loop."""
    k = icp * abs(kvco) / n
    omega_n = math.sqrt(k / c1)
    zeta = 0.5 * r1 * math.sqrt(k * c1)
    root = math.sqrt(4 * zeta**4 + 1)
    omega_c = omega_n * math.sqrt(2 * zeta**2 + root)
    margin = math.degrees(math.atan(2 * zeta / math.sqrt(root - 2 * zeta**2)))
    return omega_n, zeta, omega_c / (2 * math.pi), margin


def second_order_closed_loop(omega_n, zeta):
    """-3 dB frequency (Hz) and peaking (dB) of (2 zeta omega_n s + omega_n^2) / (s^2 + 2 zeta omega_n s +
    omega_n^2)."""
    a = 1 + 2 * zeta**2
    edge = omega_n * math.sqrt(a + math.sqrt(a**2 + 1)) / (2 * math.pi)
    x = (math.sqrt(1 + 8 * zeta**2) - 1) / (4 * zeta**2)
    peak = (1 + 4 * zeta**2 * x) / ((1 - x) ** 2 + 4 * zeta**2 * x)
    return edge, 10 * math.log10(peak)


def model_error_pct(transistor_phase_errors, model_phase_errors, step):
    """Rms difference of the per-cycle detector phase errors as a share of the step, in percent."""
    transistor = np.asarray(transistor_phase_errors, dtype=float)
    modelled = np.asarray(model_phase_errors, dtype=float)
    if transistor.ndim != 1 or transistor.shape != modelled.shape or transistor.size == 0:
        raise ValueError("phase error records must be one-dimensional and of equal, non-zero length")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(modelled))):
        raise ValueError("phase error records must be finite")
    if not (np.isfinite(step) and step != 0):
        raise ValueError("the step must be finite and non-zero")
    return 100.0 * math.sqrt(np.mean((transistor - modelled) ** 2)) / abs(step)
