import math
import re
from pathlib import Path

import numpy as np
import pytest

from stofrac.models import model, sequence


@pytest.fixture(scope="module")
def tt():
    return model.nominal("tt")


def scaled(p, factor):
    return p.replace(ring_frequency_hz=p.ring_frequency_hz * factor)


def fixed_ring(p, frequency):
    return p.replace(ring_frequency_hz=np.full_like(p.ring_frequency_hz, frequency))


def test_target_count():
    assert sequence.target_count(21, 0x80000, True) == 344
    assert sequence.target_count(21, 0x80000, False) == 336
    assert sequence.target_count(19, 0x07FFF, True) == 304
    assert sequence.target_count(19, 0x08000, True) == 305
    assert sequence.target_count(23, 0xFFFFF, True) == 384


def test_thresholds_and_trim_code():
    assert sequence.THRESHOLDS[0] == round(4096 * 1.11**0.5) == 4315
    assert sequence.THRESHOLDS[14] == round(4096 * 1.11**14.5)
    target = 344
    for code in range(16):
        ratio = 4096 * 1.11**code
        delta = target * model.TRIM_K / ratio
        assert sequence.trim_code(target, delta) == code
    threshold = sequence.THRESHOLDS[5]
    assert sequence.trim_code(1, 1, trim_k=threshold) == 6
    assert sequence.trim_code(1, 1, trim_k=threshold - 1) == 5
    assert sequence.trim_code(344, 10**6) == 0


def test_trim_window_finds_both_edges():
    # a span that rises as k / 2000 times 4 MHz, spread 0.8 to 1.2: inside the row from 1750 to 2166
    def span(k):
        return 0.8 * 4e6 * k / 2000, 1.2 * 4e6 * k / 2000

    assert sequence.trim_window(span) == (1750, 2166)
    assert sequence.trim_constant((1750, 2166)) == round((1750 * 2166) ** 0.5) == 1947


def test_trim_window_refuses_a_spread_wider_than_the_row():
    def span(k):
        return 0.5 * 4e6 * k / 2000, 1.5 * 4e6 * k / 2000

    with pytest.raises(ValueError, match="no constant"):
        sequence.trim_window(span)
    # the lowest reaches 2.8 MHz from 2800 on, the highest leaves 5.2 MHz above 1733
    assert sequence.trim_edges(span) == (2800, 1733)


def test_trim_constant_is_an_integer_in_range():
    assert isinstance(model.TRIM_K, int)
    assert 4095 * sequence.THRESHOLDS[0] > 400 * model.TRIM_K


def test_count_of_a_fixed_ring(tt):
    # 5.12 GHz over 256 cycles of 4 ns is 5242.88 ring cycles, so 327 or 328 edges of ring/16
    ring = fixed_ring(tt, 5.12e9)
    sequencer = sequence.Sequencer(ring, 21, 0, False, 1, 2000)
    sequencer.hold(37)
    counts = [sequencer.count("fixed", sequence.COUNT_CYCLES, 3, sel=0) for _ in range(4)]
    assert set(counts) <= {327, 328}
    gain = sequencer.count("fixed", sequence.GAIN_CYCLES, 3, sel=1)
    assert gain in (655, 656)


def test_mid_range_ring_locks_in_2855_cycles(tt):
    start = sequence.cold_start(tt, 21)
    names = [name for _, name in start.steps]
    assert "fifth step" not in names and "end band" not in names
    assert not start.cal_fail
    assert start.lock_cycle == 2855
    assert start.lock_time_s == pytest.approx(11.42e-6)
    assert start.close_cycle == 64 + 4 * 272 + 2 * 528 + 16
    # new codes follow each count's eight-cycle hand-back
    changes = dict((name, cycle) for cycle, name in start.steps)
    assert changes["band 8"] == 72 and changes["band 4"] == 344 and changes["band 1"] == 888
    assert changes["gain A"] == 1160 and changes["gain B"] == 1688 and changes["close"] == 2216
    assert changes["lock detect"] == 2599
    assert start.windows == [0, 0, 0, 0]
    vtune = model.lock_vtune(tt, start.band, 21)
    assert abs(start.trace.vtune_v[-1] - vtune) < 2e-3
    assert [count[1] for count in start.counts[:4]] == [8, 4 if start.counts[0][3] <= 336 else 12,
                                                          start.counts[2][1], start.counts[3][1]]


def test_band_search_picks_the_nearer_band(tt):
    start = sequence.cold_start(tt, 21)
    target = 336
    frequencies = {band: model.ring_frequency(tt, band, tt.v_m) for band in range(16)}
    nearest = min(frequencies, key=lambda band: abs(frequencies[band] * 256 / 16 / 250e6 - target))
    assert start.band == nearest


def test_fifth_step_adds_272_cycles():
    ss = model.nominal("ss")
    start = sequence.cold_start(ss, 24)
    names = [name for _, name in start.steps]
    assert "fifth step" in names and "end band" not in names
    assert start.lock_cycle == 2855 + 272
    assert not start.cal_fail


@pytest.mark.parametrize("factor, band, sel", [(0.45, 0, 3), (2.5, 15, 4)])
def test_ring_out_of_reach_fails_calibration(tt, factor, band, sel):
    start = sequence.cold_start(scaled(tt, factor), 21, max_windows=12)
    assert start.cal_fail
    assert start.lock_cycle is None and math.isinf(start.lock_time_s)
    assert start.band == band
    assert start.trim == sequence.TRIM_RESET
    end = [count for count in start.counts if count[0] == "end band"]
    assert len(end) == 1 and end[0][1] == band and end[0][2] == sel


def test_end_band_that_reaches_does_not_fail(tt):
    # band 0 is too slow at V_M but reaches the target at the low window edge
    target_hz = 21 * 250e6
    factor = target_hz / model.ring_frequency(tt, 0, tt.v_m) * 0.985
    ring = scaled(tt, factor)
    assert model.ring_frequency(ring, 0, ring.v_low) > target_hz
    start = sequence.cold_start(ring, 21)
    assert [count[0] for count in start.counts].count("end band") == 1
    assert not start.cal_fail
    assert start.lock_cycle == 2855 + 2 * 272


def test_cold_filter_and_precharged_filter_agree(tt):
    # the precharge has its own tap, so C1 from 0 V moves no count by more than the gate's one edge
    cold = sequence.cold_start(tt, 24, c1_v=0.0)
    warm = sequence.cold_start(tt, 24, c1_v=tt.v_m)
    assert cold.band == warm.band and cold.lock_cycle == warm.lock_cycle == 2855
    assert all(abs(a[3] - b[3]) <= 1 for a, b in zip(cold.counts, warm.counts))
    assert abs(cold.trim - warm.trim) <= 1
    assert cold.trace.vc_v[0] == 0.0 and abs(cold.trace.vc_v[sequence.RESET_CYCLES + 1000] - tt.v_m) < 5e-3


def test_fractional_cold_start_holds_lock(tt):
    start = sequence.cold_start(tt, 21, 0x80000, True, hold_windows=20)
    assert start.lock_cycle == 2855
    assert not start.lol


def test_worst_loops_in_both_orders():
    a = {"phase_margin_deg": 60.0, "bandwidth_hz": 4.5e6}
    b = {"phase_margin_deg": 65.0, "bandwidth_hz": 3.2e6}
    for loops in ([a, b], [b, a]):
        margin, bandwidth = sequence.worst_loops(loops)
        assert margin is a and bandwidth is b


def test_cases_either_side_of_a_count_change():
    for target in (304, 317, 319, 352, 383):
        below, above = sequence.boundary_cases(target)
        assert sequence.target_count(*below) == target and sequence.target_count(*above) == target + 1
        assert sequence.case_n(above) - sequence.case_n(below) == pytest.approx(2**-20)
        assert sequence.target_count(*sequence.target_case(target)) == target
    # the sixteenth step turns the count to the next whole N
    assert sequence.boundary_cases(319) == ((19, 0xF7FFF, True), (19, 0xF8000, True))
    assert sequence.target_case(320) == (20, 0, False)


def test_quarters_span_the_range():
    ns = [sequence.case_n(case) for case in sequence.QUARTER_CASES]
    assert ns[0] == 19 and ns[-1] == 24 and len(ns) == 21
    assert np.allclose(np.diff(ns), 0.25)
    assert sequence.QUARTER_CASES[0] == (19, 0, False) and sequence.QUARTER_CASES[10] == (21, 0x80000, True)


def test_band_changes_are_where_the_search_turns(tt):
    changes = sequence.band_changes(tt)
    assert changes
    for target in changes:
        assert sequence.searched_band(tt, target) == sequence.searched_band(tt, target + 1) + 1
    # no change is missed between the quarters either side
    first, last = sequence.target_count(19), sequence.target_count(24)
    bands = {target: sequence.searched_band(tt, target) for target in (first, last)}
    assert bands[first] - bands[last] == len(changes)
    cases = sequence.row_cases(tt)
    assert set(sequence.QUARTER_CASES) <= set(cases)
    for target in changes:
        assert set(sequence.boundary_cases(target)) <= set(cases)
    assert len(cases) == len(sequence.QUARTER_CASES) + 2 * len(changes)
    assert [sequence.case_n(case) for case in cases] == sorted(sequence.case_n(case) for case in cases)


def test_span_names_the_least_and_the_most(tt):
    figures = sequence.loop_figures(tt, sequence.QUARTER_CASES[:5])
    bandwidths = [loop["bandwidth_hz"] for loop in figures["loops"]]
    assert figures["least_case"]["bandwidth_hz"] == min(bandwidths)
    assert figures["most_case"]["bandwidth_hz"] == max(bandwidths)
    assert len(sequence.row_loops(figures["loops"], sequence.QUARTER_CASES[:1])) == 2
    with pytest.raises(ValueError):
        sequence.row_loops(figures["loops"], sequence.ROW_CASES)


def test_rows_at_tt(tt):
    figures = sequence.loop_figures(tt, sequence.ROW_CASES)
    assert len(figures["loops"]) == 6
    assert figures["phase_margin_deg"] == min(loop["phase_margin_deg"] for loop in figures["loops"])
    assert 2.8 < figures["bandwidth_mhz"] < 5.2
    # a higher I_cal widens the gain step, so the trim picks the same or a lower level
    low, high = figures["loops"][0], figures["loops"][1]
    assert low["ical_error"] < 0 < high["ical_error"] and high["trim"] <= low["trim"]
    worst = figures["bandwidth_case"]
    assert figures["closed_loop_3db_mhz"] == worst["closed_loop_3db_hz"] / 1e6 > figures["bandwidth_mhz"]
    assert figures["peaking_db"] == worst["peaking_db"]
    assert {loop["kvco_source"] for loop in figures["loops"]} == {"interpolant"}
    lock_us, starts = sequence.lock_time_us(tt)
    assert lock_us == max(start.lock_time_s for start in starts) * 1e6
    assert lock_us < 15


def test_rows_take_the_measured_gain_at_their_lock_points(tt):
    figures = sequence.loop_figures(tt, sequence.ROW_CASES)
    points = sequence.lock_points(figures["loops"])
    assert len(points) == 3
    steeper = tt.replace(ring_lock_gains=[(band, vtune, 1.5 * model.ring_gain(tt, band, vtune))
                                          for band, vtune in points])
    again = sequence.loop_figures(steeper, sequence.ROW_CASES)
    for before, after in zip(figures["loops"], again["loops"]):
        assert after["kvco_source"] == "schematic"
        assert after["trim"] == before["trim"] and after["vtune"] == before["vtune"]
        assert after["kvco_hz_per_v"] == pytest.approx(1.5 * before["kvco_hz_per_v"], rel=1e-5)
        assert after["bandwidth_hz"] > 1.3 * before["bandwidth_hz"]


def test_lock_points_are_distinct_and_in_order():
    loops = [{"band": 15, "vtune": 0.36231}, {"band": 15, "vtune": 0.3623104}, {"band": 12, "vtune": 0.3401},
             {"band": 15, "vtune": 0.3401}]
    assert sequence.lock_points(loops) == [(15, 0.36231), (12, 0.3401), (15, 0.3401)]
    with pytest.raises(ValueError):
        sequence.lock_points([{"band": 3, "vtune": float("nan")}])


def test_timeline_follows_the_logic(tt):
    start = sequence.cold_start(tt, 21)
    timeline = start.timeline
    assert len(timeline["cal"]) == start.lock_cycle
    assert np.all(timeline["band"][:72] == 0) and timeline["band"][72] == 8
    assert np.all(timeline["sel"][1160:1688] == 1) and timeline["sel"][1159] == 0
    assert np.all(timeline["sel"][1688:2216] == 2) and np.all(timeline["sel"][2216:] == 0)
    assert timeline["code"][2220] == 7 and timeline["code"][2221] == start.trim
    assert np.all(timeline["cal"][:2224] == 1) and np.all(timeline["cal"][2224:] == 0)
    assert np.all(timeline["pre"] == timeline["cal"])


def test_ical_error_is_taken_from_the_design_ratio(tt):
    measured = tt.replace(v_a=tt.v_m - 0.084, v_b=tt.v_m + 0.084, delta_v=0.168, ical_ratio_error=0.05)
    low = sequence.with_ical_error(measured, -0.05)
    assert low.v_b - low.v_a == pytest.approx(0.16 * 0.95)
    assert low.ical_ratio_error == -0.05
    high = sequence.with_ical_error(tt, 0.05)
    assert high.v_b - high.v_a == pytest.approx(0.168) and high.v_m == tt.v_m


# failure paths

DETECT = 2599
TIMEOUT = sequence.LOCK_TIMEOUT_WINDOWS * sequence.WINDOW_CYCLES
BAND_15 = 0x10 | 15


def test_lock_timeout_matches_the_logic():
    text = (Path(__file__).resolve().parent.parent / "rtl" / "stofrac_sequencer.sv").read_text()
    found = re.findall(r"localparam int unsigned LOCK_TIMEOUT_WINDOWS = (\d+);", text)
    assert found == [str(sequence.LOCK_TIMEOUT_WINDOWS)]


def test_normal_start_is_unchanged_by_auto_recal(tt):
    plain = sequence.cold_start(tt, 21)
    recal = sequence.cold_start(tt, 21, auto_recal=True)
    assert recal.lock_cycle == plain.lock_cycle == 2855
    assert recal.restarts == [] and recal.lock_fail_cycle is None
    assert not recal.timeline["irq"].any()


def test_pulled_ring_raises_a_lock_failure(tt):
    start = sequence.cold_start(tt, 21, pull_hz=1.025 * 21 * 250e6, until=DETECT + TIMEOUT + 640)
    assert start.lock_cycle is None and start.restarts == []
    assert start.lock_fail_cycle == DETECT + TIMEOUT + 1
    irq = start.timeline["irq"]
    assert not irq[:DETECT + TIMEOUT + 2].any() and irq[DETECT + TIMEOUT + 2:].all()


def test_auto_recal_calibrates_again_once(tt):
    until = 2 * (DETECT + TIMEOUT + 1) + 1280
    start = sequence.cold_start(tt, 21, auto_recal=True, pull_hz=1.025 * 21 * 250e6, until=until)
    assert start.restarts == [(DETECT + TIMEOUT + 1, "lock timeout")]
    assert start.recalibrations == 1
    assert start.lock_cycle is None and not start.cal_fail
    names = [name for _, name in start.steps]
    assert names.count("lock failure") == 2 and names.count("reset") == 2


def test_recalibration_locks_when_the_ring_recovers(tt):
    start = sequence.cold_start(tt, 21, auto_recal=True, pull_hz=1.025 * 21 * 250e6, pull_closes=1,
                                until=DETECT + TIMEOUT + 1 + 2855 + 128)
    assert start.restarts == [(DETECT + TIMEOUT + 1, "lock timeout")]
    assert start.lock_cycle == DETECT + TIMEOUT + 1 + 2855
    assert start.lock_fail_cycle == DETECT + TIMEOUT + 1


@pytest.mark.parametrize("factor", [0.45, 2.5])
def test_cal_fail_stops_auto_recal(tt, factor):
    start = sequence.cold_start(scaled(tt, factor), 21, auto_recal=True, until=5000)
    assert start.cal_fail and start.restarts == []
    detect = max(cycle for cycle, name in start.steps if name == "lock detect")
    assert start.lock_fail_cycle == detect + TIMEOUT + 1
    first_flag = int(np.argmax(start.timeline["irq"]))
    assert 0 < first_flag < detect


def test_forced_band_is_flagged_without_recalibration(tt):
    start = sequence.cold_start(tt, 24, auto_recal=True, override=BAND_15, until=4500)
    assert start.cal_fail and start.restarts == []
    assert np.all(start.timeline["band"] == 15)
    assert all(value < sequence.target_count(24) for _, _, _, value in start.counts[:6])
    assert start.lock_fail_cycle == DETECT + 2 * 272 + TIMEOUT + 1


def test_override_change_restarts_calibration(tt):
    events = [(1400, BAND_15), (1700, sequence.OVERRIDE_RESET)]
    start = sequence.cold_start(tt, 21, events=events, until=1701 + 2855 + 64)
    assert start.restarts == [(1401, "override"), (1701, "override")]
    band = start.timeline["band"]
    assert band[1400] != 15 and np.all(band[1401:1701] == 15) and band[1701] == 0
    # the gain A gate was open from 1168 and closed at the restart, and its count still came back
    assert start.counts[4][0] == "gain A, cut short"
    assert start.lock_cycle == 1701 + 2855 and start.lock_fail_cycle is None


def test_override_after_close_restarts_nothing(tt):
    start = sequence.cold_start(tt, 21, auto_recal=True, events=[(2400, BAND_15)], until=DETECT + TIMEOUT + 640)
    assert start.restarts == []
    assert start.lock_fail_cycle == DETECT + TIMEOUT + 1
    assert start.timeline["band"][2401] == 15
