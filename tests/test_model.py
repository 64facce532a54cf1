import math
import re

import numpy as np
import pytest

from stofrac.models import model


@pytest.fixture(scope="module")
def tt():
    return model.nominal("tt")


def second_order(p):
    return p.replace(c2=0.0, r3=0.0, c3=0.0, sampling_delay=False)


def test_second_order_loop_matches_closed_form(tt):
    p = second_order(tt)
    # about 0.7 of damping, so the poles are complex
    icp, kvco, n = 10e-6, -3e9, 21.5
    gain = model.loop_gain(p, n, icp, kvco)
    omega_n, zeta, crossover, margin = model.second_order_closed_form(icp, kvco, n, p.r1, p.c1)
    assert gain.unity_gain_hz() == pytest.approx(crossover, rel=1e-6)
    assert 180 + gain.phase_deg(crossover)[0] == pytest.approx(margin, abs=1e-3)

    # poles of the error function: s^2 + 2 zeta omega_n s + omega_n^2
    _, denominator = model.closed_loop_error(gain)
    poles = np.roots(denominator)
    assert 0.5 < zeta < 0.9
    assert np.allclose(np.sort_complex(poles), np.sort_complex(np.roots([1, 2 * zeta * omega_n, omega_n**2])),
                       rtol=1e-6)
    assert abs(poles[0]) == pytest.approx(omega_n, rel=1e-6)


def test_second_order_step_settles_like_closed_form(tt):
    p = second_order(tt)
    icp = 10e-6
    n = 21.5
    vtune = p.v_m
    band = model.nearest_band(p, n, vtune)
    kvco = model.ring_gain(p, band, vtune)
    omega_n, zeta, _, _ = model.second_order_closed_form(icp, kvco, n, p.r1, p.c1)
    time, error = model.step_response(p, n, 0, vtune, step_s=1.0, cycles=200, band=band, icp=icp)
    omega_d = omega_n * math.sqrt(1 - zeta**2)
    expected = np.exp(-zeta * omega_n * time) * (np.cos(omega_d * time) - zeta / math.sqrt(1 - zeta**2)
                                                  * np.sin(omega_d * time))
    assert np.max(np.abs(error - expected)) < 1e-6


def test_nominal_loop_at_tt(tt):
    vtune = model.lock_vtune(tt, 7, 21.5)
    loop = model.open_loop(tt, 21.5, 8, vtune, band=7)
    estimate = loop["icp_a"] * tt.r1 * abs(loop["kvco_hz_per_v"]) / (2 * math.pi * 21.5)
    assert loop["bandwidth_hz"] == pytest.approx(estimate, rel=0.1)
    assert 3.5e6 < loop["bandwidth_hz"] < 4.5e6
    assert 60 < loop["phase_margin_deg"] < 72


def test_swapped_ring_sign_has_no_margin(tt):
    vtune = model.lock_vtune(tt, 7, 21.5)
    right = model.open_loop(tt, 21.5, 6, vtune, band=7)
    gain = model.loop_gain(tt, 21.5, right["icp_a"], -right["kvco_hz_per_v"])
    margin = 180 + gain.phase_deg(gain.unity_gain_hz())[0]
    assert right["phase_margin_deg"] > 55
    assert margin < 0


def test_sampling_delay_costs_its_phase(tt):
    vtune = model.lock_vtune(tt, 7, 21.5)
    with_delay = model.open_loop(tt, 21.5, 6, vtune, band=7)
    without = model.open_loop(tt.replace(sampling_delay=False), 21.5, 6, vtune, band=7)
    cost = 360 * with_delay["bandwidth_hz"] * 0.5 / tt.reference_hz
    assert without["phase_margin_deg"] - with_delay["phase_margin_deg"] == pytest.approx(cost, rel=1e-3)


def test_ring_curves(tt):
    assert model.ring_gain(tt, 7, tt.v_m) < 0
    assert model.ring_gain(tt, 7, tt.v_m) == pytest.approx(-0.558 * 5.375e9 * 1.085**0.5, rel=1e-3)
    at_v_m = [model.ring_frequency(tt, band, tt.v_m) for band in range(16)]
    assert np.all(np.diff(at_v_m) < 0)
    assert at_v_m[0] / at_v_m[15] == pytest.approx(1.085**15, rel=1e-6)
    assert model.ring_frequency(tt, 7, 0.30) > model.ring_frequency(tt, 7, 0.35)
    with pytest.raises(ValueError):
        model.ring_frequency(tt, 16, 0.3)


def test_corners_spread_the_ring():
    frequency = {corner: model.ring_frequency(model.nominal(corner), 7, model.nominal(corner).v_m)
                 for corner in ("ss", "tt", "ff")}
    assert frequency["ss"] < frequency["tt"] < frequency["ff"]
    with pytest.raises(ValueError):
        model.nominal("nokit")


def test_taps_and_pump(tt):
    assert model.tap_voltage(tt, 0) == pytest.approx(0.464 * 0.7)
    assert model.tap_voltage(tt, 1) == pytest.approx(0.464 * 0.7 - 0.08)
    assert model.tap_voltage(tt, 2) == pytest.approx(0.464 * 0.7 + 0.08)
    assert 0.20 <= model.tap_voltage(tt, 3) < model.tap_voltage(tt, 0) < model.tap_voltage(tt, 4) <= 0.45
    assert model.tap_voltage(tt, 6) == tt.v_m
    with pytest.raises(ValueError):
        model.tap_voltage(tt, 8)
    assert model.pump_current(tt, 0) == pytest.approx((16.4e-6, 16.4e-6))
    assert model.pump_current(tt, 15)[0] == pytest.approx(16.4e-6 * 1.11**15)
    with pytest.raises(ValueError):
        model.pump_current(tt, 16)


def test_parameter_lines(tt):
    lines = tt.lines()
    pattern = re.compile(r"^# [a-z0-9_]+ = -?[0-9.e+-]+( [A-Za-z/^]+)? \(.+\)$")
    assert all(pattern.match(line) for line in lines), [line for line in lines if not pattern.match(line)]
    names = [line.split()[1] for line in lines]
    for name in ["r1", "c1", "tap_source_ohm", "precharge_ohm", "reset_pulse_s", "ring_band07_gain",
                 "pump_sink_15"]:
        assert name in names
    assert "# r1 = 4700 ohm" in "\n".join(lines)


def test_every_field_has_unit_and_source():
    for name, spec in model.Parameters.__dataclass_fields__.items():
        if name != "sources":
            assert "unit" in spec.metadata and spec.metadata["source"]


def test_model_error_known_answer():
    step = 250e-12
    transistor = step * np.exp(-np.arange(50) / 10)
    assert model.model_error_pct(transistor, transistor, step) == 0
    assert model.model_error_pct(transistor, transistor + 0.1 * step, step) == pytest.approx(10)
    assert model.model_error_pct(transistor + 0.1 * step, transistor, -step) == pytest.approx(10)
    assert model.model_error_pct(transistor, transistor + 0.2 * step, step) == pytest.approx(20)


@pytest.mark.parametrize("bad", ["length", "nan", "step", "empty"])
def test_model_error_refuses_garbled_records(bad):
    a = np.zeros(10)
    b = np.zeros(10)
    step = 250e-12
    if bad == "length":
        b = np.zeros(9)
    elif bad == "nan":
        b[3] = np.nan
    elif bad == "step":
        step = 0.0
    else:
        a = b = np.zeros(0)
    with pytest.raises(ValueError):
        model.model_error_pct(a, b, step)


# ring interpolant

GRID = np.array([0.2, 0.2448, 0.25, 0.3, 0.3098, 0.35, 0.4, 0.4048, 0.45])


def table_of(curve, grid=GRID, bands=range(16)):
    return np.array([curve(grid) * 1.085 ** -band if band in bands else np.full(grid.size, np.nan)
                     for band in range(16)])


def exponential(v):
    return 9e9 * np.exp(-2.2 * (v - 0.2))


def exponential_slope(v):
    return -2.2 * exponential(v)


def test_the_interpolant_passes_through_every_measured_point(tt):
    p = tt.replace(ring_vtune_v=GRID, ring_frequency_hz=table_of(exponential))
    for band in (0, 9):
        assert model.ring_frequency(p, band, GRID) == pytest.approx(exponential(GRID) * 1.085**-band, rel=1e-12)


@pytest.mark.parametrize("vtune", [0.226, 0.2953, 0.3245, 0.3401, 0.3623, 0.43])
def test_the_slope_of_a_known_curve_comes_back(tt, vtune):
    p = tt.replace(ring_vtune_v=GRID, ring_frequency_hz=table_of(exponential))
    assert model.ring_gain(p, 4, vtune) == pytest.approx(exponential_slope(vtune) * 1.085**-4, rel=1e-3)


def test_a_cubic_comes_back_exactly_and_a_swapped_slope_is_caught(tt):
    def cubic(v):
        x = v - 0.325
        return 5.4e9 - 6e9 * x - 8e9 * x**2 + 40e9 * x**3

    p = tt.replace(ring_vtune_v=GRID, ring_frequency_hz=table_of(cubic))
    for vtune in (0.21, 0.3, 0.3401, 0.44):
        x = vtune - 0.325
        slope = -6e9 - 16e9 * x + 120e9 * x**2
        assert model.ring_gain(p, 0, vtune) == pytest.approx(slope, rel=1e-9)
        assert model.ring_frequency(p, 0, vtune) == pytest.approx(cubic(vtune), rel=1e-12)
    rising = tt.replace(ring_vtune_v=GRID, ring_frequency_hz=table_of(lambda v: cubic(0.65 - v)))
    assert model.ring_gain(rising, 0, 0.3) > 0


def test_the_curve_continues_along_its_edge_slope(tt):
    p = tt.replace(ring_vtune_v=GRID, ring_frequency_hz=table_of(exponential))
    edge = model.ring_gain(p, 2, 0.45)
    assert model.ring_gain(p, 2, 0.5) == pytest.approx(edge)
    assert model.ring_frequency(p, 2, 0.47) == pytest.approx(model.ring_frequency(p, 2, 0.45) + 0.02 * edge)


def test_the_interpolant_does_not_smooth_a_bend(tt):
    # a least-squares cubic through these points misses the slope at the bend by about a fifth
    grid = np.linspace(0.2, 0.45, 6)
    p = tt.replace(ring_vtune_v=grid, ring_frequency_hz=table_of(exponential, grid))
    bend = p.replace(ring_frequency_hz=p.ring_frequency_hz * (1 + 0.01 * (np.arange(6) == 3))[None, :])
    assert model.ring_frequency(bend, 5, grid[3]) == pytest.approx(1.01 * exponential(grid[3]) * 1.085**-5)


@pytest.mark.parametrize("grid, table", [
    ([0.2, 0.3, 0.3, 0.45], None),
    ([0.2, 0.45, 0.3], None),
    ([0.2, float("nan"), 0.45], None),
    ([0.2], None),
    (None, "short row"),
    (None, "one nan"),
    (None, "fifteen bands"),
    (None, "text"),
])
def test_a_garbled_table_fails(tt, grid, table):
    knots = np.linspace(0.2, 0.45, 4) if grid is None else np.array(grid)
    rows = [list(5e9 - 6e9 * (knots - 0.2)) for _ in range(16)]
    if table == "short row":
        rows[3] = rows[3][:-1]
    elif table == "one nan":
        rows[3][1] = float("nan")
    elif table == "fifteen bands":
        rows = rows[:15]
    elif table == "text":
        rows[3][1] = "fast"
    with pytest.raises(ValueError):
        model.ring_spline(knots, rows)


def test_an_absent_band_has_no_curve(tt):
    p = tt.replace(ring_vtune_v=GRID, ring_frequency_hz=table_of(exponential, bands=[6]))
    assert p.bands() == [6]
    with pytest.raises(ValueError):
        model.ring_gain(p, 5, 0.3)


def test_two_and_three_points_give_a_line_and_a_parabola(tt):
    line = tt.replace(ring_vtune_v=np.array([0.2, 0.45]), ring_frequency_hz=np.tile([6e9, 4e9], (16, 1)))
    assert model.ring_gain(line, 3, 0.3) == pytest.approx(-8e9)
    grid = np.array([0.2, 0.325, 0.45])
    parabola = tt.replace(ring_vtune_v=grid, ring_frequency_hz=np.tile(6e9 - 8e9 * (grid - 0.2) - 4e9 * (grid - 0.2)**2,
                                                                        (16, 1)))
    assert model.ring_gain(parabola, 3, 0.3) == pytest.approx(-8e9 - 8e9 * 0.1)


# measured lock-point gains

def test_a_measured_gain_serves_its_lock_point_within_a_millivolt(tt):
    p = tt.replace(ring_lock_gains=[(7, 0.3300, -9.5e9), (7, 0.3400, -7.0e9), (8, 0.3305, -1.0e9)])
    assert model.loop_ring_gain(p, 7, 0.3309) == (-9.5e9, "schematic")
    assert model.loop_ring_gain(p, 7, 0.3396) == (-7.0e9, "schematic")
    gain, source = model.loop_ring_gain(p, 7, 0.3350)
    assert source == "interpolant" and gain == pytest.approx(model.ring_gain(tt, 7, 0.3350))
    loop = model.open_loop(p, 21.5, 4, 0.3302, band=7)
    assert loop["kvco_hz_per_v"] == -9.5e9 and loop["kvco_source"] == "schematic"
    other = model.open_loop(tt, 21.5, 4, 0.3302, band=7)
    # the crossover of a loop well above its zero moves nearly with the gain
    assert loop["bandwidth_hz"] / other["bandwidth_hz"] == pytest.approx(9.5e9 / abs(other["kvco_hz_per_v"]), rel=0.2)


@pytest.mark.parametrize("bad", [[(7, 0.33)], [(16, 0.33, -5e9)], [(7, "x", -5e9)], [(7, 0.33, float("nan"))],
                                 [(7.5, 0.33, -5e9)], [(7, 0.33, 0.0)]])
def test_a_garbled_lock_gain_fails(tt, bad):
    with pytest.raises(ValueError):
        tt.replace(ring_lock_gains=bad)


# closed loop

def test_closed_loop_of_a_second_order_loop_matches_closed_form(tt):
    p = second_order(tt)
    for icp in (4e-6, 10e-6, 40e-6):
        gain = model.loop_gain(p, 21.5, icp, -3e9)
        omega_n, zeta, crossover, _ = model.second_order_closed_form(icp, -3e9, 21.5, p.r1, p.c1)
        edge, peaking = model.second_order_closed_loop(omega_n, zeta)
        a = 1 + 2 * zeta**2
        assert edge == pytest.approx(omega_n * math.sqrt(a + math.sqrt(a**2 + 1)) / (2 * math.pi))
        figures = model.closed_loop_figures(gain, gain.unity_gain_hz())
        assert figures["closed_loop_3db_hz"] == pytest.approx(edge, rel=1e-6)
        assert figures["peaking_db"] == pytest.approx(peaking, abs=1e-4)
        assert figures["closed_loop_3db_hz"] > crossover


def test_peaking_grows_as_the_damping_falls(tt):
    p = second_order(tt)
    _, low_zeta, _, _ = model.second_order_closed_form(2e-6, -3e9, 21.5, p.r1, p.c1)
    _, high_zeta, _, _ = model.second_order_closed_form(40e-6, -3e9, 21.5, p.r1, p.c1)
    assert low_zeta < high_zeta
    assert (model.second_order_closed_loop(1e7, low_zeta)[1] > model.second_order_closed_loop(1e7, high_zeta)[1]
            > 0)


def test_the_full_loop_prints_its_closed_loop(tt):
    vtune = model.lock_vtune(tt, 7, 21.5)
    loop = model.open_loop(tt, 21.5, 4, vtune, band=7)
    assert 1.3 * loop["bandwidth_hz"] < loop["closed_loop_3db_hz"] < 2.2 * loop["bandwidth_hz"]
    assert 0.2 < loop["peaking_db"] < 2.0
