import json
from pathlib import Path

import numpy as np
import pytest

from stofrac.benches import bist
from stofrac.measurements import spice
from stofrac.models import sequence

CASES = Path(__file__).parent / "cases"
LOG = (CASES / "bist_read.log").read_text()


# tester log
def test_the_read_of_a_known_log():
    read = bist.read_back(LOG)
    assert read["count"] == 344
    assert read["gate"] == 256
    assert read["ctrl"] == 0x28
    assert read["gate_open_s"] == pytest.approx(117.016e-9)
    assert read["gate_close_s"] == pytest.approx(1141.016e-9)
    assert read["cpu_s"] == pytest.approx(1150.25)


def test_the_gate_read_is_the_last_one_closed_before_the_read():
    opened, closed = bist.gate_window([100, 1200, 2300], [1100, 2200], 2250)
    assert (opened, closed) == (1200, 2200)
    with pytest.raises(ValueError):
        bist.gate_window([100], [1100], 1000)


@pytest.mark.parametrize("old, new", [
    ("reached = 1", "reached = 0"),
    ("reached = 1\n", ""),
    ("cpu_s = 1150.25", "cpu_s = nan"),
    ("pslverr = 0", "pslverr = 1"),
    ("0x02010158", "0x02000158"),
    ("0x02010158", "0x02010159"),
    ("count = 344", "count = 34x"),
    ("ctrl = 0x00000028", "ctrl = 0x00000008"),
    ("bist: gate_close_ps = 1141016\n", ""),
    ("bist: count = 344 valid = 1 gate = 256\n", ""),
    ("bist: monitor = 0x02010158 polls = 93 read_ps = 1183016\n",
     "bist: monitor = 0x02010158 polls = 93 read_ps = 1183016\nbist: monitor = 0x02010157\n"),
])
def test_a_garbled_or_missing_line_fails(old, new):
    assert old in LOG
    with pytest.raises((ValueError, spice.SimulationError)):
        bist.read_back(LOG.replace(old, new))


@pytest.mark.parametrize("gate", [128, 512, 1024])
def test_a_gate_other_than_256_or_4096_fails(gate):
    word = (gate << 17) | (1 << 16) | 344
    log = LOG.replace("0x02010158", f"0x{word:08x}").replace("gate = 256", f"gate = {gate}")
    with pytest.raises(ValueError, match="gate"):
        bist.read_back(log)
    with pytest.raises(ValueError):
        bist.frequency_from_count(344, gate)
    with pytest.raises(ValueError):
        bist.expected_count(5.375e9, gate)


def test_an_empty_log_fails():
    with pytest.raises(ValueError):
        bist.read_back("")


# count judgement
@pytest.mark.parametrize("gate", [256, 4096])
@pytest.mark.parametrize("sign", [1, -1])
def test_one_count_off_passes_and_two_fail(gate, sign):
    ring_hz = 5.375e9
    ideal = ring_hz / 16 * gate / 250e6
    assert ideal == int(ideal)
    difference, passed = bist.judge_count(int(ideal) + sign, ring_hz, gate)
    assert difference == pytest.approx(sign)
    assert passed is True
    difference, passed = bist.judge_count(int(ideal) + 2 * sign, ring_hz, gate)
    assert difference == pytest.approx(2 * sign)
    assert not passed


def test_the_code_means_its_frequency():
    assert bist.frequency_from_count(344, 256) == pytest.approx(5.375e9)
    assert bist.frequency_from_count(5504, 4096) == pytest.approx(5.375e9)
    assert bist.expected_count(4.75e9, 4096) == pytest.approx(4864)
    assert bist.expected_count(6.0e9, 256) == pytest.approx(384)


# ring frequency from the waveforms
def square(t, frequency, vdd):
    return vdd * (np.sin(2 * np.pi * frequency * t) > 0)


def test_the_ring_frequency_over_the_gate():
    vdd = 0.7
    t = np.arange(0, 200e-9, 1e-12)
    columns = {"time": t, "v(ring)": np.sin(2 * np.pi * 5.2e9 * t) * vdd / 2 + vdd / 2,
               "v(mon_out)": square(t, 5.2e9 / 16, vdd)}
    frequency, ring_edges, mon_edges = bist.ring_frequency(columns, vdd, 20e-9, 180e-9)
    assert frequency == pytest.approx(5.2e9, rel=1e-5)
    assert ring_edges == pytest.approx(5.2e9 * 160e-9, abs=1)
    assert mon_edges == pytest.approx(5.2e9 / 16 * 160e-9, abs=1)


def test_a_still_div16_fails():
    vdd = 0.7
    t = np.arange(0, 50e-9, 1e-12)
    columns = {"time": t, "v(ring)": square(t, 5e9, vdd), "v(mon_out)": np.zeros_like(t)}
    with pytest.raises(ValueError):
        bist.ring_frequency(columns, vdd, 5e-9, 45e-9)


# lock point
def test_the_lock_point_nearest_5p375_ghz():
    band, vtune, frequency, source = bist.lock_point("tt")
    assert (band, vtune) == (7, pytest.approx(0.306568))
    assert frequency == pytest.approx(5.375e9, rel=0.005)
    assert "lock_points_tt.json" in source


def test_a_garbled_lock_point_file_fails(tmp_path):
    path = tmp_path / "lock_points_tt.json"
    path.write_text(json.dumps({"run": "x", "points": [{"band": 7}]}))
    with pytest.raises(ValueError):
        bist.lock_point("tt", path=path)
    with pytest.raises(ValueError):
        bist.lock_point("tt", path=tmp_path / "missing.json")


# model
def test_the_test_step_counts_and_hands_back():
    # a ring that starts at cycle 19 with one count a cycle, so the gate must open 16 cycles into the step
    count, ready = sequence.test_count(lambda cycle: 16.0 * max(0, cycle - 19), 3, 256)
    assert count == 256
    assert ready == 3 + 16 + 256 + 8
    count, _ = sequence.test_count(lambda cycle: cycle * 21.5, 3, 256)
    assert count == 369 - 25
    count, _ = sequence.test_count(lambda cycle: 8.0 + cycle * 21.5, 0, 4096)
    assert count == 5504


def test_the_model_sweep_over_the_range():
    rows = bist.model_sweep()
    assert len(rows) == 26
    assert rows[0]["frequency_hz"] == pytest.approx(4.75e9)
    assert rows[-1]["frequency_hz"] == pytest.approx(6.0e9)
    for row in rows:
        assert row["gate"] == 4096
        assert abs(row["count"] - row["frequency_hz"] / 16 * 4096 / 250e6) < 1
        assert row["code_hz"] == pytest.approx(row["count"] * 16 * 250e6 / 4096)
    assert abs(bist.worst_ppm(rows)["error_ppm"]) < 1e6 / 4864


def test_the_worst_error_is_the_largest_either_sign():
    low = {"error_ppm": -120.0}
    high = {"error_ppm": 80.0}
    assert bist.worst_ppm([low, high]) is low
    assert bist.worst_ppm([high, low]) is low
    with pytest.raises(ValueError):
        bist.worst_ppm([])


# the tester through d_cosim on ideal clocks
def test_the_tester_reads_an_ideal_clock(tmp_path):
    bist.build_tester(spice.prepare(tmp_path))
    log, _ = spice.run((CASES / "bist_ideal.sp").read_text(), tmp_path, "bist")
    read = bist.read_back(log)
    assert read["gate"] == 256
    assert read["gate_close_s"] - read["gate_open_s"] == pytest.approx(256 / 250e6, abs=2e-12)
    difference, passed = bist.judge_count(read["count"], 5.4321e9, read["gate"])
    assert passed, f"count {read['count']}, {difference:+.3f} from the clock"
