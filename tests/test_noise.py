import json
import math

import numpy as np
import pytest

from stofrac.models import model
from stofrac.measurements import noise

TEMPERATURE_K = 398.15


def slow_corner_filter():
    p = model.nominal("ss")
    return p.replace(r1=5640.0, c1=80.4e-12, c2=1.32e-12, r3=3960.0, c3=0.588e-12)


def tt_loop(icp=14e-6, kvco=-5.3e9, n=21.5):
    return model.loop_gain(model.nominal("tt"), n, icp, kvco)


def test_white_frequency_noise_falls_20_db_a_decade_with_its_closed_form_jitter():
    p = model.nominal("tt").replace(c2=1e-30, c3=1e-30)
    grid = noise.offset_grid()
    r1, _ = noise.resistor_phase_noise(p, -5e9, np.ones_like(grid), grid, TEMPERATURE_K)
    decade = np.searchsorted(grid, [1e5, 1e6])
    assert 10 * math.log10(r1[decade[1]] / r1[decade[0]]) == pytest.approx(-20.0, abs=0.01)

    level = 4 * noise.BOLTZMANN * TEMPERATURE_K * p.r1 * 5e9**2
    assert r1[decade[1]] == pytest.approx(level / 1e12, rel=1e-4)
    carrier = 5.375e9
    closed = math.sqrt(level * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * carrier)
    assert noise.integrated_jitter_s(grid, r1, carrier) == pytest.approx(closed, rel=1e-3)
    assert noise.integrated_jitter_s(grid, 4 * r1, carrier) == pytest.approx(2 * closed, rel=1e-3)


def test_loop_transfers_against_the_closed_form_at_one_frequency():
    gain = tt_loop()
    p = gain.parameters
    frequency = 3e6
    s = 2j * math.pi * frequency
    branch1 = 1 / (p.r1 + 1 / (s * p.c1))
    branch3 = 1 / (p.r3 + 1 / (s * p.c3))
    z = 1 / (s * p.c2 + branch1 + branch3) * branch3 / (s * p.c3)
    loop = 14e-6 * z * 5.3e9 / (21.5 * s) * np.exp(-s / (2 * p.reference_hz))
    low, high = noise.loop_transfers(gain, [frequency])
    assert low[0] == pytest.approx(abs(loop / (1 + loop)) ** 2, rel=1e-9)
    assert high[0] == pytest.approx(abs(1 / (1 + loop)) ** 2, rel=1e-9)

    # far inside the loop the output follows N times the detector, far outside the ring runs free
    low, high = noise.loop_transfers(gain, [1e4, 1e8])
    assert low[0] == pytest.approx(1.0, abs=1e-3) and high[0] < 1e-4
    assert low[1] < 1e-3 and high[1] == pytest.approx(1.0, abs=0.02)


def test_a_loop_of_the_wrong_sign_is_refused():
    with pytest.raises(ValueError, match="negative feedback"):
        noise.loop_transfers(tt_loop(kvco=5.3e9), [1e6])
    with pytest.raises(ValueError, match="negative feedback"):
        noise.loop_transfers(tt_loop(icp=-14e-6), [1e6])


def test_resistor_noise_through_the_filter_matches_ngspice_noise_of_the_filter_cell():
    # .noise v(out) of cells/lf.sp at ss (125 C, rscale and cscale 1.2), pump side open, 1, 10 and 100 MHz
    ngspice = np.array([1.425826e-08, 1.209472e-08, 4.560193e-09])
    frequency = np.array([1e6, 1e7, 1e8])
    r1, r3 = noise.resistor_transfers(slow_corner_filter(), frequency)
    p = slow_corner_filter()
    density = np.sqrt(4 * noise.BOLTZMANN * TEMPERATURE_K * (p.r1 * r1 + p.r3 * r3))
    assert density == pytest.approx(ngspice, rel=1e-4)


def test_resistor_transfers_of_known_filters():
    # no shunt capacitors: R1's noise reaches vtune whole, as 4kTR
    p = model.nominal("tt").replace(c2=1e-30, c3=1e-30)
    r1, _ = noise.resistor_transfers(p, [1e3, 1e6, 1e8])
    assert r1 == pytest.approx(1.0, rel=1e-6)
    # R3 into C3 with the rest shorted by a huge C2: one pole at 1/(2 pi R3 C3)
    p = model.nominal("tt").replace(c2=1.0)
    corner = 1 / (2 * math.pi * p.r3 * p.c3)
    _, r3 = noise.resistor_transfers(p, [corner / 100, corner])
    assert r3 == pytest.approx([1.0, 0.5], rel=1e-3)


def test_folded_pump_noise_is_the_duty_times_white_and_duty_squared_times_flicker():
    frequency = np.geomspace(1e3, 100e9, 801)
    white = np.full_like(frequency, 4e-23)
    offset = np.array([1e5, 1e6, 1e7])
    duty = 0.015
    folded = noise.folded_current_psd(frequency, white, offset, duty, 250e6)
    assert folded == pytest.approx(duty * 4e-23, rel=0.05)
    twice = noise.folded_current_psd(frequency, white, offset, 2 * duty, 250e6)
    assert twice == pytest.approx(2 * folded, rel=0.03)

    flicker = 4e-23 * 1e9 / frequency * (frequency < 1e8)
    folded = noise.folded_current_psd(frequency, flicker + 1e-40, [1e4], duty, 250e6)
    assert folded[0] == pytest.approx(duty**2 * 4e-23 * 1e5, rel=0.02)


def test_folding_refuses_a_sweep_that_stops_short_or_a_duty_outside_the_period():
    frequency = np.geomspace(1e3, 1e9, 100)
    with pytest.raises(ValueError, match="harmonics"):
        noise.folded_current_psd(frequency, np.ones(100), [1e6], 0.015, 250e6)
    frequency = np.geomspace(1e3, 100e9, 100)
    with pytest.raises(ValueError, match="duty"):
        noise.folded_current_psd(frequency, np.ones(100), [1e6], 1.5, 250e6)
    with pytest.raises(ValueError, match="negative"):
        noise.folded_current_psd(frequency, -np.ones(100), [1e6], 0.015, 250e6)


def test_pump_noise_falls_with_the_square_of_the_current():
    low = np.ones(3)
    psd = np.full(3, 1e-24)
    once = noise.pump_phase_noise(psd, 10e-6, 20, low)
    assert once == pytest.approx(400 * 1e-24 * (2 * math.pi / 10e-6) ** 2)
    assert noise.pump_phase_noise(psd, 20e-6, 20, low) == pytest.approx(once / 4)
    with pytest.raises(ValueError):
        noise.pump_phase_noise(psd, -10e-6, 20, low)


def test_edge_jitter_is_threshold_noise_over_slew_and_a_white_phase_of_the_reference():
    noise_v = {"ref_noise_v": 0.010, "fb_noise_v": 0.020, "div_noise_v": 0.005}
    slew = {"ref_slew_v_per_ps": 0.05, "fb_slew_v_per_ps": 0.05, "div_slew_v_per_ps": 0.025}
    parts, total = noise.edge_jitter_s(noise_v, slew)
    assert parts["ref"] == pytest.approx(200e-15)
    assert parts["fb"] == pytest.approx(400e-15)
    assert parts["div"] == pytest.approx(200e-15)
    assert total == pytest.approx(math.sqrt(200e-15**2 * 2 + 400e-15**2))

    # integrated over the detector's Nyquist band the one-sided density gives the per-cycle phase variance
    density = noise.edge_phase_noise(300e-15, 1, np.ones(1), 250e6)[0]
    assert density * 125e6 == pytest.approx((2 * math.pi * 250e6 * 300e-15) ** 2)
    assert noise.edge_phase_noise(300e-15, 20, np.ones(1), 250e6)[0] == pytest.approx(400 * density)


def test_edge_jitter_refuses_a_falling_slew_or_missing_noise():
    noise_v = {"ref_noise_v": 0.010, "fb_noise_v": 0.020, "div_noise_v": 0.005}
    slew = {"ref_slew_v_per_ps": 0.05, "fb_slew_v_per_ps": -0.05, "div_slew_v_per_ps": 0.025}
    with pytest.raises(ValueError, match="fb"):
        noise.edge_jitter_s(noise_v, slew)
    with pytest.raises(KeyError):
        noise.edge_jitter_s({"ref_noise_v": 0.01}, slew)


def stand_in_ring(level_1mhz_dbc=-86.5, bypass_fraction=0.09):
    offset = np.geomspace(1e4, 1e8, 241)
    s_phi = 2 * 10 ** (level_1mhz_dbc / 10) * (1e6 / offset) ** 2
    return {"offset_hz": offset, "s_phi": s_phi, "s_phi_bypass": bypass_fraction * s_phi,
            "frequency_hz": 5.375e9, "l_1mhz_dbc": level_1mhz_dbc, "fom_db": -150.0, "power_w": 8e-3}


def test_ring_noise_is_high_passed_by_the_loop():
    p = model.nominal("tt").replace(reset_pulse_s=40e-12)
    gain = tt_loop()
    loop = {"gain": gain}
    frequency = np.geomspace(1e3, 100e9, 400)
    pump = (frequency, np.full(400, 1e-30))
    grid, spectra = noise.case_spectra(p, loop, stand_in_ring(), pump, 0.0, TEMPERATURE_K)
    _, high = noise.loop_transfers(gain, grid)
    assert spectra["ring"] == pytest.approx(stand_in_ring()["s_phi"][0] * (1e4 / grid) ** 2 * high, rel=1e-6)
    jitter = noise.case_jitter(grid, spectra, 5.375e9)
    quieter = noise.case_jitter(grid, {**spectra, "ring": spectra["ring"] / 4}, 5.375e9)
    assert quieter["ring"] == pytest.approx(jitter["ring"] / 2, rel=1e-9)
    assert jitter["device"] == pytest.approx(math.sqrt(sum(jitter[name] ** 2 for name in noise.DEVICE_SOURCES)),
                                             rel=1e-9)


def test_the_ring_bypass_is_a_part_of_the_ring_and_not_added_again():
    p = model.nominal("tt").replace(reset_pulse_s=40e-12)
    loop = {"gain": tt_loop()}
    frequency = np.geomspace(1e3, 100e9, 400)
    pump = (frequency, np.full(400, 1e-30))
    grid, spectra = noise.case_spectra(p, loop, stand_in_ring(bypass_fraction=0.09), pump, 0.0, TEMPERATURE_K)
    jitter = noise.case_jitter(grid, spectra, 5.375e9)
    assert jitter["ring_bypass"] == pytest.approx(0.3 * jitter["ring"], rel=1e-6)
    without = noise.case_jitter(grid, {name: spectra[name] for name in noise.DEVICE_SOURCES}, 5.375e9)
    assert without["device"] == pytest.approx(jitter["device"], rel=1e-12)
    case = {"mode": "integer", "n": 19, "band": 8, "trim": 3, "vtune_v": 0.3447, "kvco_hz_per_v": -4.5e9,
            "kvco_source": "schematic", "bandwidth_hz": 3.6e6, "temperature_c": 25, "jitter_ps": jitter,
            "runs": {"ring": "ring_isf and ring_noise", "pump": "pump", "edges": "edges"}}
    assert f"(its bypass {jitter['ring_bypass']:.3f} ps)" in noise.case_line(case)
    ring = stand_in_ring()
    del ring["s_phi_bypass"]
    with pytest.raises(ValueError, match="bypass"):
        noise.case_spectra(p, loop, ring, pump, 0.0, TEMPERATURE_K)


def test_the_modulator_is_added_in_power_from_its_own_grid():
    grid = noise.offset_grid()
    spectra = {name: np.full(grid.size, 1e-13) for name in noise.DEVICE_SOURCES}
    offset = np.arange(1, 32768) * 250e6 / 65536
    density = np.full(offset.size, 2e-13)
    jitter = noise.case_jitter(grid, spectra, 5e9, (offset, density))
    assert jitter["modulator"] == pytest.approx(math.sqrt(2e-13 * (1e8 - 1e4)) / (2 * math.pi * 5e9) * 1e12,
                                                rel=1e-3)
    assert jitter["total"] == pytest.approx(math.hypot(jitter["device"], jitter["modulator"]))
    with pytest.raises(ValueError, match="covers"):
        noise.case_jitter(grid, spectra, 5e9, (offset[offset < 5e7], density[offset < 5e7]))


def test_worst_case_in_both_orders():
    small = {"jitter_ps": {"total": 1.0}, "n": 19}
    large = {"jitter_ps": {"total": 2.0}, "n": 24}
    assert noise.worst([small, large]) is large
    assert noise.worst([large, small]) is large
    with pytest.raises(ValueError):
        noise.worst([])


def test_the_corner_temperature_comes_from_its_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.include models\n.temp 125\n.param vdd=0.665\n")
    assert noise.temperature_k(header) == pytest.approx(398.15)
    header.write_text("* ss\n.param vdd=0.665\n")
    with pytest.raises(ValueError, match="temp"):
        noise.temperature_k(header)
    with pytest.raises(ValueError, match="cannot read"):
        noise.temperature_k(tmp_path / "missing.spice")


def test_pump_noise_output_is_read_and_garbled_files_raise(tmp_path):
    path = tmp_path / "pumpnoise.txt"
    path.write_text(" frequency       inoise_spectrum\n 1.0e+03  3.0e-10 \n 1.0e+04  1.0e-11 \n")
    frequency, current = noise.read_pump_noise(path)
    assert frequency.tolist() == [1e3, 1e4] and current.tolist() == [3e-10, 1e-11]
    path.write_text(" frequency       onoise_spectrum\n 1.0e+03  3.0e-10 \n 1.0e+04  1.0e-11 \n")
    with pytest.raises(ValueError, match="columns"):
        noise.read_pump_noise(path)
    path.write_text(" frequency       inoise_spectrum\n 1.0e+03  nan \n 1.0e+04  x \n")
    with pytest.raises(ValueError):
        noise.read_pump_noise(path)
    path.write_text(" frequency       inoise_spectrum\n 1.0e+04  3.0e-10 \n 1.0e+03  1.0e-11 \n")
    with pytest.raises(ValueError, match="rise"):
        noise.read_pump_noise(path)
    with pytest.raises(ValueError, match="cannot read"):
        noise.read_pump_noise(tmp_path / "missing.txt")


def budget_document():
    grid = noise.offset_grid()
    case = {"mode": "integer", "n": 19, "band": 3, "trim": 6, "vtune_v": 0.3129, "kvco_hz_per_v": -6.5e9,
            "bandwidth_hz": 3.6e6, "jitter_ps": {name: 1.0 for name in noise.DEVICE_SOURCES},
            "runs": {name: f"run_{name}" for name in noise.DEVICE_SOURCES},
            "s_phi": {name: [1e-12] * grid.size for name in noise.DEVICE_SOURCES}}
    case["jitter_ps"].update(device=math.sqrt(5), total=math.sqrt(5))
    return {"run": "test", "corner": "ss", "estimate": noise.ESTIMATE, "offset_hz": grid.tolist(), "cases": [case],
            "rows": {"jitter_integer_ps": math.sqrt(5), "jitter_fractional_ps": math.sqrt(5)}}


def test_budget_report_names_every_source_with_its_run(tmp_path):
    path = tmp_path / "noise.json"
    path.write_text(json.dumps(budget_document()))
    text = noise.report(noise.read(path))
    assert "run_pump" in text and "run_edges" in text
    assert "jitter_integer_ps = 2.23607" in text
    assert noise.main(["report", str(path)]) == 0
    document = budget_document()
    document["cases"][0]["jitter_ps"]["ring_bypass"] = 0.25
    document["cases"][0]["runs"]["ring_bypass"] = "run_ring"
    path.write_text(json.dumps(document))
    assert "of which the ring's bypass                0.250  run_ring" in noise.report(noise.read(path))
    document["cases"][0]["jitter_ps"]["ring_bypass"] = 1.5
    path.write_text(json.dumps(document))
    with pytest.raises(ValueError, match="part of the ring"):
        noise.read(path)


def test_missing_or_garbled_noise_json_raises(tmp_path):
    path = tmp_path / "noise.json"
    with pytest.raises(ValueError, match="cannot read"):
        noise.read(path)
    path.write_text("{\"cases\": [")
    with pytest.raises(ValueError, match="not JSON"):
        noise.read(path)
    document = budget_document()
    del document["cases"][0]["runs"]["pump"]
    path.write_text(json.dumps(document))
    with pytest.raises(ValueError, match="lacks"):
        noise.read(path)
    document = budget_document()
    document["cases"][0]["s_phi"]["ring"][3] = -1.0
    path.write_text(json.dumps(document))
    with pytest.raises(ValueError, match="negative"):
        noise.read(path)
    document = budget_document()
    document["cases"] = []
    path.write_text(json.dumps(document))
    with pytest.raises(ValueError, match="no case"):
        noise.read(path)
    assert noise.main(["report", str(tmp_path / "missing.json")]) == 1


def fake_run(folder):
    def run(deck, values, label):
        place = folder / label
        place.mkdir(parents=True, exist_ok=True)
        if deck == "pumpnoise":
            frequency = np.geomspace(1e3, 100e9, 81)
            rows = "\n".join(f" {f:.8e}  {6e-12 * math.sqrt(1 + 1e7 / f):.8e} " for f in frequency)
            (place / "pumpnoise.txt").write_text(" frequency       inoise_spectrum\n" + rows + "\n")
            return "idle_na = 0.005\ndummy_offset_mv = 19\nreached = 1\ncpu_s = 0.5\n", place
        if deck == "edgenoise":
            return ("ref_threshold = 0.33\nfb_threshold = 0.33\ndiv_threshold = 0.35\nref_noise_v = 0.0125\n"
                    "fb_noise_v = 0.0125\ndiv_noise_v = 0.0046\nreached = 1\ncpu_s = 3.5\n"), place
        if deck == "edgeslew":
            return ("ref_slew_v_per_ps = 0.075\ndiv_slew_v_per_ps = 0.017\nfb_slew_v_per_ps = 0.049\nreached = 1\n"
                    "cpu_s = 6\n"), place
        raise AssertionError(f"unexpected deck {deck}")
    return run


def test_jitter_figures_prints_both_rows_and_writes_the_budget(tmp_path, capsys):
    p = model.nominal("tt")
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    measured = []

    def gains(points):
        measured.extend(points)
        return [{"band": band, "vtune_v": vtune, "vtune_low_v": vtune - 5e-3, "vtune_high_v": vtune + 5e-3,
                 "frequency_low_hz": model.ring_frequency(p, band, vtune - 5e-3),
                 "frequency_high_hz": model.ring_frequency(p, band, vtune + 5e-3)} for band, vtune in points]

    def ring(run, band, vtune, label, frequency_hz):
        return {**stand_in_ring(), "folders": {"isf": f"{label}_isf", "noise": f"{label}_noise"},
                "cpu_s": {"isf": 20.0, "noise": 1.5}}

    def modulator(parameters, n_int, frac):
        offset = np.arange(1, 32768) * 250e6 / 65536
        return offset, np.full(offset.size, 1e-14)

    corner = {"name": "tt", "header": str(header)}
    document = noise.jitter_figures(fake_run(tmp_path), gains, p, corner, tmp_path, "test run", (), ring, modulator)
    printed = capsys.readouterr().out
    assert len(measured) == len(set(measured)) >= 3
    assert "jitter_integer_ps = " in printed and "jitter_fractional_ps = " in printed
    assert "ring_pn_1mhz_dbc = -86.5" in printed
    rows = document["rows"]
    assert rows["jitter_fractional_ps"] > max(case["jitter_ps"]["device"] for case in document["cases"]
                                              if case["mode"] == "fractional") * 0.999
    integer = [case["jitter_ps"]["total"] for case in document["cases"] if case["mode"] == "integer"]
    assert rows["jitter_integer_ps"] == pytest.approx(max(integer))
    assert all(case["kvco_source"] == "schematic" for case in document["cases"])
    stored = noise.read(tmp_path / "noise.json")
    assert stored["cases"][0]["runs"]["ring"].endswith("_noise")
    assert "pumpnoise_t" in noise.report(stored)
