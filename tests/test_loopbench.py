import pytest

from stofrac import loopbench, spice


def test_bits_are_least_significant_first():
    assert loopbench.bits(6) == [0, 1, 1, 0]
    assert loopbench.bits(13) == [1, 0, 1, 1]


def test_stand_ins_replace_their_cells():
    netlist = loopbench.pll_netlist(["vco", "pfd"])
    assert " vco_bhv\n" in netlist and " pfd_bhv\n" in netlist
    assert " cp\n" in netlist and " cp_bhv" not in netlist


def test_stand_in_divider_leaves_the_netlist():
    netlist = loopbench.pll_netlist(["mmd"])
    assert "xmmd" not in netlist
    assert "xdiv16" in netlist


def test_every_block_has_a_stand_in():
    library = (loopbench.ROOT / "benches" / "behavioural" / "blocks.sp").read_text()
    for block in loopbench.BLOCKS:
        if block != "mmd":
            assert f".subckt {block}_bhv " in library


def test_start_holds_the_filter_and_the_ring():
    conditions = loopbench.start_ic([], 0.7, 0.32)
    assert "v(xpll.vtune)=0.32" in conditions and "v(xpll.xlf.zero)=0.32" in conditions
    assert "v(xpll.xvco.x0)=0" in conditions
    assert "xvco" not in loopbench.start_ic(["vco"], 0.7, 0.32)


def test_the_bench_refuses_to_run_outside_the_sign_off_tool(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.corner()


def test_a_corner_without_its_resistor_spread_fails(monkeypatch, tmp_path):
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                        "SIGNOFF_VDD": "0.7", "SIGNOFF_CORNER": "tt"}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_RSCALE", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.corner()
    monkeypatch.setenv("SIGNOFF_RSCALE", "1.2")
    assert spice.corner()["rscale"] == 1.2
