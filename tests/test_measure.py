import numpy as np
import pytest

from stofrac.measurements import measure


def square(frequency, duration, steps=40, duty=0.5, delay=0.0):
    t = np.linspace(0.0, duration, int(duration * frequency * steps) + 1)
    phase = ((t - delay) * frequency) % 1.0
    return t, np.where(phase < duty, 1.0, 0.0)


def test_crossings_rise_and_fall_of_a_ramp():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75])


def test_crossings_reject_bad_input():
    with pytest.raises(ValueError):
        measure.crossings([], [], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 1], [0, 1, 0], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, 1, 0], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, np.nan], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


def test_frequency_of_a_known_clock():
    t = np.linspace(0.0, 20e-9, 40001)
    edges = measure.crossings(t, np.sin(2 * np.pi * 5.375e9 * t + 0.3), 0.0, "rise")
    assert measure.frequency(edges) == pytest.approx(5.375e9, rel=1e-6)
    assert measure.frequency(edges, start=10e-9) == pytest.approx(5.375e9, rel=1e-6)
    with pytest.raises(ValueError):
        measure.frequency(edges, start=30e-9)


def test_division_counts_follow_the_ratio():
    t, v = square(1e9, 100e-9)
    in_edges = measure.crossings(t, v, 0.5, "rise")
    out_edges = in_edges[[0, 21, 43, 64, 86]] + 0.1e-9
    assert list(measure.division_counts(in_edges, out_edges)) == [21, 22, 21, 22]
    with pytest.raises(ValueError):
        measure.division_counts(in_edges, out_edges[:1])
    with pytest.raises(ValueError):
        measure.division_counts(in_edges, out_edges[::-1])


def test_phase_error_sign_and_size():
    reference = np.arange(10) * 4e-9
    lagging = reference[1:] + 250e-12
    leading = reference[1:] - 30e-12
    assert measure.phase_errors(reference, lagging) == pytest.approx(np.full(9, 250e-12))
    assert measure.phase_errors(reference, leading) == pytest.approx(np.full(9, -30e-12))


def test_average_power_of_a_known_current():
    t = np.linspace(0, 10e-9, 1001)
    current = -np.where((t * 1e9) % 1.0 < 0.25, 4e-3, 0.0)
    assert measure.average_power(t, current, 0.7, 2e-9, 8e-9) == pytest.approx(0.7e-3, rel=0.02)
    with pytest.raises(ValueError):
        measure.average_power(t, current, 0.7, 2e-9, 20e-9)


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(ring) v(div)\n 0 0 0\n 1e-12 0.1 0.7\n")
    columns = measure.read_wrdata(path, ["v(ring)"])
    assert list(columns) == ["time", "v(ring)"]
    assert columns["v(ring)"] == pytest.approx([0, 0.1])
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["v(vc)"])
    path.write_text(" time v(ring)\n 0 0\n 1e-12 x\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["v(ring)"])
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(ring)"])


LOG = """Circuit: pump matching testbench
ical_ua = 3.0159852959e+01
up_rise             =  3.559294e-09
source_ua = 3.0145477223e+01
sink_ua = 3.0158941060e+01
reached = 1.0000000000e+00
cpu_s = 5.71
"""


def test_figures_of_a_known_log():
    values = measure.figures(LOG, ["source_ua", "sink_ua", "cpu_s"])
    assert values == {"source_ua": 30.145477223, "sink_ua": 30.15894106, "cpu_s": 5.71}
    assert measure.figures("  v_m_v = -0.3248\n", ["v_m_v"]) == {"v_m_v": -0.3248}


@pytest.mark.parametrize("log, message", [
    (LOG.replace("sink_ua = 3.0158941060e+01\n", ""), "printed no sink_ua"),
    (LOG.replace("3.0158941060e+01", "3.01x58e+01"), "not a number"),
    (LOG.replace("3.0158941060e+01", ""), "not a number"),
    (LOG.replace("3.0158941060e+01", "inf"), "not a number"),
    (LOG + "sink_ua = 29.9\n", "printed twice"),
])
def test_figures_refuse_a_missing_garbled_or_changed_figure(log, message):
    with pytest.raises(ValueError, match=message):
        measure.figures(log, ["source_ua", "sink_ua"])


def test_a_repeat_with_the_same_value_is_kept():
    assert measure.figures(LOG + "sink_ua = 3.0158941060e+01\n", ["sink_ua"]) == {"sink_ua": 30.15894106}


def test_reached_is_checked_only_when_asked():
    stopped = LOG.replace("reached = 1.0000000000e+00", "reached = 0")
    assert measure.figures(stopped, ["sink_ua"]) == {"sink_ua": 30.15894106}
    with pytest.raises(ValueError, match="stop time"):
        measure.figures(stopped, ["sink_ua"], reached=True)
    assert measure.figures(LOG, ["sink_ua"], reached=True) == {"sink_ua": 30.15894106}


def test_results_file(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase name="a"/><testcase name="b"><failure message="late"/>'
                    '</testcase><testcase name="c"><error>crashed</error></testcase><testcase name="d"><skipped/>'
                    '</testcase></testsuite></testsuites>')
    assert measure.read_results(path) == [("a", True, ""), ("b", False, "late"), ("c", False, "crashed"),
                                          ("d", False, "")]
    for text in ("<testsuites/>", "<testsuites"):
        path.write_text(text)
        with pytest.raises(ValueError):
            measure.read_results(path)
    with pytest.raises(ValueError, match="missing"):
        measure.read_results(tmp_path / "none.xml")
