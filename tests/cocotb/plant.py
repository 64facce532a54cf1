import math

import numpy as np

from stofrac.models import eventloop, model

REF_PERIOD_PS = 4000
ZERO = np.zeros(3)


class Ring:
    """Ring phase in ring cycles, and the divide-by-16 and multi-modulus
    outputs made from it. Times are in ps.

    After drop_edges_above, the multi-modulus divider counts one ring edge in
    two while the ring runs above that frequency; div16 counts every edge."""

    def __init__(self, frequency_hz, time_ps=0.0, phase=0.0):
        self.time = float(time_ps)
        self.phase = float(phase)
        self.counted = self.phase
        self.drop_above = None
        self.frequency = frequency_hz * 1e-12
        self.mon_level = 0
        self.mon_next = 8 * (math.floor(self.phase / 8) + 1)
        self.div_level = 0
        self.div_rise = math.floor(self.phase) + 1
        self.div_fall = None
        self.length = None

    def drop_edges_above(self, frequency_hz):
        self.drop_above = frequency_hz * 1e-12

    def divider_rate(self):
        if self.drop_above is not None and self.frequency > self.drop_above:
            return self.frequency / 2
        return self.frequency

    def retune(self, time_ps, frequency_hz):
        self.phase += (time_ps - self.time) * self.frequency
        self.counted += (time_ps - self.time) * self.divider_rate()
        self.time = time_ps
        self.frequency = frequency_hz * 1e-12

    def at(self, count):
        return self.time + (count - self.phase) / self.frequency

    def divider_at(self, count):
        return self.time + (count - self.counted) / self.divider_rate()

    def next_event(self):
        """(time, signal, level) of the next divider output edge."""
        best = (self.at(self.mon_next), "mon_clk", 1 - self.mon_level)
        rise = self.divider_at(self.div_rise)
        if rise < best[0]:
            best = (rise, "div_clk", 1)
        if self.div_fall is not None:
            fall = self.divider_at(self.div_fall)
            if fall < best[0]:
                best = (fall, "div_clk", 0)
        return best

    def take(self, signal, level, modulus=None):
        """Consume the edge returned by next_event. A divider rising edge
        needs the modulus (p) that its retiming register captures."""
        if signal == "mon_clk":
            self.mon_level = level
            self.mon_next += 8
        elif level:
            if modulus is None or not 0 <= modulus <= 15:
                raise ValueError(f"modulus {modulus!r} outside 0 to 15")
            self.length = 16 + modulus
            self.div_level = 1
            self.div_fall = self.div_rise + self.length // 2
            self.div_rise += self.length
        else:
            self.div_level = 0
            self.div_fall = None


class Detector:
    """Tristate phase-frequency detector with its reset pulse, held at rest
    while reset is high. Times are in ps."""

    def __init__(self, reset_pulse_ps):
        self.reset_pulse = reset_pulse_ps
        self.up = False
        self.down = False
        self.reset_end = None
        self.held = True

    def hold(self, held):
        self.held = held
        if held:
            self.up = self.down = False
            self.reset_end = None

    def reference(self, time_ps):
        if self.held or self.reset_end is not None or self.up:
            return
        self.up = True
        if self.down:
            self.reset_end = time_ps + self.reset_pulse

    def divider(self, time_ps):
        if self.held or self.reset_end is not None or self.down:
            return
        self.down = True
        if self.up:
            self.reset_end = time_ps + self.reset_pulse

    def end_reset(self):
        self.up = self.down = False
        self.reset_end = None


class ModelPlant:
    """Control voltage and ring frequency from the model: the selected tap
    (through its source resistance) while cal is high, the event model's
    pump and filter after cal falls. Times are in ps.

    With pull_hz set, the ring runs at pull_hz whatever the band and vtune
    from each of the first pull_closes falls of cal (every fall when
    pull_closes is None) until cal rises again."""

    def __init__(self, p):
        self.p = p
        self.filter = eventloop.Filter(p)
        self.rows = [np.array(row) if np.all(np.isfinite(row)) else None for row in p.ring_coefficients]
        self.knots = np.array(p.ring_vtune_v, dtype=float)
        self.tau_tap = p.tap_source_ohm * p.c3 * 1e12
        self.window = (p.window_vtune_v, p.window_source_ratio, p.window_sink_ratio)
        self.modes = []
        for mode in range(2):
            vectors = self.filter.vectors[mode].tolist()
            inverses = self.filter.inverses[mode].tolist()
            rates = [value * 1e-12 for value in self.filter.eigenvalues[mode]]
            precharge = [value * 1e-12 if mode else 0.0 for value in self.filter.input_precharge]
            self.modes.append((vectors, inverses, rates, precharge))
        self.input_current = [value * 1e-12 for value in self.filter.input_current]

        self.x = [0.0, 0.0, 0.0]
        self.v_cal = 0.0
        self.time = None
        self.cal = 1
        self.pre = 1
        self.tap = p.v_m
        self.band = 0
        self.source = 0.0
        self.sink = 0.0
        self.pull_hz = None
        self.pull_closes = None
        self.closes = 0
        self.pulled = False

    def mean_frequency(self, period_ps):
        """Mean ring frequency over the next period_ps while cal holds vtune on the settling tap."""
        row = self.rows[self.band]
        if row is None:
            raise ValueError(f"band {self.band} has no tuning curve")
        cycles = eventloop._cycles_over(period_ps * 1e-12, True, ZERO, ZERO, ZERO, ZERO, self.v_cal, self.tap,
                                        self.tau_tap * 1e-12, row, self.knots)
        return cycles / (period_ps * 1e-12)

    def start(self, time_ps, vc=0.0, vtune=0.0):
        self.time = float(time_ps)
        self.x = [vc, vc, vc]
        self.v_cal = vtune

    def controls(self, cal, pre, sel, band, code):
        if self.cal and not cal:
            self.closes += 1
            self.pulled = self.pull_hz is not None and (self.pull_closes is None or self.closes <= self.pull_closes)
        elif cal:
            self.pulled = False
        self.cal = cal
        self.pre = pre
        self.tap = model.tap_voltage(self.p, sel)
        self.band = band
        self.source, self.sink = model.pump_current(self.p, code)

    def vtune(self):
        return self.v_cal if self.cal else self.x[2]

    def frequency(self):
        if self.pulled:
            return self.pull_hz
        row = self.rows[self.band]
        if row is None:
            raise ValueError(f"band {self.band} has no tuning curve")
        return eventloop.ring_hz.py_func(row, self.knots, self.vtune())

    def advance(self, time_ps, detector):
        """Integrate the filter to time_ps with the pump current that the
        detector's state draws."""
        h = time_ps - self.time
        if h <= 0.0:
            return
        current = 0.0
        if detector.up:
            current -= self.sink * float(np.interp(self.x[0], self.window[0], self.window[2]))
        if detector.down:
            current += self.source * float(np.interp(self.x[0], self.window[0], self.window[1]))

        vectors, inverses, rates, precharge = self.modes[self.pre]
        drive = [self.input_current[i] * current + precharge[i] for i in range(3)]
        modal = []
        for i in range(3):
            z = sum(inverses[i][j] * self.x[j] for j in range(3))
            g = sum(inverses[i][j] * drive[j] for j in range(3))
            decay = math.exp(rates[i] * h)
            growth = h if abs(rates[i] * h) < 1e-12 else math.expm1(rates[i] * h) / rates[i]
            modal.append(decay * z + g * growth)
        self.x = [sum(vectors[i][j] * modal[j] for j in range(3)) for i in range(3)]
        if self.cal:
            self.v_cal = self.tap + (self.v_cal - self.tap) * math.exp(-h / self.tau_tap)
        self.time = float(time_ps)
