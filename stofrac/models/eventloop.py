import math
from dataclasses import dataclass

import numpy as np
from numba import njit

from stofrac.reference import mash
from stofrac.models import model

# state vector layout
TIME, V_C, V_ZERO, V_F, V_CAL, PHASE, TARGET, DIVISION, PENDING, UP, DOWN, UP_RISE, DOWN_RISE, RESET_END, \
    OVERFLOW = range(15)
STATE_SIZE = 15

GAUSS_NODES = np.array([-0.8611363115940526, -0.3399810435848563, 0.3399810435848563, 0.8611363115940526])
GAUSS_WEIGHTS = np.array([0.3478548451374538, 0.6521451548625461, 0.6521451548625461, 0.3478548451374538])

# divisions allowed a reference cycle; band 0 at ff reaches about four
DIVISIONS_PER_CYCLE = 8


@njit(cache=False)
def ring_hz(row, knots, vtune):
    """Frequency on a band's spline (row[piece] from knots[piece]), along the edge slope outside the knots."""
    last = knots.shape[0] - 1
    inside = min(max(vtune, knots[0]), knots[last])
    piece = 0
    while piece < last - 1 and inside >= knots[piece + 1]:
        piece += 1
    c = row[piece]
    d = inside - knots[piece]
    value = c[0] + d * (c[1] + d * (c[2] + d * c[3]))
    slope = c[1] + d * (2.0 * c[2] + 3.0 * d * c[3])
    value += slope * (vtune - inside)
    return max(value, 0.05 * row[0, 0])


@njit(cache=False)
def _phi1(lam, s):
    if abs(lam * s) < 1e-12:
        return s
    return math.expm1(lam * s) / lam


@njit(cache=False)
def _vtune_at(s, cal, z0, g, lam, row3, v_cal0, v_tap, tau_tap):
    if cal:
        return v_tap + (v_cal0 - v_tap) * math.exp(-s / tau_tap)
    value = 0.0
    for i in range(3):
        value += row3[i] * (math.exp(lam[i] * s) * z0[i] + g[i] * _phi1(lam[i], s))
    return value


@njit(cache=False)
def _cycles_over(h, cal, z0, g, lam, row3, v_cal0, v_tap, tau_tap, ring_row, knots):
    """Ring cycles accumulated over h, by four-point Gauss-Legendre on the exact control voltage."""
    if h <= 0.0:
        return 0.0
    total = 0.0
    for i in range(4):
        s = 0.5 * h * (1.0 + GAUSS_NODES[i])
        total += GAUSS_WEIGHTS[i] * ring_hz(ring_row, knots, _vtune_at(s, cal, z0, g, lam, row3, v_cal0, v_tap,
                                                                        tau_tap))
    return 0.5 * h * total


@njit(cache=False)
def advance(state, first, last, period, cal, pre, v_tap, band, source, sink, ring, knots,
            vectors, inverses, eigenvalues, input_current, input_precharge,
            window_v, window_source, window_sink, reset_pulse, dead_zone, latency, tau_tap, ratios, pulse_step,
            phase_error, vtune_out, frequency_out, phase_out, vc_out, divisions_out):
    z0 = np.zeros(3)
    g = np.zeros(3)
    x = np.zeros(3)
    drive = np.zeros(3)
    for k in range(first, last):
        t_ref = k * period
        t_end = (k + 1) * period
        calibrating = cal[k] != 0
        mode = 1 if pre[k] != 0 else 0
        ring_row = ring[band[k]]
        row3 = vectors[mode, 2]

        # reference edge
        vtune_now = state[V_CAL] if calibrating else state[V_F]
        vtune_out[k] = vtune_now
        frequency_out[k] = ring_hz(ring_row, knots, vtune_now)
        phase_out[k] = state[PHASE]
        vc_out[k] = state[V_C]
        released_here = k > 0 and cal[k - 1] != 0 and not calibrating
        if calibrating:
            state[UP] = 0.0
            state[DOWN] = 0.0
            state[RESET_END] = -1.0
        elif not released_here:
            # the release follows the edge by the logic's clock to output, so that edge is not seen
            if state[RESET_END] < 0.0 and state[UP] == 0.0:
                state[UP] = 1.0
                state[UP_RISE] = t_ref
                if state[DOWN] != 0.0:
                    state[RESET_END] = t_ref + reset_pulse

        while True:
            t = state[TIME]

            # next known event
            t_next = t_end
            kind = 0
            if state[RESET_END] >= 0.0 and state[RESET_END] < t_next:
                t_next = state[RESET_END]
                kind = 1
            if state[PENDING] >= 0.0 and state[PENDING] < t_next:
                t_next = state[PENDING]
                kind = 2
            up_on_at = state[UP_RISE] + dead_zone
            down_on_at = state[DOWN_RISE] + dead_zone
            if state[UP] != 0.0 and t < up_on_at < t_next:
                t_next = up_on_at
                kind = 3
            if state[DOWN] != 0.0 and t < down_on_at < t_next:
                t_next = down_on_at
                kind = 3

            # pump current over the segment
            current = 0.0
            if state[UP] != 0.0 and t >= up_on_at - 1e-18:
                current -= sink[k] * np.interp(state[V_C], window_v, window_sink)
            if state[DOWN] != 0.0 and t >= down_on_at - 1e-18:
                current += source[k] * np.interp(state[V_C], window_v, window_source)

            # modal form of the filter
            x[0] = state[V_C]
            x[1] = state[V_ZERO]
            x[2] = state[V_F]
            for i in range(3):
                drive[i] = input_current[i] * current + (input_precharge[i] if mode == 1 else 0.0)
            for i in range(3):
                z0[i] = 0.0
                g[i] = 0.0
                for j in range(3):
                    z0[i] += inverses[mode, i, j] * x[j]
                    g[i] += inverses[mode, i, j] * drive[j]
            lam = eigenvalues[mode]

            h = t_next - t
            cycles = _cycles_over(h, calibrating, z0, g, lam, row3, state[V_CAL], v_tap[k], tau_tap, ring_row,
                                  knots)

            # ring edge that ends a division, seen by the detector one latency later
            if state[PENDING] < 0.0 and state[PHASE] + cycles >= state[TARGET]:
                need = state[TARGET] - state[PHASE]
                f0 = ring_hz(ring_row, knots, _vtune_at(0.0, calibrating, z0, g, lam, row3, state[V_CAL],
                                                        v_tap[k], tau_tap))
                tau = min(max(need / f0, 0.0), h)
                lower = 0.0
                upper = h
                for _ in range(40):
                    value = _cycles_over(tau, calibrating, z0, g, lam, row3, state[V_CAL], v_tap[k], tau_tap,
                                         ring_row, knots) - need
                    if value > 0.0:
                        upper = tau
                    else:
                        lower = tau
                    slope = ring_hz(ring_row, knots, _vtune_at(tau, calibrating, z0, g, lam, row3, state[V_CAL],
                                                               v_tap[k], tau_tap))
                    step = tau - value / slope
                    if step <= lower or step >= upper:
                        step = 0.5 * (lower + upper)
                    if abs(step - tau) < 1e-17:
                        tau = step
                        break
                    tau = step
                division = int(state[DIVISION])
                if division >= ratios.shape[0]:
                    state[OVERFLOW] = 1.0
                    return
                state[PENDING] = t + tau + latency
                state[TARGET] += ratios[division]
                state[DIVISION] = division + 1
                continue

            # exact update to the event
            for i in range(3):
                value = 0.0
                for j in range(3):
                    value += vectors[mode, i, j] * (math.exp(lam[j] * h) * z0[j] + g[j] * _phi1(lam[j], h))
                x[i] = value
            state[V_C] = x[0]
            state[V_ZERO] = x[1]
            state[V_F] = x[2]
            if calibrating:
                state[V_CAL] = v_tap[k] + (state[V_CAL] - v_tap[k]) * math.exp(-h / tau_tap)
            state[PHASE] += cycles
            state[TIME] = t_next

            if kind == 0:
                break
            if kind == 1:
                # the pulse pair's own charge, which the pump leaves on vc beyond its currents' mismatch
                state[V_C] += pulse_step
                state[UP] = 0.0
                state[DOWN] = 0.0
                state[RESET_END] = -1.0
            elif kind == 2:
                state[PENDING] = -1.0
                nearest = int(math.floor(t_next / period + 0.5))
                if nearest < phase_error.shape[0]:
                    phase_error[nearest] = t_next - nearest * period
                    divisions_out[nearest] += 1
                if not calibrating and state[RESET_END] < 0.0 and state[DOWN] == 0.0:
                    state[DOWN] = 1.0
                    state[DOWN_RISE] = t_next
                    if state[UP] != 0.0:
                        state[RESET_END] = t_next + reset_pulse


class Filter:
    """Filter nodes vc (C2, pump output), the R1-C1 node and vf (C3), with and without the precharge."""

    def __init__(self, p):
        c = np.array([p.c2, p.c1, p.c3])
        conductance = np.zeros((3, 3))
        for a, b, r in [(0, 1, p.r1), (0, 2, p.r3)]:
            conductance[a, a] += 1 / r
            conductance[b, b] += 1 / r
            conductance[a, b] -= 1 / r
            conductance[b, a] -= 1 / r
        self.vectors = np.zeros((2, 3, 3))
        self.inverses = np.zeros((2, 3, 3))
        self.eigenvalues = np.zeros((2, 3))
        for mode in range(2):
            matrix = conductance.copy()
            if mode:
                matrix[0, 0] += 1 / p.precharge_ohm
            a = -matrix / c[:, None]
            eigenvalues, vectors = np.linalg.eig(a)
            order = np.argsort(eigenvalues.real)
            self.eigenvalues[mode] = eigenvalues.real[order]
            self.vectors[mode] = vectors.real[:, order]
            self.inverses[mode] = np.linalg.inv(self.vectors[mode])
        self.input_current = np.array([1 / p.c2, 0.0, 0.0])
        self.input_precharge = np.array([p.v_m / (p.precharge_ohm * p.c2), 0.0, 0.0])


@dataclass
class Controls:
    """Per reference cycle: cal, pre, sel and its tap voltage, band, pump code and its currents."""
    cal: np.ndarray
    pre: np.ndarray
    sel: np.ndarray
    v_tap: np.ndarray
    band: np.ndarray
    code: np.ndarray
    source: np.ndarray
    sink: np.ndarray

    @classmethod
    def held(cls, cycles):
        return cls(cal=np.zeros(cycles, np.int8), pre=np.zeros(cycles, np.int8), sel=np.zeros(cycles, np.int8),
                   v_tap=np.zeros(cycles), band=np.zeros(cycles, np.int64), code=np.zeros(cycles, np.int8),
                   source=np.zeros(cycles), sink=np.zeros(cycles))


@dataclass
class Trace:
    phase_error_s: np.ndarray
    vtune_v: np.ndarray
    frequency_hz: np.ndarray
    ring_cycles: np.ndarray
    vc_v: np.ndarray
    divisions: np.ndarray


class Loop:
    """Event model of the loop, run in pieces so that the calibration logic can set the controls as it goes."""

    def __init__(self, p, n_int, frac, frac_en, seed, cycles, ratios=None):
        self.p = p
        self.cycles = cycles
        self.controls = Controls.held(cycles)
        table = np.where(np.isfinite(p.ring_coefficients), p.ring_coefficients, 0.0)
        self.ring = np.ascontiguousarray(table)
        self.knots = np.ascontiguousarray(p.ring_vtune_v, dtype=np.float64)
        self.filter = Filter(p)
        if ratios is None:
            ratios = division_ratios(n_int, frac, frac_en, seed, cycles * DIVISIONS_PER_CYCLE + 16)
        self.ratios = np.ascontiguousarray(ratios, dtype=np.float64)
        self.state = np.zeros(STATE_SIZE)
        self.state[PENDING] = -1.0
        self.state[RESET_END] = -1.0
        self.state[UP_RISE] = -1.0
        self.state[DOWN_RISE] = -1.0
        self.trace = Trace(phase_error_s=np.full(cycles, np.nan), vtune_v=np.zeros(cycles),
                           frequency_hz=np.zeros(cycles), ring_cycles=np.zeros(cycles), vc_v=np.zeros(cycles),
                           divisions=np.zeros(cycles, np.int64))
        self.done = 0
        self.window = (np.ascontiguousarray(p.window_vtune_v, dtype=np.float64),
                       np.ascontiguousarray(p.window_source_ratio, dtype=np.float64),
                       np.ascontiguousarray(p.window_sink_ratio, dtype=np.float64))

    def set_filter(self, vc, v_zero, vf, v_cal=None):
        self.state[V_C] = vc
        self.state[V_ZERO] = v_zero
        self.state[V_F] = vf
        self.state[V_CAL] = vf if v_cal is None else v_cal

    def set(self, first, last, cal=None, pre=None, sel=None, band=None, code=None):
        c = self.controls
        p = self.p
        if cal is not None:
            c.cal[first:last] = cal
        if pre is not None:
            c.pre[first:last] = pre
        if sel is not None:
            c.sel[first:last] = sel
            c.v_tap[first:last] = model.tap_voltage(p, sel)
        if band is not None:
            model.ring_frequency(p, band, p.v_m)
            c.band[first:last] = band
        if code is not None:
            source, sink = model.pump_current(p, code)
            c.code[first:last] = code
            c.source[first:last] = source
            c.sink[first:last] = sink

    def run(self, last, step=advance):
        if last > self.cycles:
            raise ValueError("run past the allotted cycles")
        p = self.p
        c = self.controls
        f = self.filter
        trace = self.trace
        step(self.state, self.done, last, 1.0 / p.reference_hz, c.cal, c.pre, c.v_tap, c.band, c.source, c.sink,
             self.ring, self.knots, f.vectors, f.inverses, f.eigenvalues,
             f.input_current, f.input_precharge, *self.window, p.reset_pulse_s, p.dead_zone_s,
             p.divider_latency_s, p.tap_source_ohm * p.c3, self.ratios, p.pulse_charge_c / p.c2,
             trace.phase_error_s, trace.vtune_v, trace.frequency_hz, trace.ring_cycles, trace.vc_v,
             trace.divisions)
        if self.state[OVERFLOW]:
            raise RuntimeError("the ring ran more divisions than the modulator sequence holds")
        self.done = last
        return trace

    def ring_cycles_at(self, cycle):
        """Accumulated ring cycles at a reference edge that has been reached."""
        if cycle == self.done:
            return self.state[PHASE]
        if cycle > self.done:
            raise ValueError("cycle not reached yet")
        return self.trace.ring_cycles[cycle]


def division_ratios(n_int, frac, frac_en, seed, count, first_division=0):
    """Ratio of the division that starts at each divider edge, counted from the first edge after the modulator's
    reset. The retiming register takes p[k] at edge k + 1, so division 0 has the reset modulus and division k
    has 16 + p[k]."""
    ratios = mash.division_ratios(n_int, frac, seed, count + first_division, frac_en)
    return ratios[first_division:first_division + count]


# cal reaches the modulator through two flops on div_clk
CAL_SYNC_EDGES = 2

# a DIVIDER word written before en loads through the shadow handshake on the third divider edge of the ring, and
# the modulus register takes it on the fourth
RESET_DIVISIONS = 4


def held_ratio(n_int):
    return 16 + min(max(int(n_int) - 16, mash.P_MIN), mash.P_MAX)


def held_ratios(n_int, count):
    """Ratios from the first divider edge after en with the modulator held at its seed, as it is while cal is
    high: the reset modulus until the word written before en takes effect, then n_int."""
    ratios = np.full(count, float(held_ratio(n_int)))
    ratios[:RESET_DIVISIONS] = 16 + mash.P_RESET
    return ratios


def released_ratios(n_int, frac, frac_en, seed, count):
    """Ratios of the divisions that start at the divider edges after the reference edge at which cal falls, from
    the first. cal's synchroniser keeps the modulator held over two edges, the third loads the seed, and from
    then on the sequence is the one that the modulator gives after its reset."""
    after_reset = mash.division_ratios(n_int, frac, seed, max(count - CAL_SYNC_EDGES, 1), frac_en).astype(float)
    after_reset[0] = held_ratio(n_int)
    return np.concatenate([np.full(CAL_SYNC_EDGES, float(held_ratio(n_int))), after_reset])[:count]


# the modulator runs on through the four divider edges after cal rises: two for the synchroniser, one for its
# seed load and one for the modulus register
HOLD_DIVISIONS = CAL_SYNC_EDGES + 2


def run(p, n_int, frac, frac_en, seed, band, code, vtune0, phase0_s, cycles, first_division=0, plain=False):
    """Closed loop from a preset band, pump code and control voltage, with the first divider edge phase0_s after
    the first reference edge (positive: divider late). Returns a Trace of per-cycle arrays.

    first_division is the number of divider edges that the modulator has counted since its reset before that
    first edge, so that a run started from a transistor deck's release sees the same modulus sequence.
    """
    count = cycles * DIVISIONS_PER_CYCLE + 16
    ratios = division_ratios(n_int, frac, frac_en, seed, count, first_division)
    loop = Loop(p, n_int, frac, frac_en, seed, cycles, ratios=ratios)
    loop.set(0, cycles, cal=0, pre=0, sel=0, band=band, code=code)
    loop.set_filter(vtune0, vtune0, vtune0)
    f0 = model.ring_frequency(p, band, vtune0)
    crossing = phase0_s - p.divider_latency_s
    if crossing >= 0.0:
        loop.state[PHASE] = -f0 * crossing
    else:
        # the ring edge of the first division is already past at the first reference edge
        loop.state[PHASE] = -f0 * crossing
        loop.state[TARGET] = loop.ratios[0]
        loop.state[DIVISION] = 1
        if phase0_s >= 0.0:
            loop.state[PENDING] = phase0_s
        else:
            # the run starts at the first reference edge, so the charge of DN before it is placed on vc at once
            loop.state[DOWN] = 1.0
            loop.state[DOWN_RISE] = phase0_s
            loop.trace.phase_error_s[0] = phase0_s
            loop.trace.divisions[0] = 1
            source, _ = model.pump_current(p, code)
            early = max(0.0, -phase0_s - p.dead_zone_s)
            loop.state[V_C] += source * early / p.c2
    loop.run(cycles, step=advance.py_func if plain else advance)
    return loop.trace
