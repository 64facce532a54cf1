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


@pytest.mark.parametrize("spread", ["SIGNOFF_RSCALE", "SIGNOFF_CSCALE"])
def test_a_corner_without_its_passive_spread_fails(monkeypatch, tmp_path, spread):
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                        "SIGNOFF_VDD": "0.7", "SIGNOFF_CORNER": "ss", "SIGNOFF_RSCALE": "1.2",
                        "SIGNOFF_CSCALE": "1.2"}.items():
        monkeypatch.setenv(name, value)
    assert spice.corner()["rscale"] == 1.2 and spice.corner()["cscale"] == 1.2
    monkeypatch.delenv(spread)
    with pytest.raises(spice.SimulationError):
        spice.corner()


def test_the_logic_drives_only_the_pins_that_the_joined_netlist_has():
    ports = "vdd vss ref rst en cal sel0 sel1 sel2 pre b0 b1 b2 b3 t0 t1 t2 t3 p0 p1 p2 p3 clk_out div_out".split()
    levels = loopbench.control_levels(9, 6, ports)
    assert levels["sel2"] == 0 and levels["cal"] == 0 and levels["pre"] == 0 and levels["en"] == 1
    assert [levels[f"b{index}"] for index in range(4)] == [1, 0, 0, 1]
    assert [levels[f"t{index}"] for index in range(4)] == [0, 1, 1, 0]
    assert "sel2" not in loopbench.control_levels(9, 6, [port for port in ports if port != "sel2"])


def test_the_pll_instance_follows_its_ports():
    assert loopbench.pll_instance(["vdd", "vss", "ref", "sel2"]) == "xpll vdd 0 ref sel2 pll"
    assert loopbench.pll_ports()[:2] == ["vdd", "vss"]


def test_stand_ins_keep_the_ports_of_their_cells():
    library = (loopbench.ROOT / "benches" / "behavioural" / "blocks.sp").read_text()
    for block in loopbench.BLOCKS:
        if block == "mmd":
            continue
        cell = (loopbench.ROOT / "cells" / f"{block}.sp").read_text()
        ports = next(line.split()[2:] for line in cell.splitlines() if line.startswith(f".subckt {block} "))
        stand_in = next(line.split()[2:] for line in library.splitlines() if line.startswith(f".subckt {block}_bhv "))
        assert stand_in == ports, block
