import pytest

from stofrac.measurements import spice
from stofrac.benches import crossings, ringsweep


def test_a_crossing_gets_its_kit_temperature_supply_and_passives(tmp_path):
    corner = crossings.corner("slow_cold", tmp_path / "slow_cold")
    assert corner["name"] == "slow_cold"
    assert corner["vdd"] == 0.665 and corner["rscale"] == 1.2 and corner["cscale"] == 1.2
    header = open(corner["header"]).read().splitlines()
    assert header[0] == "* slow_cold"
    assert header[1] == f".include {ringsweep.MODELS / '7nm_SS.pm'}"
    assert ".temp -40" in header
    assert {".param vdd=0.665", ".param rscale=1.2", ".param cscale=1.2"} <= set(header)
    cells = open(corner["netlist"]).read()
    for cell in ("bias", "cp", "vco", "calref", "clkbuf"):
        assert f"cells/{cell}.sp" in cells
    assert (tmp_path / "slow_cold" / ".spiceinit").is_file()


def test_the_crossings_differ_from_each_other(tmp_path):
    fast = open(crossings.corner("fast_hot_low", tmp_path / "a")["header"]).read()
    large = open(crossings.corner("ff_large_passives", tmp_path / "b")["header"]).read()
    assert "7nm_FF.pm" in fast and ".temp 125" in fast and ".param rscale=0.8" in fast
    assert ".param vdd=0.735" in large and ".temp -40" in large and ".param cscale=1.2" in large


@pytest.mark.parametrize("name", ["tt", "ff", "slow_hot"])
def test_a_sign_off_corner_or_an_unknown_name_is_refused(tmp_path, name):
    with pytest.raises(ValueError):
        crossings.corner(name, tmp_path)


def test_a_missing_cell_fails():
    with pytest.raises(spice.SimulationError):
        crossings.netlist_text(["vco", "nocell"])
