import numpy as np
import pytest

from stofrac.models import model
from stofrac.measurements import spice
from stofrac.benches import bench

CORNER = {"header": "/kit/header.sp", "netlist": "/run/cells.sp", "wire": "0.15f", "name": "ss", "vdd": 0.665}


def test_the_deck_gets_the_corner_after_its_title_and_the_codes_in_its_params():
    text = bench.fill("ring", CORNER, {"band": 11, "vtune": 0.3125})
    lines = text.splitlines()
    assert lines[0].startswith("ring frequency")
    assert lines[1:3] == [".include /kit/header.sp", ".include /run/cells.sp"]
    assert ".param band=11" in lines
    assert ".param vtune=0.3125" in lines
    assert ".param cw=0.15f" in lines
    # bit0 = {band-2*floor(band/2)} keeps its expression
    assert any(line.startswith(".param bit0={band-2*floor(band/2)}") for line in lines)


def test_one_param_of_several_on_a_line_is_replaced():
    text = bench.fill("divider_latency", CORNER, {"p": 11, "fin": "4.75g"})
    assert ".param p=11" in text and ".param fin=4.75g" in text
    assert ".param tedge=15p" in text


def test_a_missing_deck_fails():
    with pytest.raises(spice.SimulationError):
        bench.fill("nodeck", CORNER)


def test_a_value_without_its_param_fails():
    with pytest.raises(ValueError, match="code"):
        bench.fill("detector", CORNER, {"code": 3})


def test_figures_are_read_from_the_log():
    log = "Circuit: ring\nfrequency_ghz = 5.375000e+00\nreached = 1\ncpu_s = 2.1\n"
    assert bench.parse(log, ["frequency_ghz"]) == {"frequency_ghz": 5.375}
    assert bench.parse("  v_m_v = 0.3248\n", ["v_m_v"]) == {"v_m_v": 0.3248}


@pytest.mark.parametrize("log", [
    "cpu_s = 2.1\n",                                 # line missing
    "frequency_ghz = 5.3x75\n",                      # garbled number
    "frequency_ghz = \n",                            # no number
    "frequency_ghz = 5.375\nfrequency_ghz = 5.1\n",  # printed twice, differently
    "frequency_ghz = 5.375\nreached = 0\n",          # stopped early
])
def test_a_missing_or_garbled_line_fails(log):
    with pytest.raises(ValueError):
        bench.parse(log, ["frequency_ghz"])


@pytest.mark.parametrize("values, worst", [([1.0, -4.0, 3.0], -4.0), ([-1.0, 4.0, -3.0], 4.0), ([2.5], 2.5)])
def test_worst_signed_keeps_the_sign_in_either_order(values, worst):
    assert bench.worst_signed(values) == worst
    assert bench.worst_signed(values[::-1]) == worst


def test_worst_signed_refuses_nothing_and_nan():
    with pytest.raises(ValueError):
        bench.worst_signed([])
    with pytest.raises(ValueError):
        bench.worst_signed([1.0, float("nan")])


def levels(codes, scale):
    # source 0.2 % above the sink, about a mean of scale * 17 uA * 1.11^(code - 7)
    means = [scale(code) * 17e-6 * 1.11 ** (code - 7) for code in codes]
    return {"code": list(codes), "source_a": [mean * 1.001 for mean in means],
            "sink_a": [mean * 0.999 for mean in means]}


def test_the_calibration_current_against_levels_on_their_design_ratio():
    ical, error = bench.calibration_current({"ical_ua": 17.0}, levels(range(16), lambda code: 1.0))
    assert ical == pytest.approx(17e-6, rel=1e-12)
    assert error == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("codes", [[0, 7, 15], [15, 7, 0]])
def test_the_calibration_current_takes_the_worst_level_in_either_order(codes):
    # code 0 3 % high and code 15 2 % low against I_cal: the worst is +3 %, in whichever order the runs come
    offsets = {0: 1.03, 7: 1.0, 15: 0.98}
    _, error = bench.calibration_current({"ical_ua": 17.0}, levels(codes, offsets.get))
    assert error == pytest.approx(0.03, rel=1e-9)
    # a current twice as large reads the pump 50 % low, not 100 % high
    _, error = bench.calibration_current({"ical_ua": 34.0}, levels([7], lambda code: 1.0))
    assert error == pytest.approx(-0.5, rel=1e-9)


@pytest.mark.parametrize("ical", [{"ical_ua": 0.0}, {"ical_ua": -17.0}, {"ical_ua": float("nan")}, {}])
def test_a_calibration_current_that_is_no_current_or_missing_fails(ical):
    with pytest.raises((ValueError, KeyError)):
        bench.calibration_current(ical, levels([7], lambda code: 1.0))


def test_levels_and_codes_of_unequal_length_fail():
    short = levels([0, 7], lambda code: 1.0)
    short["code"] = [0, 7, 15]
    with pytest.raises(ValueError):
        bench.calibration_current({"ical_ua": 17.0}, short)


def test_the_monitor_count_of_a_known_ring():
    # 5.375 GHz over 256 reference cycles of 4 ns is 344 counts of ring/16
    assert bench.count(5.375e9, 256) == 344
    assert bench.count(5.375e9 - 1e6, 256) == 343
    assert bench.count(5.375e9, 512) == 688


def ring_of_bands(frequencies):
    return lambda band: bench.count(frequencies[band], 256)


@pytest.mark.parametrize("band4, band5, chosen", [(5.5e9, 5.3e9, 5), (5.4e9, 5.2e9, 4)])
def test_band_search_finds_the_nearer_band(band4, band5, chosen):
    # counts 352 and 339 put 344 nearer band 5; counts 345 and 332 put it nearer band 4
    frequencies = [band4 * 1.04**(4 - band) for band in range(5)] + [band5 / 1.04**(band - 5) for band in range(5, 16)]
    assert bench.band_search(ring_of_bands(frequencies), 344) == chosen


def test_band_search_takes_the_end_bands():
    assert bench.band_search(ring_of_bands([5.0e9 / 1.085**band for band in range(16)]), 344) == 0
    assert bench.band_search(ring_of_bands([20e9 / 1.085**band for band in range(16)]), 344) == 15


def test_band_search_order_of_trials():
    trials = []
    frequencies = [7.6e9 / 1.085**band for band in range(16)]

    def counted(band):
        trials.append(band)
        return bench.count(frequencies[band], 256)

    bench.band_search(counted, 344)
    assert trials == [8, 4, 6, 5]


def test_lock_point_of_a_straight_ring():
    def ring(vtune):
        return 5.375e9 - 3e9 * (vtune - 0.3)

    vtune, gain = bench.lock_point(ring, [(0.245, ring(0.245)), (0.405, ring(0.405))], 5.375e9)
    assert vtune == pytest.approx(0.3)
    assert gain == pytest.approx(3e9)
    with pytest.raises(spice.SimulationError):
        bench.lock_point(ring, [(0.245, 5e9), (0.405, 5.2e9)], 5.375e9)


class RingRuns:
    # a ring of bands 8.5 % apart, 5.375 GHz in band 7 at 0.3 V, falling 3 GHz/V in every band
    def __init__(self):
        self.labels = []

    def many(self, jobs):
        self.labels += [job[2] for job in jobs]
        return [{"frequency_ghz": 5.375 * 1.085 ** (7 - job[1]["band"]) - 3 * (job[1]["vtune"] - 0.3)}
                for job in jobs]


def test_the_ring_runs_each_point_once_and_answers_in_order():
    runs = RingRuns()
    ring = bench.Ring(runs)
    first = ring.many([(7, 0.3), (8, 0.3), (7, 0.3000001)])
    assert first[0] == first[2] == pytest.approx(5.375e9)
    assert first[1] == pytest.approx(5.375e9 / 1.085)
    assert ring(8, 0.3) == first[1] and ring(7, 0.2) == pytest.approx(5.675e9)
    assert runs.labels == [bench.ring_job(7, 0.3)[2], bench.ring_job(8, 0.3)[2], bench.ring_job(7, 0.2)[2]]


def test_the_preset_is_the_logics_band_search_gain_counts_and_trim():
    from stofrac.models import sequence

    taps = {"v_m": 0.3, "v_a": 0.22, "v_b": 0.38}
    ring = bench.Ring(RingRuns())
    target = sequence.target_count(21, 0x80000, True)
    chosen = bench.preset(ring, taps, target, 5.375e9)
    assert chosen["band"] == bench.band_search(lambda band: bench.count(ring(band, 0.3), bench.COUNT_CYCLES), target)
    delta = bench.count(ring(chosen["band"], 0.22), bench.GAIN_CYCLES) - bench.count(ring(chosen["band"], 0.38),
                                                                                    bench.GAIN_CYCLES)
    assert chosen["delta"] == delta > 0
    assert chosen["trim"] == sequence.trim_code(target, delta)
    # in band 7 the straight ring reaches 5.375 GHz at 0.3 V, with 3 GHz/V between the gain points
    assert chosen["band"] == 7
    assert chosen["vtune"] == pytest.approx(0.3, abs=1e-9) and chosen["gain"] == pytest.approx(3e9)
    assert "vtune" not in bench.preset(ring, taps, target)


def test_the_ring_grid_holds_the_window_and_the_taps():
    taps = {"v_low": 0.217, "v_a": 0.2448, "v_m": 0.3098, "v_b": 0.4048, "v_high": 0.4341}
    steps = [round(value, 6) for value in np.linspace(0.2, 0.45, bench.GRID_POINTS)]
    assert bench.ring_grid(taps) == sorted(steps + [0.2448, 0.3098, 0.4048])
    # a tap within 2 mV of an even step is stood for by the step, and a tap outside the window is left out
    taps.update(v_a=steps[1] + 0.0015, v_b=0.4600)
    assert bench.ring_grid(taps) == sorted(steps + [0.3098])


def test_window_table_keeps_the_even_steps():
    steps = list(np.linspace(0.2, 0.45, bench.GRID_POINTS))
    grid = sorted(steps + [0.217, 0.3248, 0.4048])
    table = [[10.0 - band - 0.1 * index for index in range(len(grid))] for band in range(16)]
    vtune, kept = bench.window_table({"ring": {"vtune_v": grid, "frequency_hz": table}})
    assert list(vtune) == pytest.approx(steps)
    assert kept[0][0] == 10.0 and kept[0][-1] == pytest.approx(10.0 - 0.1 * (len(grid) - 1))


SEQUENCE = [21, 21, 21, 23, 20, 22, 21, 23, 20, 22, 21, 23, 20, 22, 21, 23, 20, 22]


@pytest.mark.parametrize("true_offset, counted", [(3, 2), (2, 3), (2, 2)])
def test_the_modulus_sequence_is_aligned_on_the_counted_divisions(true_offset, counted):
    counts = SEQUENCE[true_offset:true_offset + 12]
    assert bench.modulus_alignment(counts, lambda offset: SEQUENCE[offset:offset + 12], counted) == true_offset


def test_a_modulus_sequence_that_matches_nowhere_fails():
    with pytest.raises(ValueError):
        bench.modulus_alignment([24] * 12, lambda offset: SEQUENCE[offset:offset + 12], 2)
    with pytest.raises(ValueError):
        bench.modulus_alignment(SEQUENCE[:4], lambda offset: SEQUENCE[offset:offset + 4], 0)


# ring gain at the lock points

def straight_parameters(slope=-6e9):
    from stofrac.models import model

    p = model.nominal("tt")
    grid = np.asarray(p.ring_vtune_v)
    return p.replace(ring_frequency_hz=np.array([5.4e9 * 1.085**-band + slope * (grid - 0.325) for band in range(16)]))


def record(band, vtune, gain, step=5e-3, at=5.4e9):
    return {"band": band, "vtune_v": vtune, "vtune_low_v": round(vtune - step, 6),
            "vtune_high_v": round(vtune + step, 6), "frequency_low_hz": at - gain * step,
            "frequency_high_hz": at + gain * step}


def test_lock_point_runs_are_either_side_and_run_once():
    assert bench.LOCK_STEP_V == 10e-3
    jobs = bench.lock_point_jobs([(15, 0.3623), (12, 0.3401), (15, 0.3823)])
    assert list(jobs) == [(15, 0.3523), (15, 0.3723), (12, 0.3301), (12, 0.3501), (15, 0.3923)]
    deck, values, label = jobs[(15, 0.3723)]
    assert deck == "ring" and values == {"band": 15, "vtune": 0.3723, "pace": 1}
    assert label == "ring_lock_b15_v372300"
    assert len({job[2] for job in jobs.values()}) == len(jobs)


def test_lock_point_records_take_the_pair_in_order():
    frequency = {(15, 0.3523): 5.10e9, (15, 0.3723): 5.01e9}
    (point,) = bench.lock_point_records([(15, 0.3623)], frequency)
    assert point["frequency_low_hz"] == 5.10e9 and point["frequency_high_hz"] == 5.01e9
    from stofrac.models import fit

    assert fit.lock_point_gain(point) == pytest.approx(-4.5e9)
    with pytest.raises(KeyError):
        bench.lock_point_records([(14, 0.3623)], frequency)


def test_slope_agreement_of_a_known_ring():
    p = straight_parameters(-6e9)
    rows, worst = bench.slope_agreement(p, [record(7, 0.33, -6e9), record(3, 0.30, -6e9)])
    assert [row["difference_pct"] for row in rows] == pytest.approx([0.0, 0.0], abs=1e-9)
    assert worst == pytest.approx(0.0, abs=1e-9)

    # a schematic twice as steep, or of the other sign, is far off
    _, twice = bench.slope_agreement(p, [record(7, 0.33, -12e9)])
    assert twice == pytest.approx(50.0)
    _, swapped = bench.slope_agreement(p, [record(7, 0.33, 6e9)])
    assert swapped == pytest.approx(200.0)
    rows, _ = bench.slope_agreement(p, [record(7, 0.33, -5e9)])
    assert rows[0]["difference_pct"] == pytest.approx(20.0)
    assert rows[0]["measured_hz_per_v"] == pytest.approx(-5e9)
    assert rows[0]["model_hz_per_v"] == pytest.approx(-6e9)


@pytest.mark.parametrize("order", [1, -1])
def test_slope_agreement_takes_the_worst_in_either_order(order):
    p = straight_parameters(-6e9)
    points = [record(7, 0.33, -6e9 / 1.02), record(5, 0.31, -6e9 / 0.95), record(9, 0.35, -6e9 / 1.01)][::order]
    _, worst = bench.slope_agreement(p, points)
    assert worst == pytest.approx(5.0)


def test_slope_agreement_without_points_or_with_garbled_ones_fails():
    p = straight_parameters()
    with pytest.raises(ValueError):
        bench.slope_agreement(p, [])
    garbled = record(7, 0.33, -6e9)
    del garbled["frequency_high_hz"]
    with pytest.raises(ValueError):
        bench.slope_agreement(p, [garbled])
    reversed_pair = record(7, 0.33, -6e9)
    reversed_pair["vtune_low_v"], reversed_pair["vtune_high_v"] = reversed_pair["vtune_high_v"], 0.325
    with pytest.raises(ValueError):
        bench.slope_agreement(p, [reversed_pair])


def spur_measurements():
    return {"pump": {"code": list(range(16)), "source_a": [10e-6 + 1e-6 * code for code in range(16)],
                     "sink_a": [12e-6 + 1e-6 * code for code in range(16)]}}


def test_spur_cases_take_each_lock_point_once_at_its_highest_trim():
    loops = [{"band": 3, "vtune": 0.3129, "trim": 7, "n": 19, "kvco_hz_per_v": -6.5e9},
             {"band": 3, "vtune": 0.3129, "trim": 8, "n": 19, "kvco_hz_per_v": -6.5e9},
             {"band": 0, "vtune": 0.3286, "trim": 8, "n": 24, "kvco_hz_per_v": -7.7e9}]
    for order in (loops, loops[::-1]):
        cases = {case["band"]: case for case in bench.spur_cases(order, spur_measurements())}
        assert sorted(cases) == [0, 3]
        assert cases[3]["trim"] == 8
        assert cases[3]["current_a"] == pytest.approx(19e-6)
        assert cases[0]["gain_hz_per_v"] == -7.7e9


def test_spur_record_reads_the_analysed_cycles():
    period = 1 / bench.REFERENCE_HZ
    time = np.arange(0.0, bench.SPUR_FIRST_S + bench.SPUR_CYCLES * period, 1e-12)
    # a ripple in the first cycles only must not count
    early = np.where(time < bench.SPUR_FIRST_S + 2 * period, 1e-3, 0.0)
    run = {"time": time, "v(vtune)": 0.33 + 50e-6 * np.cos(2 * np.pi * time / period) * (1 + early * 1e3),
           "charge_c": 0.019e-15}
    case = {"band": 0, "vtune": 0.33, "trim": 8, "n": 24, "gain_hz_per_v": -7.0e9, "current_a": 19e-6}
    record = bench.spur_record(case, 10e-12, run)
    assert record["ripple_v"][0] == pytest.approx(50e-6, rel=1e-3)
    assert record["harmonic"] == 1
    assert record["spur_dbc"] == pytest.approx(20 * np.log10(7e9 * 50e-6 / bench.REFERENCE_HZ / 2), abs=0.01)
    assert record["residual_s"] == pytest.approx(1e-12)


class SpurRuns:
    """Ripple runs of a pump whose charge falls 1 fC for every 10 ps of lag, from a zero-lag charge set by seed."""

    def __init__(self, zero_charge):
        self.zero_charge = zero_charge
        self.calls = []

    def spurs(self, jobs):
        period = 1 / bench.REFERENCE_HZ
        results = []
        for values, label, seed in jobs:
            self.calls.append((values, label, seed))
            time = np.arange(0.0, values.get("first", bench.SPUR_FIRST_S) + values["cycles"] * period, 2e-12)
            charge = self.zero_charge[seed] - 1e-15 * values["offset"] / 10e-12
            results.append({"charge_c": charge, "time": time,
                            "v(vtune)": values["vlock"] + 20e-6 * np.cos(2 * np.pi * time / period)})
        return results


@pytest.mark.parametrize("reverse", [False, True])
def test_seeds_are_ranked_on_coarse_screens_and_the_chosen_one_is_run_again_at_the_full_step(reverse):
    zero_charge = {None: 0.5e-15, **{seed: 0.1e-15 * seed for seed in bench.SPUR_SEEDS}}
    # the largest offset in magnitude is negative and lies at either end of the seeds
    chosen = 1 if reverse else 16
    zero_charge[chosen] = -2.5e-15
    runs = SpurRuns(zero_charge)
    loops = [{"band": 2, "vtune": 0.2816, "trim": 7, "n": 21.5, "kvco_hz_per_v": -6.3e9}]
    records = bench.reference_spur(runs, spur_measurements(), loops)

    ranked = [call for call in runs.calls if "_rank_" in call[1]]
    assert sorted(call[2] for call in ranked) == list(bench.SPUR_SEEDS)
    assert all(call[0]["tstep"] == bench.SPUR_RANK_STEP_S and call[0]["first"] == bench.SPUR_RANK_FIRST_S
               for call in ranked)
    again = [call for call in runs.calls if call[2] == chosen and "_rank_" not in call[1]]
    assert [call[1].split("_")[1] for call in again] == ["zero", "guess", "lock"]
    assert all("tstep" not in call[0] and "first" not in call[0] for call in again)
    assert records[-1]["seed"] == chosen
    assert records[-1]["offset_s"] == pytest.approx(-25e-12)


def test_the_charge_run_is_the_spurs_zero_lag_run_and_runs_once():
    zero_charge = {None: 0.5e-15, **{seed: 0.1e-15 * seed for seed in bench.SPUR_SEEDS}}
    runs = SpurRuns(zero_charge)
    ripple = bench.RippleRuns(runs)
    loops = [{"band": 2, "vtune": 0.2816, "trim": 7, "n": 21.5, "kvco_hz_per_v": -6.3e9},
             {"band": 0, "vtune": 0.3286, "trim": 8, "n": 24, "kvco_hz_per_v": -7.7e9}]
    charge = bench.pulse_charge(ripple, bench.charge_case(loops))
    records = bench.reference_spur(ripple, spur_measurements(), loops)

    zero = [call for call in runs.calls if call[2] is None and call[0]["offset"] == 0.0]
    assert [(call[0]["band"], call[1]) for call in zero] == [(2, "refspur_zero_charge"), (0, "refspur_zero_b00_t08")]
    assert charge["charge_c"] == pytest.approx(0.5e-15)
    # both nominal cases still reach their static offset, 5 ps for 0.5 fC at 1 fC per 10 ps
    assert [record["offset_s"] for record in records[:2]] == pytest.approx([5e-12, 5e-12])


class FailingSpurRuns:
    def __init__(self):
        self.calls = 0

    def spurs(self, jobs):
        self.calls += 1
        raise spice.SimulationError("refspur run: the deck printed no charge_fc")


def test_ripple_runs_keep_the_order_and_run_each_values_and_seed_once():
    runs = SpurRuns({None: 0.4e-15, 3: -0.2e-15})
    ripple = bench.RippleRuns(runs)
    low = {"code": 7, "band": 2, "vlock": 0.28, "offset": 0.0, "cycles": 2}
    high = {**low, "offset": 10e-12}
    for order in ([low, high], [high, low]):
        results = ripple.spurs([(values, "first", None) for values in order])
        assert [result["charge_c"] for result in results] == pytest.approx(
            [0.4e-15 - 1e-15 * values["offset"] / 10e-12 for values in order])
    seeded = ripple.spur(low, "seeded", 3)
    assert seeded["charge_c"] == pytest.approx(-0.2e-15)
    assert len(runs.calls) == 3


def test_a_failed_ripple_run_fails_and_is_not_kept():
    runs = FailingSpurRuns()
    ripple = bench.RippleRuns(runs)
    values = {"code": 7, "band": 2, "vlock": 0.28, "offset": 0.0, "cycles": 2}
    for _ in range(2):
        with pytest.raises(spice.SimulationError):
            ripple.spur(values, "zero")
    assert runs.calls == 2 and not ripple.made


def test_the_ripple_deck_takes_the_screens_step_and_first_edge():
    text = bench.fill("refspur", CORNER, {"tstep": bench.SPUR_RANK_STEP_S, "first": bench.SPUR_RANK_FIRST_S})
    assert ".param tstep=5e-12" in text and ".param first=8e-10" in text
    assert ".tran 1p {stop} 0 {tstep}" in text


def charge_loops():
    return [{"band": 7, "vtune": 0.3271, "trim": 4, "n": 21.5}, {"band": 7, "vtune": 0.3271, "trim": 5, "n": 21.5},
            {"band": 9, "vtune": 0.3056, "trim": 6, "n": 19.0}, {"band": 6, "vtune": 0.3085, "trim": 3, "n": 24.0}]


@pytest.mark.parametrize("order", [1, -1])
def test_the_charge_is_measured_at_the_lock_point_of_21_5_at_its_highest_trim(order):
    case = bench.charge_case(charge_loops()[::order])
    assert case == {"band": 7, "trim": 5, "vtune": 0.3271, "n": 21.5}


def test_no_loop_at_21_5_or_one_outside_the_window_fails():
    with pytest.raises(ValueError, match="21.5"):
        bench.charge_case(charge_loops()[2:])
    outside = charge_loops()
    outside[1]["vtune"] = 0.47
    with pytest.raises(ValueError, match="window"):
        bench.charge_case(outside)


class ChargeRuns:
    def __init__(self, charge):
        self.charge = charge
        self.calls = []

    def spur(self, values, label, seed=None):
        self.calls.append((values, label, seed))
        if self.charge is None:
            raise spice.SimulationError("refspur run: the deck printed no charge_fc")
        return {"charge_c": self.charge, "time": np.zeros(2), "v(vtune)": np.zeros(2)}


def test_one_short_zero_lag_run_gives_the_charge_at_the_case():
    runs = ChargeRuns(-0.66e-15)
    case = bench.charge_case(charge_loops())
    assert bench.pulse_charge(runs, case) == {"charge_c": -0.66e-15, "code": 5, "vtune_v": 0.3271}
    ((values, label, seed),) = runs.calls
    assert values == {"code": 5, "band": 7, "vlock": 0.3271, "offset": 0.0, "cycles": bench.SPUR_SCREEN_CYCLES}
    assert seed is None and "zero" in label


def test_a_failed_charge_run_fails():
    with pytest.raises(spice.SimulationError):
        bench.pulse_charge(ChargeRuns(None), bench.charge_case(charge_loops()))


def test_the_measured_charge_reaches_the_model():
    from stofrac.models import fit

    p = model.nominal("tt")
    measurements = fit.measurements_from(p)
    case = bench.charge_case(charge_loops())
    measurements["pulse_charge"] = bench.pulse_charge(ChargeRuns(0.66e-15), case)
    fitted = fit.from_measurements(measurements)
    source, sink = model.pump_current(p, 5)
    assert fitted.pulse_charge_c == pytest.approx(0.66e-15 - (source - sink) * p.reset_pulse_s)
    assert "code 5, 0.3271 V" in fitted.source("pulse_charge_c")


def test_split_reason_follows_the_whole_deck_setting():
    assert bench.split_reason("tt", {}) == bench.SPLIT_CORNERS["tt"]
    assert bench.split_reason("tt", {"STOFRAC_WHOLE_DECK": ""}) == bench.SPLIT_CORNERS["tt"]
    assert bench.split_reason("tt", {"STOFRAC_WHOLE_DECK": "1"}) is None
    assert bench.split_reason("nokit_corner", {}) is None
    with pytest.raises(ValueError):
        bench.split_reason("tt", {"STOFRAC_WHOLE_DECK": "yes"})
