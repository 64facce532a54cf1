import math
import re

import numpy as np
import pytest

from stofrac import model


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
    loop = model.open_loop(tt, 21.5, 3, vtune, band=7)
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
    assert model.ring_gain(tt, 7, tt.v_m) == pytest.approx(-1.116 * 5.375e9 * 1.085**0.5, rel=1e-3)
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
    assert model.pump_current(tt, 0) == pytest.approx((14.6e-6, 14.6e-6))
    assert model.pump_current(tt, 15)[0] == pytest.approx(14.6e-6 * 1.11**15)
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
