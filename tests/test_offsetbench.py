import math

import pytest

from stofrac.benches import offsetbench


def record(offset_ps, seed=None):
    return {"offset_s": offset_ps * 1e-12, "seed": seed}


def test_slope_of_known_runs():
    # 13.6 uA: 20 ps more lag takes 0.272 fC more off the filter
    assert offsetbench.charge_slope(0.0, 0.5e-15, 20e-12, 0.5e-15 - 0.272e-15) == pytest.approx(-13.6e-6)
    assert offsetbench.charge_slope(20e-12, 0.228e-15, 0.0, 0.5e-15) == pytest.approx(-13.6e-6)


def test_slope_must_fall():
    with pytest.raises(ValueError):
        offsetbench.charge_slope(0.0, 0.0, 20e-12, 0.272e-15)
    with pytest.raises(ValueError):
        offsetbench.charge_slope(10e-12, 0.1e-15, 10e-12, 0.2e-15)
    with pytest.raises(ValueError):
        offsetbench.charge_slope(0.0, math.nan, 20e-12, 0.1e-15)
    with pytest.raises(ValueError):
        offsetbench.charge_slope(0.0, None, 20e-12, 0.1e-15)


def test_offset_of_known_charge():
    # 0.68 fC left at zero lag by a 13.6 uA pump needs a 50 ps lag, and the sign follows the charge
    assert offsetbench.static_offset(0.68e-15, -13.6e-6) == pytest.approx(50e-12)
    assert offsetbench.static_offset(-0.68e-15, -13.6e-6) == pytest.approx(-50e-12)
    assert offsetbench.static_offset(0.68e-15, -27.2e-6) == pytest.approx(25e-12)


def test_offset_refuses_a_bad_slope():
    with pytest.raises(ValueError):
        offsetbench.static_offset(0.68e-15, 13.6e-6)
    with pytest.raises(ValueError):
        offsetbench.static_offset(math.inf, -13.6e-6)


def test_largest_by_magnitude_in_either_order():
    small, large, middle = record(+12.0, 1), record(-40.0, 2), record(+31.0, 3)
    assert offsetbench.largest([small, large, middle], 1) == [large]
    assert offsetbench.largest([middle, small, large], 1) == [large]
    assert offsetbench.largest([large, middle, small], 2) == [large, middle]
    assert offsetbench.largest([small, middle, large], 2) == [large, middle]


def test_largest_needs_enough_runs():
    with pytest.raises(ValueError):
        offsetbench.largest([record(1.0)], 3)
    with pytest.raises(ValueError):
        offsetbench.largest([], 1)


def test_points_cover_the_lock_range_once():
    locks = [{"n": 19, "band": 3, "trim": 5, "vtune": 0.3312},
             {"n": 21.5, "band": 7, "trim": 5, "vtune": 0.3001},
             {"n": 24, "band": 11, "trim": 8, "vtune": 0.3101}]
    points = offsetbench.offset_points(locks, 0.3086)
    keys = [(point["trim"], point["vtune"]) for point in points]
    assert len(keys) == len(set(keys)) == 7
    assert (5, 0.2786) in keys and (5, 0.3386) in keys
    assert (8, 0.2786) in keys and (8, 0.3386) in keys
    assert {(5, 0.3312), (5, 0.3001), (8, 0.3101)} <= set(keys)
    low = next(point for point in points if point["vtune"] == 0.2786 and point["trim"] == 8)
    assert low["band"] == 11 and low["kind"] == "low"


def test_points_need_lock_points():
    with pytest.raises(ValueError):
        offsetbench.offset_points([], 0.3086)
    with pytest.raises(KeyError):
        offsetbench.offset_points([{"n": 19, "band": 3, "vtune": 0.33}], 0.3086)


def test_case_targets():
    count, frequency, n = offsetbench.case_target((21, 0x80000, True))
    assert (count, n) == (344, 21.5)
    assert frequency == pytest.approx(5.375e9)
    assert offsetbench.case_target((19, 0, False))[:2] == (304, pytest.approx(4.75e9))


class LinearPump:
    """Stands in for the ripple deck: a charge that falls by the pump current times the lag."""

    def __init__(self, charge, current):
        self.charge, self.current = charge, current

    def spurs(self, jobs):
        return [{"charge_c": self.charge - self.current * values["offset"]} for values, _, _ in jobs]


def test_full_step_secant_of_a_linear_pump():
    point = {"band": 7, "trim": 4, "vtune": 0.3271, "kind": "lock", "n": 21.5, "seed": None, "step": "screening"}
    # the screen read 30 ps with a slope 30 % low; the two full-step runs put the offset at 0.2667 fC / 12.45 uA
    screened = {**point, "charge_c": 0.3e-15, "slope": -8.7e-6, "offset_s": 30e-12}
    rerun = offsetbench.full_step(LinearPump(0.2667e-15, 12.45e-6), [screened])[0]
    assert rerun["offset_s"] == pytest.approx(0.2667e-15 / 12.45e-6)
    assert rerun["slope"] == pytest.approx(-12.45e-6)
    assert rerun["step"] == "full"
    lead = offsetbench.full_step(LinearPump(-0.2667e-15, 12.45e-6), [{**screened, "offset_s": -30e-12}])[0]
    assert lead["offset_s"] == pytest.approx(-0.2667e-15 / 12.45e-6)


def test_full_step_refuses_a_reversed_pump():
    screened = {"band": 7, "trim": 4, "vtune": 0.33, "kind": "lock", "n": 19, "seed": 3, "offset_s": 20e-12}
    with pytest.raises(ValueError):
        offsetbench.full_step(LinearPump(0.2e-15, -12.45e-6), [screened])
