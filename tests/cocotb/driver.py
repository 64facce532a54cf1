import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from plant import REF_PERIOD_PS, Detector, ModelPlant, Ring

# the logic's outputs are read 1 ps after the reference edge that clocks them
SAMPLE_DELAY_PS = 1

# ring phase (cycles) at the reference edge that raises en, as the model starts it
START_PHASE = -1e-9


class Driver:
    """Drives ref_clk, mon_clk and div_clk. With a plant, the ring follows
    the band, sel, cal, pre and trim that the logic drives, one model step a
    reference cycle. With fixed_hz set, the ring runs at that frequency."""

    def __init__(self, dut, parameters, start_hz):
        self.dut = dut
        self.plant = ModelPlant(parameters) if parameters is not None else None
        self.detector = Detector(parameters.reset_pulse_s * 1e12 if parameters is not None else 0.0)
        self.fixed_hz = start_hz
        self.lean = False
        self.record = False
        self.trace = []
        self.edges = None
        self.cycle = 0
        self.start_ps = None
        self.now_ps = None
        self.ring = None
        self.frequency = start_hz
        self.running = True

    def start(self, phase=0.0):
        self.now_ps = int(get_sim_time("ps"))
        self.start_ps = self.now_ps
        self.ring = Ring(self.frequency, time_ps=self.now_ps, phase=phase)
        if self.plant is not None:
            self.plant.start(self.now_ps)
        Clock(self.dut.ref_clk, REF_PERIOD_PS, unit="ps").start(start_high=True)
        return cocotb.start_soon(self._run())

    def follow(self):
        """Hand the ring to the model from the next reference edge."""
        if self.plant is None:
            raise ValueError("no model to follow")
        self.fixed_hz = None

    def hold(self, frequency_hz, lean=False):
        self.fixed_hz = frequency_hz
        self.lean = lean
        self.frequency = frequency_hz
        self.ring.retune(get_sim_time("ps"), frequency_hz)

    def edge_time(self, cycle):
        return self.start_ps + cycle * REF_PERIOD_PS

    async def _until(self, time_ps):
        target = round(time_ps)
        if target > self.now_ps:
            await Timer(target - self.now_ps, unit="ps")
            self.now_ps = target

    async def _run(self):
        while True:
            edge = self.edge_time(self.cycle)
            await self._edges(edge)
            self._reference(edge)
            if not (self.fixed_hz is not None and self.lean):
                await self._edges(edge + SAMPLE_DELAY_PS)
                await self._until(edge + SAMPLE_DELAY_PS)
                self._sample(edge + SAMPLE_DELAY_PS)
            self.cycle += 1

    def _reference(self, edge):
        if self.fixed_hz is None and self.running:
            self.plant.advance(edge, self.detector)
            self.detector.reference(edge)
            if not self.plant.cal:
                self._retune(edge)

    def _sample(self, time_ps):
        if self.fixed_hz is not None:
            if self.record:
                self.trace.append(self.outputs() + (None, self.frequency) + self.extras())
            return

        outputs = self.outputs()
        cal, sel, band, trim, lock, pre, en = outputs
        plant = self.plant
        edge = time_ps - SAMPLE_DELAY_PS

        # the ring stops while en is low and starts from the model's initial state
        if not en:
            self.running = False
        elif not self.running:
            self.running = True
            plant.start(edge)
            self.ring = Ring(self.frequency, time_ps=edge, phase=START_PHASE)
            self.detector.hold(True)

        if cal != plant.cal:
            self.detector.hold(bool(cal))
        plant.controls(cal, pre, sel, band, trim)
        if cal:
            # the whole cycle at the mean frequency of the settling tap, so the ring phase at every
            # reference edge is the model's
            self.frequency = plant.mean_frequency(REF_PERIOD_PS)
            self.ring.retune(edge, self.frequency)
        else:
            self._retune(edge)
        if self.record:
            self.trace.append(outputs + (plant.vtune(), self.frequency) + self.extras())

    def _retune(self, time_ps):
        self.frequency = self.plant.frequency()
        self.ring.retune(time_ps, self.frequency)

    def outputs(self):
        dut = self.dut
        return (int(dut.cal.value), int(dut.sel.value), int(dut.band.value), int(dut.trim.value),
                int(dut.lock.value), int(dut.pre.value), int(dut.en.value))

    def extras(self):
        """irq, the sequencer's state, the reference cycle and the sequencer's step timer, after the outputs in
        each trace row."""
        return int(self.dut.irq.value), int(self.dut.state.value), self.cycle, int(self.dut.sequencer.timer.value)

    async def _edges(self, until_ps):
        dut = self.dut
        ring = self.ring
        detector = self.detector
        while self.running or self.fixed_hz is not None:
            time_ps, signal, level = ring.next_event()
            if detector.reset_end is not None and detector.reset_end < time_ps:
                if detector.reset_end >= until_ps:
                    return
                self.plant.advance(detector.reset_end, detector)
                detector.end_reset()
                self._retune(self.plant.time)
                continue
            if time_ps >= until_ps:
                return
            if signal == "mon_clk" and self.lean:
                ring.take(signal, level)
                continue
            await self._until(time_ps)
            if signal == "div_clk":
                if level:
                    modulus = int(dut.p.value)
                    ring.take(signal, level, modulus)
                    if self.edges is not None:
                        self.edges.append((time_ps, modulus))
                    if self.fixed_hz is None and not self.plant.cal:
                        self.plant.advance(time_ps, detector)
                        detector.divider(time_ps)
                        self._retune(time_ps)
                else:
                    ring.take(signal, level)
                dut.div_clk.value = level
            else:
                ring.take(signal, level)
                dut.mon_clk.value = level
