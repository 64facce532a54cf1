import numpy as np
import pytest

from stofrac import ringsweep

VOLTAGES = np.array([0.20, 0.25, 0.30, 0.35, 0.40, 0.45])
STEP = 1.08
TUNING = 1.15


def ideal_table():
    """Bands 8 % apart, each falling linearly by 15 % of its high end over the window."""
    bands = np.arange(16)[:, None]
    return 10 * STEP ** -bands * (TUNING - 0.6 * (VOLTAGES[None, :] - 0.20))


def test_known_figures():
    result = ringsweep.figures(VOLTAGES, ideal_table())
    assert result["band0_low_edge_ghz"] == pytest.approx(11.5)
    assert result["band15_high_edge_ghz"] == pytest.approx(10 * STEP ** -15)
    assert result["step_min_pct"] == pytest.approx(8.0)
    assert result["step_max_pct"] == pytest.approx(8.0)
    overlap = (TUNING / STEP - 1) / (np.sqrt(TUNING) * (1 - 1 / STEP))
    assert result["overlap_min_pct"] == pytest.approx(100 * overlap)
    # bands 10 and 11 both cross 4.75 GHz, and the slower one has the lower gain
    assert result["gain_near_4p75_ghz_per_v"] == pytest.approx(10 * STEP ** -11 * 0.6)


@pytest.mark.parametrize("narrow", [3, 11])
def test_smallest_overlap_and_largest_step_found_anywhere(narrow):
    table = ideal_table()
    table[narrow + 1:] /= 1.03
    result = ringsweep.figures(VOLTAGES, table)
    assert result["step_max_pct"] == pytest.approx(100 * (STEP * 1.03 - 1))
    assert result["step_min_pct"] == pytest.approx(8.0)
    overlap = (TUNING / (STEP * 1.03) - 1) / (np.sqrt(TUNING) * (1 - 1 / (STEP * 1.03)))
    assert result["overlap_min_pct"] == pytest.approx(100 * overlap)


def test_table_short_of_the_window_fails():
    with pytest.raises(ValueError):
        ringsweep.figures(VOLTAGES[1:], ideal_table()[:, 1:])


def write(path, rows):
    path.write_text("corner,band,vtune_v,frequency_ghz,cpu_s\n" + "".join(f"tt,{row}\n" for row in rows))


def test_table_round_trip(tmp_path):
    table = ideal_table()
    rows = [f"{band},{vtune},{table[band, index]},2.0" for band in range(16) for index, vtune in enumerate(VOLTAGES)]
    write(tmp_path / "sweep.csv", rows)
    voltages, values = ringsweep.read_table(tmp_path / "sweep.csv")
    assert np.allclose(voltages, VOLTAGES)
    assert np.allclose(values, table)


def test_missing_band_fails(tmp_path):
    rows = [f"{band},{vtune},5.0,2.0" for band in range(15) for vtune in VOLTAGES]
    write(tmp_path / "sweep.csv", rows)
    with pytest.raises(ValueError):
        ringsweep.read_table(tmp_path / "sweep.csv")


def test_garbled_row_fails(tmp_path):
    rows = [f"{band},{vtune},5.0,2.0" for band in range(16) for vtune in VOLTAGES]
    rows[7] = "3,0.30,fast,2.0"
    write(tmp_path / "sweep.csv", rows)
    with pytest.raises(ValueError):
        ringsweep.read_table(tmp_path / "sweep.csv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        ringsweep.read_table(tmp_path / "absent.csv")


def test_run_without_stop_time_fails():
    with pytest.raises(ringsweep.spice.SimulationError):
        ringsweep.frequency("frequency_ghz = 5.0\nreached = 0\n")
    with pytest.raises(ringsweep.spice.SimulationError):
        ringsweep.frequency("reached = 1\n")
    assert ringsweep.frequency("frequency_ghz = 5.25e+00\nreached = 1\n") == 5.25


@pytest.mark.parametrize("flat", [2, 13])
def test_least_tuning_below_mid_found_anywhere(flat):
    table = ideal_table()
    result = ringsweep.figures(VOLTAGES, table, vm=0.3248)
    at_mid = TUNING - 0.6 * (0.3248 - 0.20)
    assert result["below_mid_min_pct"] == pytest.approx(100 * (TUNING / at_mid - 1))
    assert result["above_mid_min_pct"] == pytest.approx(100 * (at_mid - 1))
    table[flat, 0] = table[flat, 1]
    flattened = ringsweep.figures(VOLTAGES, table, vm=0.3248)
    expected = (TUNING - 0.6 * 0.05) / at_mid - 1
    assert flattened["below_mid_min_pct"] == pytest.approx(100 * expected)
