import numpy as np
import pytest

from stofrac import mmd_post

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


def write_waveforms(folder, divisions, vdd=0.7, steps=8):
    in_edges, out_edges, moduli = divider(divisions)
    t = np.arange(0, in_edges[-1], PERIOD / steps) * 1e-10
    phase = (t / 1e-10) % PERIOD
    clock = np.where(phase < 0.5 * PERIOD, vdd, 0.0)
    out = np.zeros_like(t)
    for edge in out_edges * 1e-10:
        out[(t >= edge) & (t < edge + 2e-10)] = vdd
    # each value is launched a little after the out edge that precedes the one it is sampled at
    value = np.zeros(t.size, dtype=int)
    for k in range(1, len(out_edges)):
        value[t >= (out_edges[k - 1] + 4.0) * 1e-10] = moduli[k]
    columns = [t, clock, out] + [vdd * ((value >> bit) & 1) for bit in range(4)]
    header = "time v(in) v(out) v(p0) v(p1) v(p2) v(p3)"
    np.savetxt(folder / "mmd.dat", np.column_stack(columns), header=header, comments="")
    (folder / "mmd_rusage.txt").write_text("Total analysis time (seconds) = 12.5\n")


def test_waveform_file_is_checked(tmp_path):
    write_waveforms(tmp_path, 60)
    errors, divisions, delays = mmd_post.check(tmp_path)
    assert (errors, divisions) == (0, 59)
    assert delays.min() > 0


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        mmd_post.check(tmp_path)


def test_garbled_file_raises(tmp_path):
    (tmp_path / "mmd.dat").write_text("time v(in) v(out) v(p0) v(p1) v(p2) v(p3)\n0 0 0 0 0 x 0\n")
    with pytest.raises(ValueError):
        mmd_post.check(tmp_path)


def test_too_few_divisions_raise(tmp_path):
    write_waveforms(tmp_path, 20)
    with pytest.raises(ValueError):
        mmd_post.check(tmp_path)


def test_main_fails_without_a_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mmd_post.main() != 0


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_waveforms(tmp_path, 60)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mmd_post.main() == 0
    printed = capsys.readouterr().out
    assert "count_errors = 0" in printed
    assert "divisions = 59" in printed
    assert "cpu_s = 12.5" in printed
