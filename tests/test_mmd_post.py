import numpy as np
import pytest

from stofrac.measurements import mmd_post

PERIOD = 1.0
MODULI = [0, 11, 5, 3, 9, 1, 7, 10, 2, 6, 8, 4]


def divider(divisions, latency=1, slip=None):
    """Input edges, out edges and the p value at each out edge of an ideal divider."""
    present = [0] + [MODULI[k % len(MODULI)] for k in range(divisions)]
    out_index = [3]
    for k in range(divisions):
        source = k - (latency - 1)
        ratio = 16 + (present[source] if source >= 0 else 0)
        if k == slip:
            ratio += 1
        out_index.append(out_index[-1] + ratio)
    in_edges = PERIOD * np.arange(out_index[-1] + 20)
    out_edges = in_edges[out_index] + 0.3 * PERIOD
    return in_edges, out_edges, np.array(present)


def test_right_sequence_has_no_errors():
    in_edges, out_edges, moduli = divider(60)
    assert mmd_post.score(in_edges, out_edges, moduli) == (0, 59)


def test_one_division_off_by_one():
    in_edges, out_edges, moduli = divider(60, slip=25)
    assert mmd_post.score(in_edges, out_edges, moduli) == (1, 59)


def test_latency_off_by_one_division():
    in_edges, out_edges, moduli = divider(60, latency=2)
    errors, divisions = mmd_post.score(in_edges, out_edges, moduli)
    assert errors > divisions // 2


def write_waveforms(folder, divisions, vdd=0.7, steps=8, stop=None):
    """An ideal run's waveforms; with stop, out stays low from that out edge on."""
    in_edges, out_edges, moduli = divider(divisions)
    t = np.arange(0, in_edges[-1], PERIOD / steps) * 1e-10
    phase = (t / 1e-10) % PERIOD
    clock = np.where(phase < 0.5 * PERIOD, vdd, 0.0)
    out = np.zeros_like(t)
    for edge in out_edges[:stop] * 1e-10:
        out[(t >= edge) & (t < edge + 2e-10)] = vdd
    # each value is launched a little after the out edge that precedes the one it is sampled at
    value = np.zeros(t.size, dtype=int)
    for k in range(1, len(out_edges)):
        value[t >= (out_edges[k - 1] + 4.0) * 1e-10] = moduli[k]
    columns = [t, clock, out] + [vdd * ((value >> bit) & 1) for bit in range(4)]
    header = "time v(in) v(out) v(p0) v(p1) v(p2) v(p3)"
    np.savetxt(folder / "mmd.dat", np.column_stack(columns), header=header, comments="")


def test_waveform_file_is_checked(tmp_path):
    write_waveforms(tmp_path, 60)
    errors, divisions, delays = mmd_post.check(tmp_path, 58)
    assert (errors, divisions) == (0, 59)
    assert delays.min() > 0


def test_divisions_short_of_the_schedule_count_as_miscounted(tmp_path):
    write_waveforms(tmp_path, 60)
    errors, divisions, _ = mmd_post.check(tmp_path, 62)
    assert (errors, divisions) == (4, 59)


def test_stopped_divider_counts_the_rest_as_miscounted(tmp_path):
    write_waveforms(tmp_path, 60, stop=31)
    errors, divisions, _ = mmd_post.check(tmp_path, 58)
    assert divisions == 29
    assert errors == 59 - 29


def test_divider_without_edges_counts_every_division_as_miscounted(tmp_path):
    write_waveforms(tmp_path, 60, stop=1)
    assert mmd_post.check(tmp_path, 12)[:2] == (13, 0)


def test_no_launches_fails(tmp_path):
    write_waveforms(tmp_path, 60)
    with pytest.raises(ValueError):
        mmd_post.check(tmp_path, 0)


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        mmd_post.check(tmp_path, 12)


def test_garbled_file_raises(tmp_path):
    (tmp_path / "mmd.dat").write_text("time v(in) v(out) v(p0) v(p1) v(p2) v(p3)\n0 0 0 0 0 x 0\n")
    with pytest.raises(ValueError):
        mmd_post.check(tmp_path, 12)


def test_missing_pin_raises(tmp_path):
    (tmp_path / "mmd.dat").write_text("time v(in) v(out) v(p0) v(p1) v(p2)\n0 0 0 0 0 0\n1 0 0 0 0 0\n")
    with pytest.raises(ValueError):
        mmd_post.check(tmp_path, 12)


@pytest.mark.parametrize("log, expected", [("x\nstalled = 1\n", True), ("  stalled = 0\ny = 2\n", False)])
def test_stalled_line_is_read(log, expected):
    assert mmd_post.stalled(log) is expected


@pytest.mark.parametrize("log", ["", "stalled = 2\n", "stalled = 0\nstalled = 1\n", "stalled = \n"])
def test_missing_or_garbled_stalled_line_fails(log):
    with pytest.raises(ValueError):
        mmd_post.stalled(log)
