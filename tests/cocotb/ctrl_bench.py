import json
import math
import os
import random
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, FallingEdge, First, ReadOnly, RisingEdge, Timer

from bus import (AUTO_RECAL, BAND_OVR, CAL_DONE, CAL_FAIL, CTRL, DIVIDER, ENABLE, FRAC_EN, LOCK, LOCK_FAIL, LOL,
                 MONITOR, N_ERROR, OVERRIDE, OVERRIDE_RESET, SEED, SHORT_GATE, STATUS, STICKY, TEST_MODE, VALID, Apb,
                 divider_word, monitor_gate, status_band, status_state, status_trim)
from driver import Driver
from plant import REF_PERIOD_PS
from stofrac.models import eventloop, fit, model, sequence

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
CHECKS = Path(os.environ["LOGICBENCH_CHECKS"])

REFERENCE_HZ = 250e6
SEED_WORD = 0x00001
WINDOW = 64

# cold start: corner, N, I_unit*R against nominal
CORNERS = ("tt", "ss", "ff")
N_VALUES = (19.0, 21.5, 24.0)
IR_SCALES = (1.0, 1.2, 0.8)

# cycles allowed from enable to LOCK: the sequence with fifth step and end band, and four spare windows
LOCK_LIMIT = 2855 + 2 * 272 + 4 * WINDOW

# monitor sweep over the output range
MONITOR_POINTS = [4.75e9 + 50e6 * k for k in range(26)] + [4.7713e9, 5.1234e9, 5.5555e9, 5.9871e9]
MONITOR_GATE = 4096
SHORT_GATE_CYCLES = 256
SHORT_POINTS = [4.75e9, 5.0123e9, 5.375e9, 5.6789e9, 6.0e9, 8.27e9]

LOCK_HOLD_WINDOWS = 10_000
CLOSED_HOLD_WINDOWS = 200

# columns of the driver's trace
COLUMNS = {"cal": 0, "sel": 1, "band": 2, "trim": 3, "lock": 4, "pre": 5, "en": 6, "irq": 9, "state": 10,
           "cycle": 11, "timer": 12}
TIMELINE_SIGNALS = ("band", "trim", "cal", "pre", "sel", "lock", "irq")

# sequencer states
RESET, BAND, FIFTH, EDGE, GAIN_A, GAIN_B, CLOSE, SETTLE, DETECT = range(1, 10)
STATE_NAMES = {RESET: "RESET", BAND: "BAND", FIFTH: "FIFTH", EDGE: "EDGE", GAIN_A: "GAIN_A", GAIN_B: "GAIN_B",
               CLOSE: "CLOSE", SETTLE: "SETTLE", DETECT: "DETECT"}

# first cycle of lock detection in a cold start without the fifth step and end band
DETECT_CYCLE = 2599
TIMEOUT_CYCLES = sequence.LOCK_TIMEOUT_WINDOWS * WINDOW

# windows watched for irq after a write of 1 to the sticky bits
QUIET_WINDOWS = 40


class Record:
    """Checks of one case, written as JSON lines for stofrac.benches.logicbench."""

    def __init__(self, case, log):
        self.case = case
        self.log = log

    def check(self, name, passed, detail=""):
        passed = bool(passed)
        with open(CHECKS, "a") as out:
            out.write(json.dumps({"case": self.case, "check": name, "passed": passed, "detail": detail}) + "\n")
        (self.log.info if passed else self.log.error)("%s: %s %s %s", self.case, name,
                                                      "passed" if passed else "FAILED", detail)
        return passed

    def figure(self, name, value):
        with open(CHECKS, "a") as out:
            out.write(json.dumps({"case": self.case, "figure": name, "value": value}) + "\n")


def parameters(corner, ir_scale=1.0, ring_scale=1.0):
    """The corner's fitted parameters, with I_unit*R and the ring scaled."""
    p = fit.read(CASES / f"fitted_{corner}.json")
    delta_v = p.delta_v * ir_scale
    return p.replace(
        delta_v=delta_v, v_a=p.v_m - delta_v / 2, v_b=p.v_m + delta_v / 2,
        pump_source_a=p.pump_source_a * ir_scale, pump_sink_a=p.pump_sink_a * ir_scale, ical_a=p.ical_a * ir_scale,
        ring_frequency_hz=p.ring_frequency_hz * ring_scale)


def split(n):
    n_int = int(math.floor(n))
    frac = round((n - n_int) * 2**20)
    return n_int, frac, frac != 0


def case_name(*parts):
    return "_".join(str(part) for part in parts).replace(".", "p").replace("-", "m")


async def bring_up(dut, p, start_hz):
    """Reset with the clocks running, then hand the ring to the model."""
    dut.rst_n.value = 0
    dut.div_clk.value = 0
    dut.mon_clk.value = 0
    apb = Apb(dut)
    driver = Driver(dut, p, start_hz)
    driver.start()
    await Timer(8 * REF_PERIOD_PS, unit="ps")
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    await ClockCycles(dut.ref_clk, 4)
    if p is not None:
        driver.follow()
    return driver, apb


async def wait_cycles(dut, cycles, event=None):
    """Wait for cycles reference periods, or less if event comes first; True if it came."""
    timer = Timer(cycles * REF_PERIOD_PS, unit="ps")
    if event is None:
        await timer
        return False
    return (await First(event, timer)) is not timer


# comparison with the model's sequence

def columns(trace):
    return {name: [row[index] for row in trace] for name, index in COLUMNS.items()}


def restarts(rtl):
    """Cycles at which the sequencer starts RESET again after the first, seen by its timer at zero because a
    restart in RESET leaves the state as it is."""
    state, timer = rtl["state"], rtl["timer"]
    return [k for k in range(1, len(state)) if state[k] == RESET and timer[k] == 0]


def first_difference(rtl, reference):
    for k, (a, b) in enumerate(zip(rtl, reference)):
        if a != b:
            return k
    return None


def best_lag(rtl, reference, span=24):
    """Shift of the RTL's timeline against the model's that leaves no difference, if one does."""
    length = len(rtl) - span
    for lag in sorted(range(-span, span + 1), key=abs):
        if all(rtl[k + lag] == reference[k] for k in range(span, length)):
            return lag
    return None


def compare_timelines(record, rtl, reference):
    length = min(len(rtl["cal"]), len(reference["cal"]))
    for signal in TIMELINE_SIGNALS:
        ours = list(rtl[signal][:length])
        theirs = [int(value) for value in reference["code" if signal == "trim" else signal][:length]]
        k = first_difference(ours, theirs)
        detail = f"{length} cycles"
        if k is not None:
            lag = best_lag(ours, theirs)
            detail = f"cycle {k}: rtl {ours[k]}, model {theirs[k]}"
            if lag:
                detail += f", rtl {'trails' if lag > 0 else 'leads'} the model by {abs(lag)} cycles"
        record.check(f"{signal} cycle for cycle", k is None, detail)


async def watch_counts(dut, counts):
    """Every count that the monitor hands back to the sequencer."""
    while True:
        await RisingEdge(dut.count_fresh)
        await ReadOnly()
        counts.append(int(dut.count.value))


async def cold_start(dut, record, p, n, expect_fail=False, compare=True):
    """Cold start from enable to LOCK, against the model's sequence when
    compare is set; returns the driver, bus and status."""
    n_int, frac, frac_en = split(n)
    driver, apb = await bring_up(dut, p, model.ring_frequency(p, 0, p.v_m))
    await apb.write(SEED, SEED_WORD)
    await apb.write(DIVIDER, divider_word(n_int, frac))
    driver.record = True
    driver.trace = []
    counts = []
    watcher = cocotb.start_soon(watch_counts(dut, counts))
    await apb.write(CTRL, ENABLE | (FRAC_EN if frac_en else 0))
    locked = await wait_cycles(dut, LOCK_LIMIT, RisingEdge(dut.lock))
    await wait_cycles(dut, 2 * WINDOW)
    status = await apb.read(STATUS)
    driver.record = False
    watcher.cancel()

    if not compare:
        record.check("LOCK from cold start", locked and status & LOCK, f"status {status:#07x}")
        return driver, apb, status

    trace = driver.trace
    first = next((k for k, row in enumerate(trace) if row[6]), None)
    if not record.check("enable reaches the sequencer", first is not None):
        return driver, apb, status
    rtl = columns(trace[first:])

    result = sequence.cold_start(p, n_int, frac, frac_en, seed=SEED_WORD, max_windows=LOCK_LIMIT // WINDOW,
                                 hold_windows=2)
    model_counts = [value for _, _, _, value in result.counts]
    record.check("counts", counts == model_counts, f"rtl {counts}, model {model_counts}")

    record.check("band", status_band(status) == result.band, f"rtl {status_band(status)}, model {result.band}")
    record.check("trim", status_trim(status) == result.trim, f"rtl {status_trim(status)}, model {result.trim}")
    record.check("cal_fail", bool(status & CAL_FAIL) == result.cal_fail == expect_fail,
                 f"rtl {int(bool(status & CAL_FAIL))}, model {int(result.cal_fail)}, expected {int(expect_fail)}")
    if not expect_fail:
        rise = next((k for k, value in enumerate(rtl["lock"]) if value), None)
        record.check("LOCK", locked and status & LOCK and not status & LOL,
                     f"status {status:#07x}, " + (f"LOCK at cycle {rise}" if locked
                                                  else f"no LOCK within {LOCK_LIMIT} cycles"))
    compare_timelines(record, rtl, result.timeline)
    return driver, apb, status


def add_case(name, function, *args):
    async def case(dut):
        record = Record(name, dut._log)
        await function(dut, record, *args)

    case.__name__ = name
    case.__qualname__ = name
    globals()[name] = cocotb.test(name=name)(case)
    PLAN.append(name)


PLAN = []


async def cold_start_case(dut, record, corner, n, ir_scale):
    await cold_start(dut, record, parameters(corner, ir_scale), n)


async def trim_constant_case(dut, record):
    """The RTL's TRIM_K must be the value that the model sets."""
    value = int(dut.TRIM_K.value)
    record.check("TRIM_K", value == model.TRIM_K, f"rtl {value}, model {model.TRIM_K}")


add_case("trim_constant", trim_constant_case)


for corner in CORNERS:
    for n in N_VALUES:
        for ir_scale in IR_SCALES:
            label = {1.0: "ir_nominal", 1.2: "ir_high", 0.8: "ir_low"}[ir_scale]
            add_case(case_name("cold_start", corner, f"n{n:g}", label), cold_start_case, corner, n, ir_scale)


def unreachable_parameters(n, end_band):
    """The tt ring scaled to miss the target by 5 % at the window edge of the end band."""
    p = parameters("tt")
    edge = p.v_low if end_band == 0 else p.v_high
    miss = 0.95 if end_band == 0 else 1.05
    return parameters("tt", ring_scale=miss * n * REFERENCE_HZ / model.ring_frequency(p, end_band, edge))


async def unreachable_case(dut, record, n, end_band):
    """A ring that can't reach the target: CAL_FAIL, LOCK low, irq, the end band, and the loop pushed as far
    as the ring goes."""
    p = unreachable_parameters(n, end_band)
    edge = p.v_low if end_band == 0 else p.v_high
    driver, apb, status = await cold_start(dut, record, p, n, expect_fail=True)
    await wait_cycles(dut, 1500)
    status = await apb.read(STATUS)
    record.check("LOCK low", not status & LOCK and not int(dut.lock.value), f"status {status:#07x}")
    record.check("irq", int(dut.irq.value) == 1)
    record.check("end band", status_band(status) == end_band, f"band {status_band(status)}")
    reach = model.ring_frequency(p, end_band, edge)
    target = n * REFERENCE_HZ
    frequency = driver.frequency
    near = frequency >= reach if end_band == 0 else frequency <= reach
    record.check("output as near as the ring allows", near,
                 f"ring {frequency / 1e9:.4f} GHz at {driver.plant.vtune():.3f} V, window edge "
                 f"{reach / 1e9:.4f} GHz, target {target / 1e9:.4f} GHz")


add_case("unreachable_slow_ring", unreachable_case, 24.0, 0)
add_case("unreachable_fast_ring", unreachable_case, 19.0, 15)


async def bad_writes_case(dut, record):
    driver, apb = await bring_up(dut, None, 5.375e9)

    async def refused(label, address, data, registers):
        before = [await apb.read(register) for register in registers]
        error = await apb.write(address, data)
        status = await apb.read(STATUS)
        after = [await apb.read(register) for register in registers]
        record.check(f"{label}: pslverr", error == 1)
        record.check(f"{label}: n_error", bool(status & N_ERROR), f"status {status:#07x}")
        record.check(f"{label}: old values kept", before == after,
                     " ".join(f"{b:#010x}->{a:#010x}" for b, a in zip(before, after)))
        await apb.write(STATUS, N_ERROR)
        status = await apb.read(STATUS)
        record.check(f"{label}: n_error clears", not status & N_ERROR, f"status {status:#07x}")

    await apb.write(CTRL, 0)
    error = await apb.write(DIVIDER, divider_word(20, 0x12345))
    record.check("good write accepted", error == 0 and await apb.read(DIVIDER) == divider_word(20, 0x12345))
    await refused("n_int 18 through DIVIDER", DIVIDER, divider_word(18, 0x00010), [DIVIDER, CTRL])
    await refused("n_int 25 through DIVIDER", DIVIDER, divider_word(25, 0x00010), [DIVIDER, CTRL])
    await apb.write(CTRL, FRAC_EN)
    await refused("n_int 24 with frac_en through DIVIDER", DIVIDER, divider_word(24, 0x40000), [DIVIDER, CTRL])
    await apb.write(CTRL, 0)
    error = await apb.write(DIVIDER, divider_word(24, 0xFFFFF))
    record.check("n_int 24 in integer mode accepted", error == 0)
    await refused("frac_en with n_int 24 through CTRL", CTRL, FRAC_EN, [DIVIDER, CTRL])


add_case("bad_writes", bad_writes_case)


async def divider_write_case(dut, record):
    """DIVIDER written at every phase of div_clk, with the ring held off any multiple of the reference so that
    the writes walk across the division period."""
    ring_hz = 5.4321e9
    driver, apb = await bring_up(dut, None, ring_hz)
    driver.edges = []
    rng = random.Random(7)
    bins = [0] * 16
    torn = []
    out_of_range = []

    # integer mode: each modulus must be the old or the new n_int - 16
    pairs = [(19, 20), (23, 24), (20, 23), (24, 19)]
    await apb.write(CTRL, ENABLE)
    old = 21
    await apb.write(DIVIDER, divider_word(old, 0))
    await wait_cycles(dut, 32)
    for k in range(160):
        new = pairs[k % len(pairs)][k // len(pairs) % 2]
        driver.edges.clear()
        await apb.write(DIVIDER, divider_word(new, 0))
        written = apb.access_ps
        await wait_cycles(dut, 24 + rng.randrange(17))
        edges = list(driver.edges)
        before = [t for t, _ in edges if t <= written]
        if len(edges) > 1:
            last = before[-1] if before else edges[0][0] - (edges[1][0] - edges[0][0])
            period = old / ring_hz * 1e12
            bins[int(((written - last) / period) % 1.0 * 16)] += 1
        allowed = {old - 16, new - 16}
        for t, modulus in edges:
            if modulus not in allowed:
                torn.append((k, old, new, modulus))
        moduli = [modulus for _, modulus in edges]
        changes = sum(1 for a, b in zip(moduli, moduli[1:]) if a != b)
        if changes > 1 or (moduli and moduli[-1] != new - 16):
            torn.append((k, old, new, tuple(moduli)))
        old = new
    record.check("no torn word in integer mode", not torn, f"{len(torn)} bad: {torn[:3]}")
    record.check("writes at every sixteenth of the division period", all(bins), f"bins {bins}")

    # fractional mode: every modulus inside 0 to 11
    await apb.write(CTRL, ENABLE | FRAC_EN)
    driver.edges.clear()
    for k in range(64):
        await apb.write(DIVIDER, divider_word(19 + k % 5, rng.randrange(1 << 20)))
        await wait_cycles(dut, 16 + rng.randrange(9))
    moduli = [modulus for _, modulus in driver.edges]
    bad = [modulus for modulus in moduli if not 0 <= modulus <= 11]
    record.check("every modulus within 0 to 11 in fractional mode", moduli and not bad,
                 f"{len(bad)} of {len(moduli)} outside")


add_case("divider_write_phase", divider_write_case)


async def lock_from_cold(dut, record, n):
    p = parameters("tt")
    driver, apb, status = await cold_start(dut, record, p, n, compare=False)
    return driver, apb, p


async def lock_hold_case(dut, record):
    """Fractional lock held for 200 windows of the closed loop, then for 10,000 windows with the ring held at
    exactly N times the reference, dividing by the modulus that the logic drives, which is the lock pattern of
    the modulator's own sequence."""
    n = 21 + 0x5A5A5 / 2**20
    driver, apb, p = await lock_from_cold(dut, record, n)
    if not int(dut.lock.value):
        record.check("held lock", False, "no lock to hold")
        return
    lost = await wait_cycles(dut, CLOSED_HOLD_WINDOWS * WINDOW, FallingEdge(dut.lock))
    record.check(f"no loss of lock over {CLOSED_HOLD_WINDOWS} windows of the closed loop", not lost,
                 f"LOCK fell at {driver.cycle}" if lost else "")
    driver.hold(n * REFERENCE_HZ, lean=True)
    lost = await wait_cycles(dut, LOCK_HOLD_WINDOWS * WINDOW, FallingEdge(dut.lock))
    status = await apb.read(STATUS)
    record.check("no loss of lock over 10,000 windows", not lost and not status & LOL and not int(dut.irq.value),
                 f"status {status:#07x}" + (f", LOCK fell at {driver.cycle}" if lost else ""))


add_case("lock_hold_fractional", lock_hold_case)


async def lock_loss_case(dut, record):
    """From lock, the ring runs 1 % fast with the loop broken."""
    n = 21.5
    driver, apb, p = await lock_from_cold(dut, record, n)
    if not int(dut.lock.value):
        record.check("loss of lock", False, "no lock to lose")
        return
    driver.hold(1.01 * n * REFERENCE_HZ)
    start = driver.cycle
    lost = await wait_cycles(dut, 8 * WINDOW, FallingEdge(dut.lock))
    await ClockCycles(dut.ref_clk, 4)
    status = await apb.read(STATUS)
    record.check("LOCK falls within 8 windows", lost, f"after {driver.cycle - start} cycles")
    record.check("lol and irq", bool(status & LOL) and int(dut.irq.value) == 1, f"status {status:#07x}")


add_case("lock_loss_one_percent", lock_loss_case)


async def retune_case(dut, record):
    """A one-step change of N from lock: the least significant bit of frac."""
    n_int, frac = 21, 0x80000
    driver, apb, p = await lock_from_cold(dut, record, n_int + frac / 2**20)
    if not int(dut.lock.value):
        record.check("relock", False, "no lock to start from")
        return
    await apb.write(DIVIDER, divider_word(n_int, frac + 1))
    cleared = await wait_cycles(dut, 32, FallingEdge(dut.lock))
    restarted = int(dut.cal.value) == 1 or await wait_cycles(dut, 32, RisingEdge(dut.cal))
    record.check("LOCK clears", cleared)
    record.check("calibration restarts", restarted)
    relocked = await wait_cycles(dut, LOCK_LIMIT, RisingEdge(dut.lock))
    record.check("relock", relocked)


add_case("retune_one_step", retune_case)


# failure paths: every calibration ends locked or flagged

class Run:
    """A start from enable with OVERRIDE writes at chosen cycles, traced for the comparison with the model.
    Cycle 0 is the first reference cycle with en high, as in the model."""

    def __init__(self, dut, record, p, n, auto_recal=False, override=OVERRIDE_RESET, pull=None):
        self.dut = dut
        self.record = record
        self.p = p
        self.n = n
        self.auto_recal = auto_recal
        self.override = override
        self.pull = pull
        self.events = []
        self.counts = []

    async def start(self):
        n_int, frac, frac_en = split(self.n)
        self.driver, self.apb = await bring_up(self.dut, self.p, model.ring_frequency(self.p, 0, self.p.v_m))
        if self.pull is not None:
            self.driver.plant.pull_hz, self.driver.plant.pull_closes = self.pull
        await self.apb.write(SEED, SEED_WORD)
        await self.apb.write(DIVIDER, divider_word(n_int, frac))
        if self.override != OVERRIDE_RESET:
            await self.apb.write(OVERRIDE, self.override)
        self.driver.record = True
        self.driver.trace = []
        self.watcher = cocotb.start_soon(watch_counts(self.dut, self.counts))
        await self.apb.write(CTRL, ENABLE | (FRAC_EN if frac_en else 0) | (AUTO_RECAL if self.auto_recal else 0))
        self.en_cycle = self.edge(self.apb.access_ps) + 1

    def edge(self, time_ps):
        return (time_ps - self.driver.start_ps) // REF_PERIOD_PS

    def now(self):
        return self.edge(int(get_sim_time("ps"))) - self.en_cycle

    async def write_override(self, cycle, word):
        """OVERRIDE written so that the register holds word from cycle on; returns the cycle it landed."""
        # the access edge comes two cycles after the call on a rising edge
        wake = self.driver.start_ps + (self.en_cycle + cycle - 2) * REF_PERIOD_PS + 100
        now = int(get_sim_time("ps"))
        if wake > now:
            await Timer(wake - now, unit="ps")
        await self.apb.write(OVERRIDE, word)
        landed = self.edge(self.apb.access_ps) - self.en_cycle
        self.events.append((landed, word))
        return landed

    async def until(self, cycle):
        now = self.now()
        if cycle > now:
            await wait_cycles(self.dut, cycle - now)

    async def finish(self, **model_options):
        """Stops the trace and compares it with the model over the same cycles."""
        self.driver.record = False
        self.watcher.cancel()
        trace = self.driver.trace
        first = next((k for k, row in enumerate(trace) if row[COLUMNS["en"]]), None)
        record = self.record
        if not record.check("enable reaches the sequencer", first is not None and
                            trace[first][COLUMNS["cycle"]] == self.en_cycle):
            return None
        self.rtl = columns(trace[first:])
        n_int, frac, frac_en = split(self.n)
        self.result = result = sequence.cold_start(
            self.p, n_int, frac, frac_en, seed=SEED_WORD, auto_recal=self.auto_recal, override=self.override,
            events=self.events, pull_hz=None if self.pull is None else self.pull[0],
            pull_closes=None if self.pull is None else self.pull[1], until=len(self.rtl["cal"]), **model_options)
        model_counts = [value for _, _, _, value in result.counts]
        record.check("counts", self.counts == model_counts, f"rtl {self.counts}, model {model_counts}")
        ours = restarts(self.rtl)
        theirs = [cycle for cycle, _ in result.restarts]
        record.check("restarts", ours == theirs, f"rtl {ours}, model {result.restarts}")
        compare_timelines(record, self.rtl, result.timeline)
        return result

    def state_at(self, cycle):
        return self.rtl["state"][cycle]


async def status_after(dut, apb, record, label, expected, mask):
    status = await apb.read(STATUS)
    record.check(label, status & mask == expected, f"status {status:#07x}")
    return status


async def clear_and_watch(dut, apb, record, bits, windows=QUIET_WINDOWS):
    """Writes 1 to the sticky bits and watches irq stay low."""
    await apb.write(STATUS, bits)
    await ClockCycles(dut.ref_clk, 2)
    status = await apb.read(STATUS)
    record.check("sticky bits clear on a write of 1", not status & STICKY, f"status {status:#07x}")
    record.check("irq low after the clear", int(dut.irq.value) == 0)
    rose = await wait_cycles(dut, windows * WINDOW, RisingEdge(dut.irq))
    record.check(f"irq stays low for {windows} windows", not rose)
    return status


def end_band_parameters(n):
    """The tt ring scaled so that band 15 at V_M runs 2 % above the target, which the search reaches through
    EDGE and the loop can still lock."""
    p = parameters("tt")
    return parameters("tt", ring_scale=1.02 * n * REFERENCE_HZ / model.ring_frequency(p, 15, p.v_m))


async def override_during_state_case(dut, record, corner, n, state, cycle):
    """OVERRIDE forces band 15 at cycle, inside state, and is written back to its reset value 300 cycles
    later: two restarts, then a normal calibration and LOCK."""
    p = end_band_parameters(n) if corner == "tt_end_band" else parameters(corner)
    run = Run(dut, record, p, n, auto_recal=True)
    await run.start()
    forced = await run.write_override(cycle, BAND_OVR | 15)
    released = await run.write_override(forced + 300, OVERRIDE_RESET)
    locked = await wait_cycles(dut, LOCK_LIMIT, RisingEdge(dut.lock))
    await wait_cycles(dut, 2 * WINDOW)
    result = await run.finish()
    if result is None:
        return
    record.check(f"write lands in {STATE_NAMES[state]}", run.state_at(forced) == state,
                 f"cycle {forced}, state {STATE_NAMES.get(run.state_at(forced), run.state_at(forced))}")
    record.check("restart at each write", restarts(run.rtl) == [forced + 1, released + 1],
                 f"writes at {forced} and {released}, RESET at {restarts(run.rtl)}")
    rise = next((k for k in range(1, len(run.rtl["lock"])) if run.rtl["lock"][k] and not run.rtl["lock"][k - 1]),
                None)
    record.check("LOCK after the last restart", locked and rise is not None and rise - (released + 1) <= LOCK_LIMIT,
                 f"LOCK at cycle {rise}")
    await status_after(dut, run.apb, record, "locked with no flag", LOCK | CAL_DONE, LOCK | CAL_DONE | STICKY)
    record.check("irq low", int(dut.irq.value) == 0)


for label, corner, n, state, cycle in (("reset", "tt", 21.5, RESET, 40), ("band", "tt", 19.25, BAND, 74),
                                       ("fifth", "ss", 24.0, FIFTH, 1300), ("edge", "tt_end_band", 19.0, EDGE, 1300),
                                       ("gain_a", "tt", 21.5, GAIN_A, 1400), ("gain_b", "tt", 21.5, GAIN_B, 1900),
                                       ("close", "tt", 21.5, CLOSE, 2220)):
    add_case(f"override_in_{label}", override_during_state_case, corner, n, state, cycle)


async def pulled_ring_case(dut, record, auto_recal, pull_closes):
    """A good search at tt, N = 21.5, then the ring pulled 2.5 % fast whatever vtune once the loop closes,
    on the first close only or on every close."""
    n = 21.5
    run = Run(dut, record, parameters("tt"), n, auto_recal=auto_recal, pull=(1.025 * n * REFERENCE_HZ, pull_closes))
    await run.start()
    recal = auto_recal
    second = recal and pull_closes is None
    watched = DETECT_CYCLE + TIMEOUT_CYCLES + 1
    if recal:
        watched += DETECT_CYCLE + (TIMEOUT_CYCLES if second else 4 * WINDOW)
    await run.until(watched + 8 * WINDOW)
    result = await run.finish()
    if result is None:
        return
    timeout = DETECT_CYCLE + TIMEOUT_CYCLES
    expected = [timeout + 1] if recal else []
    record.check("lock failure after the timeout", result.lock_fail_cycle == timeout + 1,
                 f"model lock_fail from cycle {result.lock_fail_cycle}, expected {timeout + 1}")
    record.check("recalibrations", restarts(run.rtl) == expected, f"RESET at {restarts(run.rtl)}, expected {expected}")
    status = await run.apb.read(STATUS)
    record.check("no cal_fail", not status & CAL_FAIL, f"status {status:#07x}")
    record.check("lock_fail and irq", bool(status & LOCK_FAIL) and int(dut.irq.value) == 1, f"status {status:#07x}")
    if recal and not second:
        record.check("LOCK after the recalibration", bool(status & LOCK), f"status {status:#07x}")
        await clear_and_watch(dut, run.apb, record, LOCK_FAIL)
        record.check("LOCK held", int(dut.lock.value) == 1)
    else:
        record.check("LOCK low", not status & LOCK, f"status {status:#07x}")
        await clear_and_watch(dut, run.apb, record, LOCK_FAIL)
        status = await run.apb.read(STATUS)
        record.check("no further recalibration", status_state(status) == DETECT and not status & LOCK_FAIL,
                     f"status {status:#07x}")


add_case("lock_timeout_pulled_ring", pulled_ring_case, False, None)
add_case("lock_timeout_pulled_ring_auto_recal", pulled_ring_case, True, None)
add_case("lock_timeout_pulled_once_auto_recal", pulled_ring_case, True, 1)


async def dropped_edges_case(dut, record, auto_recal):
    """A good search at tt, N = 21.5, with a divider that counts one ring edge in two above 98 % of the target:
    the loop runs away to the fast rail, and the start must end flagged, recalibrated at most once."""
    n = 21.5
    limit_hz = 0.98 * n * REFERENCE_HZ
    run = Run(dut, record, parameters("tt"), n, auto_recal=auto_recal)
    await run.start()
    # the driver makes its ring when en rises; the search counts div16, which keeps every edge
    if not int(dut.en.value):
        await RisingEdge(dut.en)
    await ClockCycles(dut.ref_clk, 2)
    run.driver.ring.drop_edges_above(limit_hz)

    timeout = DETECT_CYCLE + TIMEOUT_CYCLES
    watched = timeout + 1 + (DETECT_CYCLE + TIMEOUT_CYCLES if auto_recal else 0)
    await run.until(watched + 8 * WINDOW)
    run.driver.record = False
    run.watcher.cancel()
    trace = run.driver.trace
    first = next((k for k, row in enumerate(trace) if row[COLUMNS["en"]]), None)
    if not record.check("enable reaches the sequencer", first is not None):
        return
    rtl = columns(trace[first:])

    expected = [timeout + 1] if auto_recal else []
    record.check("recalibrations", restarts(rtl) == expected, f"RESET at {restarts(rtl)}, expected {expected}")
    rise = next((k for k, value in enumerate(rtl["irq"]) if value), None)
    record.check("irq at the first lock timeout", rise is not None and timeout <= rise <= timeout + 2,
                 f"irq from cycle {rise}, timeout at {timeout}")
    frequency = run.driver.frequency
    record.check("ring above the divider's limit", frequency > limit_hz,
                 f"ring {frequency / 1e9:.4f} GHz at {run.driver.plant.vtune():.3f} V, limit {limit_hz / 1e9:.4f} GHz")
    status = await run.apb.read(STATUS)
    record.check("no cal_fail", not status & CAL_FAIL, f"status {status:#07x}")
    record.check("LOCK low, lock_fail and irq", not status & LOCK and status & LOCK_FAIL and int(dut.irq.value) == 1,
                 f"status {status:#07x}")
    await clear_and_watch(dut, run.apb, record, LOCK_FAIL)
    status = await run.apb.read(STATUS)
    record.check("no further recalibration", status_state(status) == DETECT and not status & LOCK_FAIL,
                 f"status {status:#07x}")


add_case("dropped_divider_edges", dropped_edges_case, False)
add_case("dropped_divider_edges_auto_recal", dropped_edges_case, True)


async def flagged_case(dut, record, p, n, override, writes, extra_steps):
    """auto_recal on, a calibration that can't lock: flagged with irq, no recalibration, irq cleared by a
    write of 1 and low from then on."""
    run = Run(dut, record, p, n, auto_recal=True, override=override)
    await run.start()
    for cycle, word in writes:
        await run.write_override(cycle, word)
    detect = DETECT_CYCLE + extra_steps * 272
    await run.until(detect + TIMEOUT_CYCLES + 8 * WINDOW)
    result = await run.finish()
    if result is None:
        return None, None
    record.check("no recalibration", restarts(run.rtl) == [], f"RESET at {restarts(run.rtl)}")
    record.check("lock failure after the timeout", result.lock_fail_cycle == detect + TIMEOUT_CYCLES + 1,
                 f"model lock_fail from cycle {result.lock_fail_cycle}")
    status = await run.apb.read(STATUS)
    record.check("LOCK low, lock_fail and irq", not status & LOCK and status & LOCK_FAIL and int(dut.irq.value) == 1,
                 f"status {status:#07x}")
    return run, status


async def unreachable_auto_recal_case(dut, record, n, end_band):
    p = unreachable_parameters(n, end_band)
    run, status = await flagged_case(dut, record, p, n, OVERRIDE_RESET, (), 2 if end_band == 0 else 1)
    if run is None:
        return
    record.check("cal_fail", bool(status & CAL_FAIL), f"status {status:#07x}")
    await clear_and_watch(dut, run.apb, record, CAL_FAIL | LOCK_FAIL)


add_case("unreachable_slow_ring_auto_recal", unreachable_auto_recal_case, 24.0, 0)


async def forced_band_case(dut, record):
    """OVERRIDE band 15 set before enable at N = 24 (tt): every count is band 15, so CAL_FAIL."""
    run, status = await flagged_case(dut, record, parameters("tt"), 24.0, BAND_OVR | 15, (), 2)
    if run is None:
        return
    record.check("cal_fail", bool(status & CAL_FAIL), f"status {status:#07x}")
    target = sequence.target_count(24)
    record.check("every search count below the target", len(run.counts) >= 6 and
                 all(count < target for count in run.counts[:6]), f"counts {run.counts}, target {target}")
    await clear_and_watch(dut, run.apb, record, CAL_FAIL | LOCK_FAIL)


add_case("forced_band_auto_recal", forced_band_case)


async def override_after_close_case(dut, record):
    """A good calibration at tt, N = 21.5, then band 15 forced while the loop settles: no restart, and no
    recalibration while an override is set."""
    run, status = await flagged_case(dut, record, parameters("tt"), 21.5, OVERRIDE_RESET,
                                     ((2400, BAND_OVR | 15),), 0)
    if run is None:
        return
    record.check("write lands in SETTLE", run.state_at(run.events[0][0]) == SETTLE, f"cycle {run.events[0][0]}")
    record.check("no cal_fail", not status & CAL_FAIL, f"status {status:#07x}")
    await clear_and_watch(dut, run.apb, record, LOCK_FAIL)


add_case("override_after_close_auto_recal", override_after_close_case)


async def disable_after_lock_case(dut, record):
    n = 21.5
    run = Run(dut, record, parameters("tt"), n)
    await run.start()
    locked = await wait_cycles(dut, LOCK_LIMIT, RisingEdge(dut.lock))
    status = await run.apb.read(STATUS)
    record.check("LOCK and cal_done before disable", locked and status & (LOCK | CAL_DONE) == LOCK | CAL_DONE,
                 f"status {status:#07x}")
    await run.apb.write(CTRL, FRAC_EN)
    await ClockCycles(dut.ref_clk, 4)
    await status_after(dut, run.apb, record, "cal_done and LOCK clear with enable", 0, LOCK | CAL_DONE | STICKY)
    record.check("en low, irq low", int(dut.en.value) == 0 and int(dut.irq.value) == 0)
    await clear_and_watch(dut, run.apb, record, STICKY, windows=4)
    await run.apb.write(CTRL, ENABLE | FRAC_EN)
    relocked = await wait_cycles(dut, LOCK_LIMIT, RisingEdge(dut.lock))
    await status_after(dut, run.apb, record, "LOCK and cal_done again after enable", LOCK | CAL_DONE,
                       LOCK | CAL_DONE | STICKY)
    record.check("relock", relocked)
    run.driver.record = False
    run.watcher.cancel()


add_case("disable_after_lock", disable_after_lock_case)


async def disable_after_cal_fail_case(dut, record):
    n = 24.0
    run = Run(dut, record, unreachable_parameters(n, 0), n)
    await run.start()
    await run.until(DETECT_CYCLE + 2 * 272 + TIMEOUT_CYCLES + 4 * WINDOW)
    status = await run.apb.read(STATUS)
    record.check("cal_fail, lock_fail and irq before disable",
                 status & (CAL_FAIL | LOCK_FAIL | CAL_DONE) == CAL_FAIL | LOCK_FAIL | CAL_DONE
                 and int(dut.irq.value) == 1, f"status {status:#07x}")
    await run.apb.write(CTRL, 0)
    await ClockCycles(dut.ref_clk, 4)
    await status_after(dut, run.apb, record, "cal_done clears, sticky bits stay", CAL_FAIL | LOCK_FAIL,
                       LOCK | CAL_DONE | STICKY)
    record.check("irq held while the sticky bits are set", int(dut.irq.value) == 1)
    await clear_and_watch(dut, run.apb, record, CAL_FAIL | LOCK_FAIL)
    run.driver.record = False
    run.watcher.cancel()


add_case("disable_after_cal_fail", disable_after_cal_fail_case)


async def modulator_seed_case(dut, record, corner, n_int, frac, seed):
    """A cold start in fractional mode: every division through the band search takes n_int, and the divisions
    after cal falls follow the reference modulator from the seed, with the model's delay of cal's synchroniser."""
    p = parameters(corner)
    driver, apb = await bring_up(dut, p, model.ring_frequency(p, 0, p.v_m))
    await apb.write(SEED, seed)
    await apb.write(DIVIDER, divider_word(n_int, frac))
    driver.edges = []
    await apb.write(CTRL, ENABLE | FRAC_EN)
    await FallingEdge(dut.cal)
    closed = get_sim_time("ps")
    await wait_cycles(dut, 4 * WINDOW)
    edges = list(driver.edges)
    during = [16 + modulus for time, modulus in edges if time < closed]
    after = [16 + modulus for time, modulus in edges if time > closed]
    # the reset ratio until the shadow copy of DIVIDER arrives, a few divisions after en
    loaded = next((k for k, ratio in enumerate(during) if ratio == n_int), len(during))
    reset_ratio = int(eventloop.held_ratios(n_int, 1)[0])
    record.check("n_int through the search", loaded <= 16 and set(during[:loaded]) <= {reset_ratio}
                 and set(during[loaded:]) == {n_int},
                 f"{len(during)} divisions, n_int from division {loaded}, ratios {sorted(set(during))}")
    released = [int(ratio) for ratio in eventloop.released_ratios(n_int, frac, True, seed, len(after))]
    difference = next((k for k, (a, b) in enumerate(zip(after, released)) if a != b), None)
    record.check("reference sequence from the seed after the close", len(after) > 200 and after == released,
                 f"{len(after)} divisions" + ("" if difference is None else
                                               f", division {difference}: rtl {after[difference]}, reference "
                                               f"{released[difference]}"))


add_case("modulator_seed_ff_even_word", modulator_seed_case, "ff", 21, 0x80000, SEED_WORD)
add_case("modulator_seed_ss_odd_seed", modulator_seed_case, "ss", 23, 0xC0DE1, 0x2F0C5)


async def read_monitor(dut, apb, gate, valid_before=None):
    """The first MONITOR word with valid set after the gate has run, or None."""
    await wait_cycles(dut, gate + 16)
    for _ in range(64):
        word = await apb.read(MONITOR)
        if word & VALID and word != valid_before:
            return word
        await wait_cycles(dut, 8)
    return None


async def monitor_short_case(dut, record):
    """The 256-cycle test gate, which a tester reads on the transistor ring: each count within one of the ring's
    frequency over 16 times the gate, labelled 256, and the label kept with its count when the bit changes."""
    driver, apb = await bring_up(dut, None, SHORT_POINTS[0])
    rng = random.Random(13)
    for frequency in SHORT_POINTS:
        await apb.write(CTRL, 0)
        driver.hold(frequency)
        await wait_cycles(dut, rng.randrange(1, 9))
        await apb.write(CTRL, TEST_MODE | SHORT_GATE)
        word = await read_monitor(dut, apb, SHORT_GATE_CYCLES)
        label = f"short count at {frequency / 1e9:.4f} GHz"
        if word is None:
            record.check(label, False, "valid never rose")
            continue
        count = word & 0xFFFF
        ideal = frequency / 16 * SHORT_GATE_CYCLES / REFERENCE_HZ
        record.check(label, monitor_gate(word) == SHORT_GATE_CYCLES and abs(count - ideal) <= 1,
                     f"count {count}, ideal {ideal:.2f}, gate {monitor_gate(word)}")

    # from the short gate to the long one while test mode runs
    frequency = 5.4321e9
    driver.hold(frequency)
    await apb.write(CTRL, TEST_MODE | SHORT_GATE)
    first = await read_monitor(dut, apb, SHORT_GATE_CYCLES)
    await apb.write(CTRL, TEST_MODE)
    words = []
    for _ in range(40):
        await wait_cycles(dut, 128)
        words.append(await apb.read(MONITOR))
        if monitor_gate(words[-1]) == MONITOR_GATE and words[-1] & VALID:
            break
    labelled = [(monitor_gate(word), word & 0xFFFF) for word in [first] + words if word is not None and word & VALID]
    wrong = [(gate, count) for gate, count in labelled
             if gate not in (SHORT_GATE_CYCLES, MONITOR_GATE) or abs(count - frequency / 16 * gate / REFERENCE_HZ) > 2]
    record.check("gate label kept with its count when the bit changes",
                 labelled and labelled[-1][0] == MONITOR_GATE and not wrong,
                 f"{len(labelled)} reads, last gate {labelled[-1][0] if labelled else None}, wrong {wrong[:3]}")


add_case("monitor_short_gate", monitor_short_case)


async def monitor_case(dut, record):
    """Test mode over the output range, each count read through MONITOR."""
    driver, apb = await bring_up(dut, None, MONITOR_POINTS[0])
    worst = 0.0
    rng = random.Random(11)
    for frequency in MONITOR_POINTS:
        await apb.write(CTRL, 0)
        driver.hold(frequency)
        await wait_cycles(dut, rng.randrange(1, 9))
        await apb.write(CTRL, TEST_MODE)
        await wait_cycles(dut, MONITOR_GATE)
        for _ in range(64):
            word = await apb.read(MONITOR)
            if word & VALID:
                break
            await wait_cycles(dut, 8)
        else:
            record.check(f"count at {frequency / 1e9:.4f} GHz", False, "valid never rose")
            continue
        count = word & 0xFFFF
        ideal = frequency / 16 * MONITOR_GATE / REFERENCE_HZ
        measured = count * 16 * REFERENCE_HZ / MONITOR_GATE
        error = (measured - frequency) / frequency * 1e6
        worst = max(worst, abs(error))
        record.check(f"count at {frequency / 1e9:.4f} GHz",
                     abs(count - ideal) <= 2 and monitor_gate(word) == MONITOR_GATE,
                     f"count {count}, ideal {ideal:.2f}, error {error:+.1f} ppm, gate {monitor_gate(word)}")
    record.figure("monitor_error_ppm", worst)


add_case("monitor_range", monitor_case)

with open(CHECKS, "a") as plan_out:
    plan_out.write(json.dumps({"plan": PLAN}) + "\n")
