import math

import numpy as np
import pytest

from stofrac.measurements import spur

PERIOD = 4e-9
REFERENCE = 1 / PERIOD


def waveform(amplitudes, cycles=6, step=1e-12, drift=0.0, phases=None):
    time = np.arange(0.0, cycles * PERIOD + step / 2, step)
    values = 0.33 + drift * time
    for k, amplitude in enumerate(amplitudes, start=1):
        phase = 0.0 if phases is None else phases[k - 1]
        values = values + amplitude * np.cos(2 * np.pi * k * time / PERIOD + phase)
    return time, values


def test_harmonics_of_known_ripple():
    time, values = waveform([1e-3, 0.0, 0.25e-3], phases=[0.4, 0.0, -1.1])
    found = spur.harmonics(time, values, 0.7e-9, PERIOD, 4)
    assert found[0] == pytest.approx(1e-3, rel=1e-3)
    assert found[1] == pytest.approx(0.0, abs=1e-7)
    assert found[2] == pytest.approx(0.25e-3, rel=1e-3)


def test_harmonics_ignore_a_ramp():
    # a net charge left on the filter ramps vtune by 2 mV over the window
    time, values = waveform([0.1e-3], drift=2e-3 / (4 * PERIOD))
    found = spur.harmonics(time, values, 1e-9, PERIOD, 4)
    assert found[0] == pytest.approx(0.1e-3, rel=1e-2)


def test_harmonics_keep_each_tone_to_its_own_harmonic():
    time, values = waveform([0.0, 0.5e-3])
    found = spur.harmonics(time, values, 0.0, PERIOD, 4)
    assert found[0] == pytest.approx(0.0, abs=1e-7)
    assert found[1] == pytest.approx(0.5e-3, rel=1e-3)


def test_harmonics_need_the_whole_window():
    time, values = waveform([1e-3], cycles=3)
    with pytest.raises(ValueError):
        spur.harmonics(time, values, 0.5e-9, PERIOD, 3)
    with pytest.raises(ValueError):
        spur.harmonics(time, values[:-1], 0.0, PERIOD, 2)
    with pytest.raises(ValueError):
        spur.harmonics(time, np.where(time > 1e-9, np.nan, values), 0.0, PERIOD, 2)


def test_spur_of_known_ripple():
    # 1 mV at 250 MHz on a 1 GHz/V ring: index 4e-3, each sideband at half of it
    assert spur.spur_dbc(1e-3, -1e9, REFERENCE) == pytest.approx(20 * math.log10(2e-3), abs=1e-9)
    assert spur.spur_dbc(2e-3, 1e9, REFERENCE) - spur.spur_dbc(1e-3, 1e9, REFERENCE) == pytest.approx(6.0206, abs=1e-3)
    assert spur.spur_dbc(1e-3, 1e9, 2 * REFERENCE) - spur.spur_dbc(1e-3, 1e9, REFERENCE) == pytest.approx(-6.0206,
                                                                                                       abs=1e-3)


def test_spur_closed_form_from_a_waveform():
    time, values = waveform([0.3e-3, 0.1e-3], cycles=8)
    levels = spur.spurs(spur.harmonics(time, values, 2e-9, PERIOD, 4), 7e9, REFERENCE)
    assert levels[0] == pytest.approx(20 * math.log10(7e9 * 0.3e-3 / REFERENCE / 2), abs=0.01)
    assert levels[1] == pytest.approx(20 * math.log10(7e9 * 0.1e-3 / (2 * REFERENCE) / 2), abs=0.01)


def test_spur_refuses_bad_input():
    for amplitude, gain, offset in ((0.0, 1e9, REFERENCE), (1e-3, 0.0, REFERENCE), (1e-3, 1e9, 0.0),
                                    (math.nan, 1e9, REFERENCE), (-1e-3, 1e9, REFERENCE)):
        with pytest.raises(ValueError):
            spur.spur_dbc(amplitude, gain, offset)


def test_static_offset_sign_and_size():
    # 0.2 fC left on the filter at zero lag by a 20 uA pump needs the divider 10 ps late
    assert spur.static_offset(0.2e-15, 20e-6) == pytest.approx(10e-12)
    assert spur.static_offset(-0.2e-15, 20e-6) == pytest.approx(-10e-12)
    with pytest.raises(ValueError):
        spur.static_offset(0.2e-15, 0.0)


def test_worst_in_both_orders():
    low, high = {"spur_dbc": -70.0, "name": "low"}, {"spur_dbc": -60.0, "name": "high"}
    assert spur.worst([low, high])["name"] == "high"
    assert spur.worst([high, low])["name"] == "high"
    with pytest.raises(ValueError):
        spur.worst([])


def test_largest_offset_in_both_orders():
    small, large = {"offset_s": 3e-12, "seed": 1}, {"offset_s": -5e-12, "seed": 2}
    assert spur.largest_offset([small, large])["seed"] == 2
    assert spur.largest_offset([large, small])["seed"] == 2
    with pytest.raises(ValueError):
        spur.largest_offset([])


def test_read_ripple(tmp_path):
    path = tmp_path / "ripple.txt"
    path.write_text(" time v(vtune) v(vc)\n 0 0.3 0.31\n 1e-12 0.301 0.311\n 2e-12 0.302 0.312\n")
    columns = spur.read_ripple(path)
    assert list(columns["v(vtune)"]) == [0.3, 0.301, 0.302]
    with pytest.raises(ValueError):
        spur.read_ripple(tmp_path / "absent.txt")
    path.write_text(" time v(vc)\n 0 0.3\n 1e-12 0.3\n 2e-12 0.3\n")
    with pytest.raises(ValueError):
        spur.read_ripple(path)
    path.write_text(" time v(vtune)\n 0 0.3\n 1e-12 garbled\n 2e-12 0.3\n")
    with pytest.raises(ValueError):
        spur.read_ripple(path)
    path.write_text(" time v(vtune)\n 0 0.3\n 1e-12\n 2e-12 0.3\n")
    with pytest.raises(ValueError):
        spur.read_ripple(path)


def test_secant_zero():
    # charges of +0.17 fC at 0 ps and -0.25 fC at 20 ps cross zero at 8.1 ps
    assert spur.secant_zero(0.0, 0.17e-15, 20e-12, -0.25e-15) == pytest.approx(20e-12 * 0.17 / 0.42)
    assert spur.secant_zero(20e-12, -0.25e-15, 0.0, 0.17e-15) == pytest.approx(20e-12 * 0.17 / 0.42)
    with pytest.raises(ValueError):
        spur.secant_zero(0.0, 0.1e-15, 10e-12, 0.1e-15)
