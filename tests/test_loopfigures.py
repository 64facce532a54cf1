import numpy as np
import pytest

from stofrac.measurements import loopfigures


def clock_wave(edges, time, width, ramp=20e-12):
    corners = np.column_stack((edges - ramp / 2, edges + ramp / 2, edges + width - ramp / 2, edges + width + ramp / 2))
    levels = np.tile([0.0, 1.0, 1.0, 0.0], len(edges))
    return np.interp(time, corners.ravel(), levels, left=0.0, right=0.0)


def synthetic_loop(ring_hz, lag, ratios, reference_hz=250e6, cycles=40, steps=30):
    ring_period = 1 / ring_hz
    ring_edges = 1e-12 + ring_period * np.arange(int(cycles / reference_hz * ring_hz) + 40)
    division_index = np.concatenate(([0], np.cumsum(ratios)))
    division_index = division_index[division_index < ring_edges.size]
    division_edges = ring_edges[division_index] + 5e-12
    time = np.arange(0, ring_edges[-1], ring_period / steps)
    reference_edges = division_edges - lag
    columns = {
        "time": time,
        "v(ring)": clock_wave(ring_edges, time, ring_period / 2),
        "v(clk_out)": clock_wave(ring_edges + 20e-12, time, ring_period / 2),
        "v(div_out)": clock_wave(division_edges, time, 4 * ring_period),
        "v(ref)": clock_wave(np.arange(reference_edges[0], time[-1], 1 / reference_hz), time, 2e-9),
        "i(vdd)": np.full_like(time, -10e-3),
        "v(xpll.vtune)": np.full_like(time, 0.3),
    }
    return columns, division_edges


def modulus_waves(columns, division_edges, ratios):
    time = columns["time"]
    p = np.full(time.shape, ratios[0] - 16, dtype=int)
    for index, edge in enumerate(division_edges[:-1]):
        p[time > edge + 150e-12] = ratios[index + 1] - 16
    for index in range(4):
        columns[f"v(p{index})"] = ((p >> index) & 1) * 1.0


def test_fitted_frequency_of_uniform_edges():
    edges = 3e-9 + np.arange(100) / 5.375e9
    assert loopfigures.fitted_frequency(edges) == pytest.approx(5.375e9, rel=1e-9)
    with pytest.raises(ValueError):
        loopfigures.fitted_frequency(edges[:2])


def test_integer_lock_has_no_error():
    ratios = [22] * 60
    columns, division_edges = synthetic_loop(22 * 250e6, 0.0, ratios)
    modulus_waves(columns, division_edges, ratios)
    stop = division_edges[-1] - 1e-12
    figures = loopfigures.figures(columns, 1.0, 22 * 250e6, 250e6, 2e-9, stop)
    assert abs(figures["frequency_error_ppm"]) < 1
    assert figures["count_errors"] == 0
    assert figures["power_mw"] == pytest.approx(10.0, rel=1e-6)


@pytest.mark.parametrize("offset", [200e-6, -300e-6])
def test_frequency_offset_has_its_sign_and_size(offset):
    ratios = [22] * 60
    columns, division_edges = synthetic_loop(22 * 250e6 * (1 + offset), 0.0, ratios)
    modulus_waves(columns, division_edges, ratios)
    figures = loopfigures.figures(columns, 1.0, 22 * 250e6, 250e6, 2e-9, division_edges[-1] - 1e-12)
    assert figures["frequency_error_signed_ppm"] == pytest.approx(offset * 1e6, abs=2)
    assert figures["frequency_error_ppm"] == pytest.approx(abs(offset) * 1e6, abs=2)


def test_phase_lag_is_measured_with_its_sign():
    ratios = [22] * 60
    columns, division_edges = synthetic_loop(22 * 250e6, 40e-12, ratios)
    modulus_waves(columns, division_edges, ratios)
    figures = loopfigures.figures(columns, 1.0, 22 * 250e6, 250e6, 2e-9, division_edges[-1] - 1e-12)
    assert figures["phase_error_signed_ps"] == pytest.approx(40, abs=1)
    assert figures["phase_error_ps"] == pytest.approx(40, abs=1)


def test_count_errors_catch_a_wrong_division():
    ratios = [21, 22] * 30
    columns, division_edges = synthetic_loop(21.5 * 250e6, 0.0, ratios)
    modulus_waves(columns, division_edges, ratios)
    good = loopfigures.figures(columns, 1.0, 21.5 * 250e6, 250e6, 2e-9, division_edges[-1] - 1e-12)
    assert good["count_errors"] == 0
    wrong = list(ratios)
    wrong[10] = 23
    columns, division_edges = synthetic_loop(21.5 * 250e6, 0.0, wrong)
    modulus_waves(columns, division_edges, ratios)
    bad = loopfigures.figures(columns, 1.0, 21.5 * 250e6, 250e6, 2e-9, division_edges[-1] - 1e-12)
    assert bad["count_errors"] >= 1


def test_count_errors_in_both_orders():
    ring = np.arange(200) * 1.0
    division = np.array([0, 21, 43, 64, 86]) + 0.5
    assert loopfigures.count_errors(ring, division, np.array([5, 6, 5, 6, 0]), 0) == (0, 4)
    assert loopfigures.count_errors(ring, division, np.array([6, 5, 6, 5, 0]), 0) == (4, 4)
    with pytest.raises(ValueError):
        loopfigures.count_errors(ring, division, np.array([5, 6, 5, 6, 0]), 1000)


def test_missing_waveform_fails():
    ratios = [22] * 60
    columns, division_edges = synthetic_loop(22 * 250e6, 0.0, ratios)
    with pytest.raises(KeyError):
        loopfigures.figures(columns, 1.0, 22 * 250e6, 250e6, 2e-9, division_edges[-1])


def pump_steps(time, division_edges, reference_edges, sign=1.0):
    vc = np.full_like(time, 0.3)
    for edge, reference in zip(division_edges, reference_edges):
        lag = edge - reference
        vc[time > max(edge, reference)] -= sign * 1e-3 * np.sign(lag)
    return vc


def test_correction_sign_is_checked():
    time = np.linspace(0, 40e-9, 40001)
    reference = np.arange(1, 10) * 4e-9
    division = reference + np.array([50, -60, 80, -30, 5, 40, -45, 70, -90]) * 1e-12
    right = pump_steps(time, division, reference)
    assert loopfigures.correction_errors(time, right, reference, division) == (0, 8)
    wrong = pump_steps(time, division, reference, sign=-1.0)
    assert loopfigures.correction_errors(time, wrong, reference, division) == (8, 8)


def test_division_frequency_counts_the_ring_cycles_of_each_division():
    ratios = np.array([24, 21, 22, 21, 22, 22, 21, 21])
    ring_hz = 5.375e9
    edges = 2e-9 + np.concatenate(([0], np.cumsum(ratios))) / ring_hz
    modulus = np.concatenate((ratios - 16, [5]))
    assert loopfigures.division_frequency(edges, modulus) == pytest.approx(ring_hz, rel=1e-12)
    assert loopfigures.division_frequency(edges[[0, -1]], modulus[[0, -1]]) != pytest.approx(ring_hz, rel=0.5)
    assert loopfigures.division_frequency(edges[::2], modulus[::2]) == pytest.approx(ring_hz / 2, rel=0.05)
    # moduli read one division late
    late = np.concatenate((ratios[1:] - 16, [5, 5]))
    assert abs(loopfigures.division_frequency(edges, late) / ring_hz - 1) > 5e-3


def test_division_frequency_is_the_fit_of_the_ring_edges():
    ratios = np.array([21, 22] * 12)
    ring = 1e-9 + np.cumsum(1 / np.linspace(5.37e9, 5.38e9, ratios.sum() + 1))
    index = np.concatenate(([0], np.cumsum(ratios)))
    fitted = loopfigures.fitted_frequency(ring)
    assert loopfigures.division_frequency(ring[index], np.concatenate((ratios - 16, [5]))) == pytest.approx(fitted,
                                                                                                            rel=2e-5)


@pytest.mark.parametrize("edges, modulus", [
    ([1e-9], [5]),
    ([1e-9, 5e-9, 9e-9], [5, 6]),
    ([1e-9, 5e-9, 4e-9], [5, 6, 5]),
    ([1e-9, 5e-9, 9e-9], [5, 16, 5]),
    ([1e-9, 5e-9, 9e-9], [5, -1, 5]),
])
def test_division_frequency_refuses_garbled_input(edges, modulus):
    with pytest.raises(ValueError):
        loopfigures.division_frequency(np.array(edges), np.array(modulus))


def settling_columns(ring_hz, lag, ratios):
    columns, division_edges = synthetic_loop(ring_hz, lag, ratios)
    modulus_waves(columns, division_edges, ratios)
    del columns["v(ring)"], columns["v(clk_out)"]
    return columns, division_edges


@pytest.mark.parametrize("offset", [150e-6, -400e-6])
def test_settling_frequency_from_the_divisions_has_its_sign_and_size(offset):
    ratios = [21, 22] * 30
    columns, division_edges = settling_columns(21.5 * 250e6 * (1 + offset), 0.0, ratios)
    figures = loopfigures.settling_figures(columns, 1.0, 21.5 * 250e6, 250e6, division_edges[-1] - 1e-12)
    assert figures["frequency_error_signed_ppm"] == pytest.approx(offset * 1e6, abs=0.5)
    assert figures["frequency_error_ppm"] == pytest.approx(abs(offset) * 1e6, abs=0.5)


@pytest.mark.parametrize("lag", [30e-12, -55e-12])
def test_settling_phase_has_its_sign(lag):
    ratios = [22] * 60
    columns, division_edges = settling_columns(22 * 250e6, lag, ratios)
    figures = loopfigures.settling_figures(columns, 1.0, 22 * 250e6, 250e6, division_edges[-1] - 1e-12)
    assert figures["phase_error_signed_ps"] == pytest.approx(lag * 1e12, abs=1)
    assert figures["phase_error_ps"] == pytest.approx(abs(lag) * 1e12, abs=1)
    assert abs(figures["frequency_error_ppm"]) < 1


def test_settling_figures_need_the_divider_and_the_modulus():
    ratios = [21, 22] * 30
    columns, division_edges = settling_columns(21.5 * 250e6, 0.0, ratios)
    stop = division_edges[-1] - 1e-12
    with pytest.raises(ValueError):
        loopfigures.settling_figures(columns, 1.0, 21.5 * 250e6, 250e6, columns["time"][-1] + 1e-9)
    for name in ("v(div_out)", "v(p2)"):
        broken = dict(columns)
        del broken[name]
        with pytest.raises(KeyError):
            loopfigures.settling_figures(broken, 1.0, 21.5 * 250e6, 250e6, stop)


def test_held_frequency_reads_the_divisions_after_the_hold():
    ratios = [21, 22] * 30
    ring_hz = 21.5 * 250e6 * (1 - 250e-6)
    columns, division_edges = settling_columns(ring_hz, 0.0, ratios)
    assert loopfigures.held_frequency(columns, 1.0, 10e-9) == pytest.approx(ring_hz, rel=2e-6)
    with pytest.raises(ValueError):
        loopfigures.held_frequency(columns, 1.0, columns["time"][-1])


def correction_columns(lags, sign=1.0):
    time = np.linspace(0, 44e-9, 44001)
    reference = np.arange(1, 11) * 4e-9
    division = reference + np.asarray(lags) * 1e-12
    columns = {
        "time": time,
        "v(ref)": clock_wave(reference, time, 2e-9),
        "v(div_out)": clock_wave(division, time, 1e-9),
        "v(xpll.vc)": pump_steps(time, division, reference, sign),
    }
    return columns, division


def test_corrections_of_the_run_count_the_wrong_signs():
    lags = [50, -60, 80, -30, 5, 40, -45, 70, -90, 35]
    columns, _ = correction_columns(lags)
    assert loopfigures.corrections(columns, 1.0, 2e-9) == {"correction_sign_errors": 0, "corrections_checked": 9}
    columns, _ = correction_columns(lags, sign=-1.0)
    assert loopfigures.corrections(columns, 1.0, 2e-9) == {"correction_sign_errors": 9, "corrections_checked": 9}


def test_corrections_start_after_the_release():
    lags = [50, -60, 80, -30, 5, 40, -45, 70, -90, 35]
    columns, division = correction_columns(lags, sign=-1.0)
    # the release after the third divider edge leaves seven comparisons, one of them under 20 ps
    figures = loopfigures.corrections(columns, 1.0, division[2] + 1e-9)
    assert figures == {"correction_sign_errors": 6, "corrections_checked": 6}


def test_corrections_need_a_comparison_and_the_control_voltage():
    columns, _ = correction_columns([5, -10, 15, 0, 3, -2, 8, -19, 1, 4])
    with pytest.raises(ValueError):
        loopfigures.corrections(columns, 1.0, 2e-9)
    columns, _ = correction_columns([50, -60, 80, -30, 5, 40, -45, 70, -90, 35])
    del columns["v(xpll.vc)"]
    with pytest.raises(KeyError):
        loopfigures.corrections(columns, 1.0, 2e-9)
