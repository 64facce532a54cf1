import numpy as np
import pytest

from stofrac.measurements import spice


def test_a_run_that_ends_early_fails():
    columns = {"time": np.array([0.0, 1e-9, 2e-9])}
    spice.reached(columns, 2e-9)
    with pytest.raises(spice.SimulationError):
        spice.reached(columns, 3e-9)


def test_a_deck_with_an_error_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("broken deck\nr1 a 0\n.tran 1p 1n\n.end\n", tmp_path, "broken")


def test_a_good_deck_runs(tmp_path):
    log, cpu = spice.run("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.op\n.print op v(b)\n.end\n", tmp_path, "good")
    assert cpu >= 0
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1")


def test_a_failed_initial_time_point_is_told_apart():
    stuck = 'Transient solution failed -\ndoAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "b0"\n'
    error = spice.exit_error(1, stuck, "isf.sp")
    assert isinstance(error, spice.InitialPointError)
    other = spice.exit_error(1, "Error: unknown subckt: vco\n", "isf.sp")
    assert isinstance(other, spice.SimulationError) and not isinstance(other, spice.InitialPointError)
