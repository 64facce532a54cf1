import math

import numpy as np
import pytest
from scipy.linalg import expm

from stofrac.reference import mash
from stofrac.models import eventloop, fit, model

N_INT = 21
CODE = 6
BAND = 7


@pytest.fixture(scope="module")
def tt():
    return model.nominal("tt")


def brute_force(p, band, code, vtune0, phase0, cycles, n_int, step=0.5e-12):
    """Fixed-step reference of the same loop: filter by the matrix exponential of one step, ring phase by the
    midpoint rule, detector and divider edges placed by linear interpolation inside a step."""
    c = np.array([p.c2, p.c1, p.c3])
    g = np.zeros((3, 3))
    for a, b, r in [(0, 1, p.r1), (0, 2, p.r3)]:
        g[a, a] += 1 / r
        g[b, b] += 1 / r
        g[a, b] -= 1 / r
        g[b, a] -= 1 / r
    augmented = np.zeros((4, 4))
    augmented[:3, :3] = -g / c[:, None]
    augmented[0, 3] = 1 / p.c2
    transition = expm(augmented * step)
    a_step = transition[:3, :3].tolist()
    b_step = transition[:3, 3].tolist()
    source, sink = model.pump_current(p, code)
    period = 1 / p.reference_hz
    ratios = list(mash.division_ratios(n_int, 0, 1, 64, False))

    x = [vtune0] * 3
    frequency = model.ring_frequency(p, band, vtune0)
    phase = -frequency * (phase0 - p.divider_latency_s)
    target = 0.0
    division = 0
    pending = []
    up_rise = down_rise = None
    up_intervals = []
    down_intervals = []
    errors = np.full(cycles, np.nan)
    steps = int(round(cycles * period / step))
    for index in range(steps):
        t = index * step
        t_next = t + step

        # edges inside the step
        k = int(math.floor(t_next / period - 1e-9))
        if k * period >= t - 1e-18 and k * period < t_next - 1e-18 and up_rise is None:
            up_rise = k * period
        for edge in list(pending):
            if t <= edge < t_next:
                pending.remove(edge)
                nearest = int(math.floor(edge / period + 0.5))
                if nearest < cycles:
                    errors[nearest] = edge - nearest * period
                if down_rise is None:
                    down_rise = edge
        if up_rise is not None and down_rise is not None:
            fall = max(up_rise, down_rise) + p.reset_pulse_s
            up_intervals.append((up_rise, fall))
            down_intervals.append((down_rise, fall))
            up_rise = down_rise = None

        # average pump current over the step
        def on_time(intervals, rise):
            total = 0.0
            for start, end in intervals:
                total += max(0.0, min(end, t_next) - max(start, t))
            if rise is not None:
                total += max(0.0, t_next - max(rise, t))
            return total

        current = (source * on_time(down_intervals, down_rise) - sink * on_time(up_intervals, up_rise)) / step
        up_intervals = [(s, e) for s, e in up_intervals if e > t_next]
        down_intervals = [(s, e) for s, e in down_intervals if e > t_next]

        new = [sum(a_step[i][j] * x[j] for j in range(3)) + b_step[i] * current for i in range(3)]
        middle = 0.5 * (x[2] + new[2])
        cycles_step = model.ring_frequency(p, band, middle) * step
        if phase + cycles_step >= target:
            crossing = t + step * (target - phase) / cycles_step
            pending.append(crossing + p.divider_latency_s)
            target += ratios[division]
            division += 1
        phase += cycles_step
        x = new
    return errors


def test_event_model_agrees_with_fixed_step_reference(tt):
    vtune = model.lock_vtune(tt, BAND, N_INT)
    cycles = 10
    event = eventloop.run(tt, N_INT, 0, False, 1, BAND, CODE, vtune, 250e-12, cycles).phase_error_s
    reference = brute_force(tt, BAND, CODE, vtune, 250e-12, cycles, N_INT)
    assert np.all(np.isfinite(event)) and np.all(np.isfinite(reference))
    assert np.max(np.abs(event - reference)) < 0.5e-12


def test_compiled_and_plain_python_agree(tt):
    vtune = model.lock_vtune(tt, BAND, 21.5)
    compiled = eventloop.run(tt, N_INT, 0x80000, True, 1, BAND, CODE, vtune, 250e-12, 24)
    plain = eventloop.run(tt, N_INT, 0x80000, True, 1, BAND, CODE, vtune, 250e-12, 24, plain=True)
    assert np.allclose(compiled.phase_error_s, plain.phase_error_s, rtol=0, atol=1e-15)
    assert np.allclose(compiled.vtune_v, plain.vtune_v, rtol=0, atol=1e-12)


def mirrored(p):
    """The same curves with vtune mirrored about V_M, so the ring speeds up as vtune rises."""
    mirror = 2 * p.v_m - np.asarray(p.ring_vtune_v)
    return p.replace(ring_frequency_hz=np.array([model.ring_frequency(p, band, mirror) for band in range(16)]))


def test_swapped_ring_sign_fails_to_lock(tt):
    swapped = mirrored(tt)
    assert model.ring_gain(swapped, BAND, tt.v_m) > 0
    vtune = model.lock_vtune(tt, BAND, N_INT)
    right = eventloop.run(tt, N_INT, 0, False, 1, BAND, CODE, vtune, 50e-12, 600)
    assert np.max(np.abs(right.phase_error_s[-64:])) < 1e-12
    assert abs(right.frequency_hz[-1] / (N_INT * tt.reference_hz) - 1) < 1e-6

    vtune = 2 * tt.v_m - vtune
    assert model.ring_frequency(swapped, BAND, vtune) == pytest.approx(N_INT * tt.reference_hz, rel=1e-9)
    wrong = eventloop.run(swapped, N_INT, 0, False, 1, BAND, CODE, vtune, 50e-12, 600)
    assert abs(wrong.frequency_hz[-1] / (N_INT * tt.reference_hz) - 1) > 0.01
    assert not model.WINDOW_V[0] < wrong.vtune_v[-1] < model.WINDOW_V[1]


def test_fractional_lock_has_no_mean_error(tt):
    vtune = model.lock_vtune(tt, BAND, 21.5)
    trace = eventloop.run(tt, N_INT, 0x80000, True, 1, BAND, CODE, vtune, 250e-12, 1500)
    settled = trace.phase_error_s[1000:]
    assert abs(np.mean(settled)) < 2e-12
    assert 20e-12 < np.std(settled) < 300e-12
    assert np.all(trace.divisions[1000:] == 1)


def test_step_is_linear_and_symmetric(tt):
    vtune = model.lock_vtune(tt, BAND, N_INT)
    late = eventloop.run(tt, N_INT, 0, False, 1, BAND, CODE, vtune, 150e-12, 60).phase_error_s
    early = eventloop.run(tt, N_INT, 0, False, 1, BAND, CODE, vtune, -150e-12, 60).phase_error_s
    small = eventloop.run(tt, N_INT, 0, False, 1, BAND, CODE, vtune, 15e-12, 60).phase_error_s
    assert np.max(np.abs(late + early)) < 1e-12
    assert np.max(np.abs(late - 10 * small)) < 1e-12
    assert late[10] < 0.5 * late[0]


def test_pump_mismatch_moves_the_lock_phase(tt):
    vtune = model.lock_vtune(tt, BAND, N_INT)
    weak_sink = tt.replace(pump_sink_a=tt.pump_sink_a * 0.9)
    trace = eventloop.run(weak_sink, N_INT, 0, False, 1, BAND, CODE, vtune, 0.0, 800)
    # a weak sink needs a longer UP pulse, so the divider settles late by about a tenth of the reset pulse
    settled = np.mean(trace.phase_error_s[-50:])
    assert settled == pytest.approx(tt.reset_pulse_s * 0.1 / 0.9, rel=0.05)


def test_pulse_charge_moves_the_lock_phase_by_its_share_of_the_sink(tt):
    vtune = model.lock_vtune(tt, BAND, N_INT)
    _, sink = model.pump_current(tt, CODE)
    # 0.2 fC left on vc at each pulse pair holds the divider late until the sink's extra UP time takes it back
    for charge in (0.2e-15, -0.1e-15):
        trace = eventloop.run(tt.replace(pulse_charge_c=charge), N_INT, 0, False, 1, BAND, CODE, vtune, 0.0, 800)
        settled = np.mean(trace.phase_error_s[-50:])
        assert settled == pytest.approx(charge / sink, rel=0.05)


def test_compiled_and_plain_python_agree_with_a_pulse_charge(tt):
    vtune = model.lock_vtune(tt, BAND, N_INT)
    charged = tt.replace(pulse_charge_c=0.3e-15)
    compiled = eventloop.run(charged, N_INT, 0, False, 1, BAND, CODE, vtune, 100e-12, 24)
    plain = eventloop.run(charged, N_INT, 0, False, 1, BAND, CODE, vtune, 100e-12, 24, plain=True)
    assert np.allclose(compiled.phase_error_s, plain.phase_error_s, rtol=0, atol=1e-15)


def test_modulus_sequence_carries_the_divider_latency():
    ratios = eventloop.division_ratios(21, 0x80000, True, 1, 8)
    assert ratios.tolist() == [21, 21, 21, 23, 20, 22, 21, 23]
    assert eventloop.division_ratios(21, 0x80000, True, 1, 5, first_division=3).tolist() == ratios[3:].tolist()
    assert eventloop.division_ratios(23, 0, False, 1, 4).tolist() == [21, 23, 23, 23]


def test_modulus_sequence_matches_the_logic_and_the_divider():
    # ring cycles in each division from the first divider edge after the logic's reset, counted on the whole
    # transistor deck at tt (N_int 21, frac 0x80000, seed 1)
    counted = [21, 21, 21, 23, 20, 22, 21, 23, 20, 22, 21, 23]
    assert eventloop.division_ratios(21, 0x80000, True, 1, 12).tolist() == counted

    # p that rtl/tb_mash.sv prints in periods 0 to 11 for N_int 19, frac 0xFFFFF, seed 1
    p = [5, 3, 4, 3, 6, 3, 4, 4, 4, 4, 4, 4]
    assert eventloop.division_ratios(19, 0xFFFFF, True, 1, 12).tolist() == [16 + value for value in p]
    assert eventloop.division_ratios(19, 0xFFFFF, True, 1, 9, first_division=3).tolist() == [
        16 + value for value in p[3:]]


def test_held_ratios_keep_the_reset_ratio_until_the_word_loads():
    ratios = eventloop.held_ratios(23, 10)
    assert list(ratios) == [21, 21, 21, 21, 23, 23, 23, 23, 23, 23]


def test_released_ratios_follow_the_seed_after_the_synchroniser():
    count = 200
    ratios = eventloop.released_ratios(22, 0x3F00F, True, 0x00401, count)
    after_reset = mash.division_ratios(22, 0x3F00F, 0x00401, count, True)
    # two synchroniser edges and the seed load hold n_int, then the sequence from the seed runs
    assert list(ratios[:3]) == [22, 22, 22]
    assert list(ratios[3:]) == list(after_reset[1:count - 2])
    assert len(set(ratios[4:])) > 1


def test_released_ratios_in_integer_mode_stay_at_n_int():
    assert set(eventloop.released_ratios(19, 0x80000, False, 1, 50)) == {19}


def test_sequencer_releases_the_modulator_at_the_close():
    from stofrac.models import sequence

    p = model.nominal("tt")
    sequencer = sequence.Sequencer(p, 21, 0x80000, True, 1, 4000)
    sequencer.loop.set_filter(0.0, 0.0, 0.0, v_cal=0.0)
    sequencer.loop.state[eventloop.PHASE] = -1e-9
    sequencer.start(max_windows=16)
    ratios = sequencer.loop.ratios
    released = eventloop.released_ratios(21, 0x80000, True, 1, 300)
    starts = [d for d in range(ratios.shape[0] - 300) if np.array_equal(ratios[d:d + 300], released)]
    assert len(starts) == 1
    # every division before the release takes n_int, and the release comes at the close
    assert set(ratios[:starts[0]]) == {21}
    seen = int(sequencer.loop.trace.divisions[:sequencer.close_cycle].sum())
    assert abs(starts[0] - seen) <= 2
