import argparse
import math
import resource
import sys
from dataclasses import dataclass, field

import numpy as np
from scipy import optimize

from stofrac.models import eventloop, fit, model

RESET_CYCLES = 64
SETTLE_CYCLES = 16
HANDBACK_CYCLES = 8
TRIM_READY_CYCLES = 5
COUNT_CYCLES = 256
GAIN_CYCLES = 512
CLOSE_SETTLE_CYCLES = 375
WINDOW_CYCLES = 64
LOCK_WINDOWS = 4
LOCK_TIMEOUT_WINDOWS = 8
MON_DIVIDE = 16

TRIM_RESET = 7
BAND_RESET = 0
OVERRIDE_RESET = 0x700
OVERRIDE_MASK = 0x1F1F
LEVEL_STEP = 1.11
THRESHOLDS = [round(4096 * LEVEL_STEP ** (j - 0.5)) for j in range(1, 16)]

BANDWIDTH_ROW_HZ = (2.8e6, 5.2e6)

BANDWIDTH_HZ = 4e6


def target_count(n_int, frac=0, frac_en=False):
    return MON_DIVIDE * n_int + (((frac + 2**15) >> 16) if frac_en else 0)


def test_count(ring_cycles_at, start, cycles):
    """One test-mode step of the monitor from reference cycle start, as the logic runs it: the gate opens
    SETTLE_CYCLES in and stays open for cycles, and the count reaches MONITOR HANDBACK_CYCLES into the next step.
    ring_cycles_at gives the accumulated ring cycles at a reference edge. Returns the count and the cycle at which
    MONITOR holds it."""
    opened = start + SETTLE_CYCLES
    closed = opened + cycles
    count = math.floor(ring_cycles_at(closed) / MON_DIVIDE) - math.floor(ring_cycles_at(opened) / MON_DIVIDE)
    return int(count), closed + HANDBACK_CYCLES


def trim_code(target, delta, trim_k=model.TRIM_K):
    return sum(1 for threshold in THRESHOLDS if target * trim_k >= delta * threshold)


def gain_delta(p, band, v_a=None, v_b=None):
    """Expected count difference of the two gain points, unrounded."""
    v_a = p.v_a if v_a is None else v_a
    v_b = p.v_b if v_b is None else v_b
    scale = GAIN_CYCLES / (MON_DIVIDE * p.reference_hz)
    return (model.ring_frequency(p, band, v_a) - model.ring_frequency(p, band, v_b)) * scale


def pump_for_bandwidth(p, n, kvco, bandwidth=BANDWIDTH_HZ):
    """Pump current that puts the unity-gain frequency at bandwidth, for a ring gain kvco."""
    def error(log_current):
        return math.log(model.loop_gain(p, n, math.exp(log_current), kvco).unity_gain_hz() / bandwidth)

    return math.exp(optimize.brentq(error, math.log(1e-7), math.log(1e-2), xtol=1e-12))


def bandwidth_span(parameter_sets, trim_k, cases=None):
    """Lowest and highest trimmed bandwidth over the row's cases and the I_cal bound, at every parameter set; cases
    holds each set's cases when they are known already."""
    cases = cases or [row_cases(p) for p in parameter_sets]
    spans = [[loop["bandwidth_hz"] for loop in loop_figures(p, own, trim_k=trim_k)["loops"]]
             for p, own in zip(parameter_sets, cases, strict=True)]
    return min(min(span) for span in spans), max(max(span) for span in spans)


def trim_edges(span, row=BANDWIDTH_ROW_HZ, k_range=(1024, 8192)):
    """Smallest constant whose lowest trimmed bandwidth reaches the row, and largest whose highest stays inside it.

    span(k) gives the lowest and highest bandwidth for constant k. More constant means more pump current at every
    case, so both rise with k and each edge is found by bisection. The first edge lies above the second when no
    constant serves.
    """
    low, high = row
    cache = {}

    def figures(k):
        if k not in cache:
            cache[k] = span(k)
        return cache[k]

    def first(true_at, lo, hi):
        """First k in lo..hi at which true_at holds, given that it holds from some k on; hi + 1 when nowhere."""
        while lo < hi:
            middle = (lo + hi) // 2
            if true_at(middle):
                hi = middle
            else:
                lo = middle + 1
        return lo if true_at(lo) else lo + 1

    k_min, k_max = k_range
    lowest = first(lambda k: figures(k)[0] >= low, k_min, k_max)
    highest = first(lambda k: figures(k)[1] > high, k_min, k_max) - 1
    return lowest, highest


def trim_window(span, row=BANDWIDTH_ROW_HZ, k_range=(1024, 8192)):
    """Smallest and largest constant whose trimmed bandwidths lie inside the row; fails when no constant serves."""
    low, high = row
    k_min, k_max = k_range
    lowest, highest = trim_edges(span, row, k_range)
    if lowest > highest or lowest > k_max or highest < k_min:
        raise ValueError(f"no constant in {k_min} to {k_max} keeps every trimmed bandwidth inside "
                         f"{low / 1e6:g} to {high / 1e6:g} MHz")
    return lowest, highest


def trim_constant(window):
    """The geometric middle of a window of constants, so that either edge is the same ratio away."""
    return round(math.sqrt(window[0] * window[1]))


@dataclass
class ColdStart:
    band: int
    trim: int
    cal_fail: bool
    lock_cycle: int | None
    lol: bool
    close_cycle: int
    counts: list = field(default_factory=list)
    steps: list = field(default_factory=list)
    windows: list = field(default_factory=list)
    trace: eventloop.Trace | None = None
    timeline: dict = field(default_factory=dict)
    lock_fail_cycle: int | None = None
    restarts: list = field(default_factory=list)

    @property
    def lock_time_s(self):
        return math.inf if self.lock_cycle is None else self.lock_cycle / model.REFERENCE_HZ

    @property
    def recalibrations(self):
        return sum(1 for _, cause in self.restarts if cause == "lock timeout")


def override_fields(word):
    """band_ovr, band, trim_ovr and trim of an OVERRIDE word."""
    return bool(word >> 4 & 1), word & 0xF, bool(word >> 12 & 1), word >> 8 & 0xF


class Restart(Exception):
    """The logic returns to RESET, whose first cycle is cycle."""

    def __init__(self, cycle, cause):
        super().__init__(f"restart at cycle {cycle} ({cause})")
        self.cycle = cycle
        self.cause = cause


class Stop(Exception):
    """The run reached the last cycle asked for."""


class Sequencer:
    """The calibration sequence on the event model, cycle for cycle as the logic steps it.

    Every count step starts with HANDBACK_CYCLES in which the previous count is handed back under the old codes,
    then the new codes settle for the rest of SETTLE_CYCLES before the gate opens.

    events holds OVERRIDE writes as (cycle, word), the cycle being the first in which the register holds the word.
    The outputs follow a cycle later, and a change during calibration restarts it from that later cycle. With
    pull_hz set, every band runs at pull_hz whatever vtune from each of the first pull_closes closes of the loop
    (every close when pull_closes is None) until calibration starts again.
    """

    def __init__(self, p, n_int, frac, frac_en, seed, cycles, trim_k=model.TRIM_K, auto_recal=False,
                 override=OVERRIDE_RESET, events=(), pull_hz=None, pull_closes=None, until=None):
        self.p = p
        self.word = (n_int, frac, frac_en, seed)
        ratios = eventloop.held_ratios(n_int, cycles * eventloop.DIVISIONS_PER_CYCLE + 16)
        self.loop = eventloop.Loop(p, n_int, frac, frac_en, seed, cycles, ratios=ratios)
        self.target = target_count(n_int, frac, frac_en)
        self.trim_k = trim_k
        self.auto_recal = auto_recal
        self.override = override & OVERRIDE_MASK
        self.events = sorted((cycle, word & OVERRIDE_MASK) for cycle, word in events)
        self.ring = self.loop.ring
        self.pulled = None
        if pull_hz is not None:
            self.pulled = np.zeros_like(self.ring)
            self.pulled[:, :, 0] = pull_hz
        self.pull_closes = pull_closes
        self.until = until
        self.cycle = 0
        self.band = BAND_RESET
        self.sel = 0
        self.trim = TRIM_RESET
        self.cal_fail = False
        self.counts = []
        self.steps = []
        self.restarts = []
        self.closes = 0
        self.close_cycle = None
        self.overridden = False
        self.recal_used = False
        self.gate_end = None
        self.fail_handbacks = []
        self.flags = []
        self.lock_fail_cycle = None
        self.lock = np.zeros(cycles, np.int8)
        self.lock_cycle = None
        self.lol = False
        self.windows = []

    def active(self):
        band_ovr, _, trim_ovr, _ = override_fields(self.override)
        return band_ovr or trim_ovr

    def run_to(self, last, cal, pre):
        band_ovr, band, trim_ovr, trim = override_fields(self.override)
        self.loop.set(self.cycle, last, cal=cal, pre=pre, sel=self.sel, band=band if band_ovr else self.band,
                      code=trim if trim_ovr else self.trim)
        self.loop.run(last)
        self.cycle = last

    def hold(self, cycles, cal=1, pre=1):
        last = self.cycle + cycles
        while True:
            event = self.events[0] if self.events and self.events[0][0] < last else None
            end = last if event is None else event[0] + 1
            if event is not None and end <= self.cycle:
                raise ValueError(f"OVERRIDE write at cycle {event[0]} lies in the past")
            if self.until is not None and end > self.until:
                self.run_to(self.until, cal, pre)
                raise Stop
            self.run_to(end, cal, pre)
            if event is None:
                return
            self.events.pop(0)
            changed = event[1] != self.override
            self.override = event[1]
            self.overridden = self.overridden or self.active()
            if changed and cal:
                raise Restart(self.cycle, "override")

    def count(self, name, cycles, band, sel):
        self.hold(HANDBACK_CYCLES)
        self.steps.append((self.cycle, name))
        self.band = band
        self.sel = sel
        self.hold(SETTLE_CYCLES - HANDBACK_CYCLES)
        opened = self.cycle
        first = self.loop.ring_cycles_at(self.cycle)
        try:
            self.hold(cycles)
        except Restart:
            # the gate closes at the restart and the monitor still hands its count back
            if self.cycle > opened:
                value = int(math.floor(self.loop.ring_cycles_at(self.cycle) / MON_DIVIDE)
                            - math.floor(first / MON_DIVIDE))
                self.counts.append((f"{name}, cut short", band, sel, value))
            raise
        last = self.loop.ring_cycles_at(self.cycle)
        value = int(math.floor(last / MON_DIVIDE) - math.floor(first / MON_DIVIDE))
        self.counts.append((name, band, sel, value))
        self.gate_end = self.cycle
        if value == 0:
            self.fail()
        return value

    def fail(self):
        """cal_fail from the hand-back of the last count, on the eighth cycle after its gate."""
        if not self.cal_fail:
            self.fail_handbacks.append(self.gate_end + HANDBACK_CYCLES - 1)
        self.cal_fail = True

    def hold_modulator(self):
        """cal rises at this cycle: the divisions from the fifth divider edge on take n_int."""
        first = int(self.loop.state[eventloop.DIVISION]) + eventloop.HOLD_DIVISIONS
        self.loop.ratios[first:] = eventloop.held_ratio(self.word[0])

    def release_modulator(self):
        """cal falls at this cycle: the modulator starts from its seed at the divider edges that follow."""
        first = int(self.loop.state[eventloop.DIVISION])
        ratios = self.loop.ratios
        ratios[first:] = eventloop.released_ratios(*self.word, ratios.shape[0] - first)

    def calibrate(self):
        self.steps.append((self.cycle, "reset"))
        if self.cycle > 0:
            self.hold_modulator()
        self.loop.ring = self.ring
        self.band = BAND_RESET
        self.sel = 0
        self.trim = TRIM_RESET
        self.cal_fail = False
        self.hold(RESET_CYCLES)

        # band search
        kept = 0
        count_lo = None
        count_hi = None
        for bit in (8, 4, 2, 1):
            value = self.count(f"band {bit}", COUNT_CYCLES, kept | bit, sel=0)
            if value > self.target:
                kept |= bit
                count_lo = value
            else:
                count_hi = value
        band = kept

        # fifth step and end band
        if kept == 0:
            count_lo = self.count("fifth step", COUNT_CYCLES, 0, sel=0)
        if kept == 0 and count_lo < self.target:
            if self.count("end band", COUNT_CYCLES, 0, sel=3) < self.target:
                self.fail()
        elif kept == 15:
            if self.count("end band", COUNT_CYCLES, 15, sel=4) > self.target:
                self.fail()

        # nearer of the last two bands
        elif count_lo is not None and count_hi is not None:
            if (self.target - count_hi) < (count_lo - self.target):
                band = kept + 1

        # gain and trim
        count_a = self.count("gain A", GAIN_CYCLES, band, sel=1)
        count_b = self.count("gain B", GAIN_CYCLES, band, sel=2)
        self.delta = count_a - count_b
        if self.delta <= 0:
            self.fail()

        # close, with the trim ready a few cycles after the hand-back
        self.hold(HANDBACK_CYCLES)
        self.steps.append((self.cycle, "close"))
        self.sel = 0
        self.hold(TRIM_READY_CYCLES)
        self.trim = TRIM_RESET if self.cal_fail else trim_code(self.target, self.delta, self.trim_k)
        self.hold(SETTLE_CYCLES - HANDBACK_CYCLES - TRIM_READY_CYCLES)
        self.close_cycle = self.cycle
        self.closes += 1
        if self.pulled is not None and (self.pull_closes is None or self.closes <= self.pull_closes):
            self.loop.ring = self.pulled
        self.release_modulator()
        self.hold(CLOSE_SETTLE_CYCLES, cal=0, pre=0)

    def detect(self, max_windows, hold_windows=0):
        """Lock detector windows after the settle; returns the cycle at which LOCK rises, and loss of lock.

        The divider count is sampled on the falling edge of ref_clk and passes a second flop, so each window
        holds the divider edges between falling edges a cycle and a half before its first and last rising edges.
        The detector runs as in the logic whatever cal_fail, which only holds LOCK low. Without an end cycle
        (until) the run stops at LOCK after hold_windows more windows, at loss of lock that restarts nothing, or
        after max_windows.
        """
        self.steps.append((self.cycle, "lock detect"))
        clean = 0
        locked = False
        total = 0
        held = 0
        self.lock_cycle = None
        self.windows = []
        for window in range(1, (max_windows if self.until is None else 1 << 30) + 1):
            first = self.cycle - 1
            self.hold(WINDOW_CYCLES, cal=0, pre=0)
            d = int(self.loop.trace.divisions[first:self.cycle - 1].sum()) - WINDOW_CYCLES
            self.windows.append(d)
            if not locked:
                clean = clean + 1 if d == 0 else 0
                if clean == LOCK_WINDOWS:
                    locked = True
                    clean = 0
                    total = 0
                    if not self.cal_fail:
                        self.lock[self.cycle:] = 1
                        self.steps.append((self.cycle, "lock"))
                        if self.lock_cycle is None:
                            self.lock_cycle = self.cycle
                            if hold_windows == 0 and self.until is None:
                                break
            else:
                total += d
                held += 1
                if abs(total) >= 2 or abs(d) >= 2:
                    locked = False
                    total = 0
                    self.lol = True
                    self.lock[self.cycle:] = 0
                    self.flags.append(self.cycle + 1)
                    self.steps.append((self.cycle, "loss of lock"))
                    if self.auto_recal:
                        self.hold(1, cal=0, pre=0)
                        raise Restart(self.cycle, "loss of lock")
                    if self.until is None:
                        break
                if self.lock_cycle is not None and held >= hold_windows and self.until is None:
                    break

            # lock timeout
            if window == LOCK_TIMEOUT_WINDOWS and self.lock_cycle is None:
                if self.lock_fail_cycle is None:
                    self.lock_fail_cycle = self.cycle + 1
                self.flags.append(self.cycle + 1)
                self.steps.append((self.cycle, "lock failure"))
                if (self.auto_recal and not self.cal_fail and not self.overridden and not self.active()
                        and not self.recal_used):
                    self.hold(1, cal=0, pre=0)
                    raise Restart(self.cycle, "lock timeout")
        return self.lock_cycle, self.lol, self.windows

    def start(self, max_windows, hold_windows=0):
        """From the cycle in which en rises: calibration, lock detection and every restart that the logic makes
        on its own, until the run ends."""
        self.overridden = self.active()
        self.recal_used = False
        while True:
            try:
                self.calibrate()
                self.detect(max_windows, hold_windows)
                return
            except Restart as restart:
                self.restarts.append((restart.cycle, restart.cause))
                self.fail_handbacks = [cycle for cycle in self.fail_handbacks if cycle < restart.cycle - 1]
                self.lock[restart.cycle:] = 0
                self.overridden = self.active()
                if restart.cause == "lock timeout":
                    self.recal_used = True
            except Stop:
                return

    def irq(self, used):
        """irq without any write to STATUS: the sticky bits follow their event by a cycle and irq by another."""
        flags = self.flags + [cycle + 1 for cycle in self.fail_handbacks]
        irq = np.zeros(used, np.int8)
        if flags:
            irq[min(flags) + 1:] = 1
        return irq


def cold_start(p, n_int, frac=0, frac_en=False, seed=1, c1_v=0.0, max_windows=32, hold_windows=0,
               trim_k=model.TRIM_K, auto_recal=False, override=OVERRIDE_RESET, events=(), pull_hz=None, pull_closes=None,
               until=None):
    """Cold start with the filter at c1_v (0 V from power-up) through calibration to LOCK.

    With until set, the run goes on to that cycle through every restart, as the logic does.
    """
    cycles = (RESET_CYCLES + 6 * (SETTLE_CYCLES + COUNT_CYCLES) + 2 * (SETTLE_CYCLES + GAIN_CYCLES)
              + SETTLE_CYCLES + CLOSE_SETTLE_CYCLES + (max_windows + 1) * WINDOW_CYCLES)
    if until is not None:
        cycles = until
    elif auto_recal or events:
        cycles *= 2 + len(events)
    sequencer = Sequencer(p, n_int, frac, frac_en, seed, cycles, trim_k, auto_recal=auto_recal, override=override,
                          events=events, pull_hz=pull_hz, pull_closes=pull_closes, until=until)
    sequencer.loop.set_filter(c1_v, c1_v, c1_v, v_cal=c1_v)
    sequencer.loop.state[eventloop.PHASE] = -1e-9
    sequencer.start(max_windows, hold_windows)
    used = sequencer.cycle
    trace = sequencer.loop.trace
    trace = eventloop.Trace(*(np.array(getattr(trace, name)[:used]) for name in trace.__dataclass_fields__))
    controls = sequencer.loop.controls
    timeline = {name: np.array(getattr(controls, name)[:used]) for name in ("cal", "pre", "sel", "band", "code")}
    timeline["lock"] = np.array(sequencer.lock[:used])
    timeline["irq"] = sequencer.irq(used)
    return ColdStart(band=sequencer.band, trim=sequencer.trim, cal_fail=sequencer.cal_fail,
                     lock_cycle=sequencer.lock_cycle, lol=sequencer.lol, close_cycle=sequencer.close_cycle,
                     counts=sequencer.counts, steps=sequencer.steps, windows=sequencer.windows, trace=trace,
                     timeline=timeline, lock_fail_cycle=sequencer.lock_fail_cycle, restarts=sequencer.restarts)


# rows of the blocks bench

ROW_CASES = ((19, 0, False), (21, 0x80000, True), (24, 0, False))
ICAL_BOUND = 0.05
N_RANGE = (19, 24)


def case_of(n):
    """(n_int, frac, frac_en) of N, integer mode where N is whole."""
    n_int = int(math.floor(n))
    frac = round((n - n_int) * 2**20)
    return n_int, frac, frac != 0


QUARTER_CASES = tuple(case_of(N_RANGE[0] + 0.25 * k) for k in range(4 * (N_RANGE[1] - N_RANGE[0]) + 1))


def case_n(case):
    n_int, frac, frac_en = case
    return n_int + (frac / 2**20 if frac_en else 0.0)


def target_case(target):
    """A case whose target count is target: the whole N, or N_int with the fraction at a sixteenth."""
    n_int, step = divmod(target, MON_DIVIDE)
    return n_int, step << 16, step != 0


def boundary_cases(target):
    """The two cases either side of the N at which the target count turns from target to target + 1.

    The count takes the fraction's top bits rounded, so it turns where frac + 2^15 reaches the next multiple of 2^16.
    """
    n_int, step = divmod(target, MON_DIVIDE)
    frac = (step << 16) + (1 << 15)
    return (n_int, frac - 1, True), (n_int, frac, True)


def searched_band(p, target, trim_k=model.TRIM_K):
    """The band that the logic's search picks for a target count, on the event model."""
    cycles = RESET_CYCLES + 6 * (SETTLE_CYCLES + COUNT_CYCLES) + 2 * (SETTLE_CYCLES + GAIN_CYCLES) + 2 * 400
    sequencer = Sequencer(p, *target_case(target), 1, cycles, trim_k)
    sequencer.loop.set_filter(0.0, 0.0, 0.0)
    sequencer.calibrate()
    return sequencer.band


def band_changes(p, trim_k=model.TRIM_K):
    """The target counts after which the search turns to another band, over N_RANGE.

    The search's band never rises with the target, so only the counts between two quarters that pick different
    bands are searched.
    """
    targets = sorted({target_count(*case) for case in QUARTER_CASES})
    bands = {target: searched_band(p, target, trim_k) for target in targets}
    changes = []
    for first, last in zip(targets, targets[1:]):
        if bands[first] == bands[last]:
            continue
        for target in range(first + 1, last):
            bands[target] = searched_band(p, target, trim_k)
        changes += [target for target in range(first, last) if bands[target] != bands[target + 1]]
    return changes


def row_cases(p, trim_k=model.TRIM_K):
    """The cases of the loop rows: N over N_RANGE in quarters, and the two cases either side of every band change,
    in order of N."""
    cases = set(QUARTER_CASES)
    for target in band_changes(p, trim_k):
        cases.update(boundary_cases(target))
    return tuple(sorted(cases, key=case_n))


def with_ical_error(p, error):
    """Gain taps moved as if I_cal sat error (a fraction) off its design ratio to the pump.

    The measured taps already carry the measured ratio error, which is taken out first.
    """
    scale = (1 + error) / (1 + p.ical_ratio_error)
    return p.replace(v_a=p.v_m - (p.v_m - p.v_a) * scale, v_b=p.v_m + (p.v_b - p.v_m) * scale,
                     delta_v=p.delta_v * scale, ical_a=p.ical_a * scale, ical_ratio_error=error)


def trimmed_loop(p, n_int, frac=0, frac_en=False, seed=1, trim_k=model.TRIM_K):
    """Band search and trim on the event model, then the linear loop at the band's lock point."""
    cycles = RESET_CYCLES + 6 * (SETTLE_CYCLES + COUNT_CYCLES) + 2 * (SETTLE_CYCLES + GAIN_CYCLES) + 2 * 400
    sequencer = Sequencer(p, n_int, frac, frac_en, seed, cycles, trim_k)
    sequencer.loop.set_filter(0.0, 0.0, 0.0)
    sequencer.calibrate()
    n = n_int + (frac / 2**20 if frac_en else 0.0)
    vtune = model.lock_vtune(p, sequencer.band, n, window=(0.0, p.vdd))
    source, sink = model.pump_current(p, sequencer.trim)
    source_ratio, sink_ratio = model.window_ratios(p, vtune)
    icp = 0.5 * (source * source_ratio + sink * sink_ratio)
    loop = model.open_loop(p, n, sequencer.trim, vtune, band=sequencer.band, icp=icp)
    loop.update(n=n, vtune=vtune, trim=sequencer.trim, cal_fail=sequencer.cal_fail,
                inside=model.WINDOW_V[0] <= vtune <= model.WINDOW_V[1])
    return loop


def worst_loops(loops):
    """The loop with the least phase margin and the one whose bandwidth lies farthest from 4 MHz."""
    margin = min(loops, key=lambda loop: loop["phase_margin_deg"])
    bandwidth = max(loops, key=lambda loop: abs(loop["bandwidth_hz"] - BANDWIDTH_HZ))
    return margin, bandwidth


def loop_figures(p, cases=None, ical_errors=(-ICAL_BOUND, ICAL_BOUND), trim_k=model.TRIM_K):
    """Worst phase margin and the bandwidth farthest from 4 MHz over the cases (those of row_cases by default) and
    the I_cal bound, with the least and the most bandwidth."""
    if cases is None:
        cases = row_cases(p, trim_k)
    loops = [trimmed_loop(with_ical_error(p, error), *case, trim_k=trim_k) | {"ical_error": error, "case": case}
             for case in cases for error in ical_errors]
    margin, bandwidth = worst_loops(loops)
    least = min(loops, key=lambda loop: loop["bandwidth_hz"])
    most = max(loops, key=lambda loop: loop["bandwidth_hz"])
    return {"phase_margin_deg": margin["phase_margin_deg"], "bandwidth_mhz": bandwidth["bandwidth_hz"] / 1e6,
            "closed_loop_3db_mhz": bandwidth["closed_loop_3db_hz"] / 1e6, "peaking_db": bandwidth["peaking_db"],
            "phase_margin_case": margin, "bandwidth_case": bandwidth, "least_case": least, "most_case": most,
            "loops": loops}


def row_loops(loops, cases=ROW_CASES):
    """The loops of the given cases, such as the three of the reference spur."""
    chosen = [loop for loop in loops if loop.get("case") in cases]
    missing = set(cases) - {loop.get("case") for loop in chosen}
    if missing:
        raise ValueError(f"no loop of the cases {sorted(missing)}")
    return chosen


def lock_points(loops):
    """The distinct (band, vtune) at which the loops lock, vtune rounded to the microvolt, in order of first use."""
    points = []
    for loop in loops:
        point = (int(loop["band"]), round(float(loop["vtune"]), 6))
        if not math.isfinite(point[1]):
            raise ValueError(f"a loop in band {point[0]} has no lock point")
        if point not in points:
            points.append(point)
    return points


def loop_line(loop):
    return (f"# N = {loop['n']:.8g}, I_cal error {loop['ical_error']:+.2f}: band {loop['band']}, trim {loop['trim']}, "
            f"vtune {loop['vtune']:.4f} V, Kvco {loop['kvco_hz_per_v'] / 1e9:.3f} GHz/V ({loop['kvco_source']}), "
            f"margin {loop['phase_margin_deg']:.2f} deg, bandwidth {loop['bandwidth_hz'] / 1e6:.3f} MHz, "
            f"closed-loop -3 dB {loop['closed_loop_3db_hz'] / 1e6:.3f} MHz, peaking {loop['peaking_db']:.2f} dB, "
            f"cal_fail {int(loop['cal_fail'])}")


def lock_time_us(p, cases=ROW_CASES, c1_v=0.0):
    """Cold start to LOCK, worst of the cases; infinite when LOCK never rises."""
    starts = [cold_start(p, *case, c1_v=c1_v) for case in cases]
    worst = max(starts, key=lambda start: start.lock_time_s)
    return worst.lock_time_s * 1e6, starts


ACQUISITION_N = [19 + 0.25 * k for k in range(21)]


def acquisition(p, n_values=ACQUISITION_N, ical_errors=(-ICAL_BOUND, 0.0, ICAL_BOUND)):
    """Lock windows from the start of lock detection to LOCK in cold starts over N and the I_cal bound.

    Each entry is (N, I_cal error, windows), windows being None where LOCK never rose within the timeout.
    """
    rows = []
    for n in n_values:
        n_int = int(math.floor(n))
        frac = round((n - n_int) * 2**20)
        for error in ical_errors:
            start = cold_start(with_ical_error(p, error), n_int, frac, frac != 0, max_windows=LOCK_TIMEOUT_WINDOWS)
            detect = max(cycle for cycle, name in start.steps if name == "lock detect")
            windows = None if start.lock_cycle is None else (start.lock_cycle - detect) // WINDOW_CYCLES
            rows.append((n, error, windows))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stofrac.models.sequence")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--nominal", choices=sorted(model.CORNERS),
                      help="print the model's rows for the corner's nominal parameters")
    mode.add_argument("--trim-window", nargs="+", metavar="FITTED",
                      help="print the window of trim constants for these fitted parameter files (stofrac.models.fit)")
    mode.add_argument("--acquisition", nargs="+", metavar="FITTED",
                      help="print the lock windows of cold starts over N and the I_cal bound for these fitted "
                           "parameter files")
    args = parser.parse_args(argv)
    if args.acquisition:
        slowest = 0
        missed = 0
        for path in args.acquisition:
            rows = acquisition(fit.read(path))
            for n, error, windows in rows:
                if windows is None:
                    missed += 1
                    print(f"# {path}: N = {n:g}, I_cal error {error:+.2f}: no LOCK within "
                          f"{LOCK_TIMEOUT_WINDOWS} windows")
            found = [windows for _, _, windows in rows if windows is not None]
            print(f"# {path}: {len(rows)} cold starts, LOCK after {min(found, default=0)} to "
                  f"{max(found, default=0)} windows")
            slowest = max([slowest] + found)
        print(f"slowest_lock_windows = {slowest}")
        print(f"lock_timeout_windows = {LOCK_TIMEOUT_WINDOWS}")
        print(f"missed_locks = {missed}")
        return 1 if missed else 0
    if args.trim_window:
        sets = [fit.read(path) for path in args.trim_window]
        print(f"# fitted parameters: {', '.join(args.trim_window)}")
        cases = [row_cases(p) for p in sets]
        for path, p, own in zip(args.trim_window, sets, cases):
            for loop in loop_figures(p, own)["loops"]:
                print(f"# {path}: N = {loop['n']:.8g}, I_cal error {loop['ical_error']:+.2f}, band {loop['band']} at "
                      f"{loop['vtune']:.4f} V, Kvco {loop['kvco_hz_per_v'] / 1e9:.3f} GHz/V ({loop['kvco_source']}), "
                      f"trim {loop['trim']}, bandwidth {loop['bandwidth_hz'] / 1e6:.3f} MHz, margin "
                      f"{loop['phase_margin_deg']:.2f} deg at the built constant")
        k_range = (1024, 8192)
        lowest, highest = trim_edges(lambda k: bandwidth_span(sets, k, cases), k_range=k_range)
        for name, edge in (("trim_k_low", lowest), ("trim_k_high", highest)):
            if k_range[0] <= edge <= k_range[1]:
                print(f"{name} = {edge}")
            else:
                print(f"# {name} lies outside the constants searched, {k_range[0]} to {k_range[1]}")
        print(f"trim_k_built = {model.TRIM_K}")
        if lowest > highest:
            print(f"no trim constant in {k_range[0]} to {k_range[1]} keeps every case inside "
                  f"{BANDWIDTH_ROW_HZ[0] / 1e6:g} to {BANDWIDTH_ROW_HZ[1] / 1e6:g} MHz", file=sys.stderr)
            return 1
        print(f"trim_k_middle = {trim_constant((lowest, highest))}")
        return 0
    p = model.nominal(args.nominal)
    figures = loop_figures(p)
    for loop in figures["loops"]:
        print(loop_line(loop))
    lock, starts = lock_time_us(p)
    for case, start in zip(ROW_CASES, starts):
        print(f"# cold start at n_int {case[0]}, frac {case[1]:#x}: band {start.band}, trim {start.trim}, "
              f"cal_fail {int(start.cal_fail)}, LOCK at cycle {start.lock_cycle}")
    print(f"phase_margin_deg = {figures['phase_margin_deg']:.6g}")
    print(f"bandwidth_mhz = {figures['bandwidth_mhz']:.6g}")
    print(f"lock_time_us = {lock:.6g}")
    usage = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
