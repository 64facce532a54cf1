import numpy as np
import pytest

from stofrac.measurements import spice
from stofrac.benches import loopbench


def test_bits_are_least_significant_first():
    assert loopbench.bits(6) == [0, 1, 1, 0]
    assert loopbench.bits(13) == [1, 0, 1, 1]


def test_stand_ins_replace_their_cells():
    netlist = loopbench.pll_netlist(loopbench.RING_AND_DIVIDERS + ["pfd"])
    assert " vco_bhv\n" in netlist and " pfd_bhv\n" in netlist
    assert " cp\n" in netlist and " cp_bhv" not in netlist


def test_stand_in_divider_leaves_the_netlist():
    netlist = loopbench.pll_netlist(loopbench.RING_AND_DIVIDERS)
    assert "xmmd" not in netlist
    assert "xdiv16" in netlist and " div16_bhv\n" in netlist


def test_the_digital_ring_net_carries_no_capacitor():
    assert "Cw_ring" not in loopbench.pll_netlist(loopbench.RING_AND_DIVIDERS)
    assert "Cw_ring" in loopbench.pll_netlist([])
    assert "Cw_div" in loopbench.pll_netlist(loopbench.RING_AND_DIVIDERS)


@pytest.mark.parametrize("behavioural", [["vco"], ["mmd"], ["vco", "mmd", "div16"], ["clkbuf", "pfd"]])
def test_the_ring_and_its_loads_are_swapped_together(behavioural):
    with pytest.raises(ValueError):
        loopbench.pll_netlist(behavioural)


def fake_corner(tmp_path):
    return {"folder": tmp_path, "header": "header.spice", "netlist": "cells.spice", "vdd": 0.7, "name": "tt",
            "rscale": 1.0, "cscale": 1.0, "wire": "0.15f"}


def test_the_settling_deck_keeps_the_ring_digital(tmp_path):
    deck = loopbench.loop_deck(fake_corner(tmp_path), loopbench.RING_AND_DIVIDERS, tmp_path, 7, 4, 0.33, 1e-9, None,
                               22e-9)
    lines = deck.splitlines()
    assert f".tran 1p 2.2e-08 0 {loopbench.BEHAVIOURAL_MAX_STEP_S:.3g}" in lines
    assert "alogic_in [rstn] [logic_rstn] logic_adc" in lines
    assert any(line.startswith("alogic [ring logic_rstn] ") for line in lines)
    written = next(line for line in lines if line.startswith("wrdata"))
    assert "v(ring)" not in written and "v(clk_out)" not in written and "v(div_out)" in written
    library = (tmp_path / "behavioural.sp").read_text()
    assert "aosc vtune out vco_table" in library and "adc_bridge" not in library.split(".subckt vco_bhv")[1]


def test_the_transistor_deck_keeps_its_step_and_waveforms(tmp_path):
    deck = loopbench.loop_deck(fake_corner(tmp_path), [], tmp_path, 7, 4, 0.33, 1e-9, None, 22e-9)
    lines = deck.splitlines()
    assert f".tran 1p 2.2e-08 0 {loopbench.MAX_STEP_S:.3g}" in lines
    assert loopbench.MAX_STEP_S < loopbench.BEHAVIOURAL_MAX_STEP_S
    assert "alogic_in [rstn div_out] [logic_rstn logic_div] logic_adc" in lines
    written = next(line for line in lines if line.startswith("wrdata"))
    assert all(vector in written.split() for vector in loopbench.LOOP_VECTORS)


def test_the_decks_guess_the_calibration_references_diode_nodes(tmp_path):
    deck = loopbench.loop_deck(fake_corner(tmp_path), [], tmp_path, 7, 4, 0.33, 1e-9, None, 22e-9)
    guesses = next(line for line in deck.splitlines() if line.startswith(".nodeset"))
    assert "v(xpll.xcalref.vmx)=0.455" in guesses and "v(xpll.xcalref.vp)=0.33" in guesses
    cell = (loopbench.ROOT / "cells" / "calref.sp").read_text().split()
    for node in ("vmx", "vpx", "vm", "vp"):
        assert node in cell and f"xcalref.{node})" in guesses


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


def test_the_logic_timing_of_the_transistor_deck_is_kept():
    assert loopbench.logic_timing([]) == ("1e-12", "150e-12", "25e-12")


def test_the_stand_in_logic_outlasts_a_step_and_keeps_the_divider_edge():
    cosim, modulus, divider = (float(value) for value in loopbench.logic_timing(loopbench.RING_AND_DIVIDERS))
    assert cosim > loopbench.BEHAVIOURAL_MAX_STEP_S
    assert modulus > 0 and divider > 0
    assert loopbench.OSCILLATOR_DELAY_S + cosim + divider == pytest.approx(loopbench.RING_TO_DIVIDER_S, rel=1e-9)
    assert loopbench.OSCILLATOR_DELAY_S + cosim + modulus == pytest.approx(loopbench.RING_TO_MODULUS_S, rel=1e-9)
    # a ring step of half a period would let the oscillator miss an edge
    assert loopbench.BEHAVIOURAL_MAX_STEP_S < 0.5 / 6.8e9


def test_the_oscillator_delay_is_the_stand_in_ring_s():
    library = (loopbench.ROOT / "benches" / "behavioural" / "blocks.sp").read_text()
    model = next(line for line in library.splitlines() if line.startswith(".model vco_table d_osc"))
    delays = dict(word.split("=") for word in model.split() if "_delay=" in word)
    assert float(delays["rise_delay"]) == float(delays["fall_delay"]) == loopbench.OSCILLATOR_DELAY_S


def test_the_loop_decks_print_reached_and_their_cpu(tmp_path):
    deck = loopbench.loop_deck(fake_corner(tmp_path), [], tmp_path, 7, 4, 0.33, 1e-9, None, 22e-9)
    control = deck.split(".control")[1].split(".endc")[0].splitlines()
    assert control.index("run") < next(index for index, line in enumerate(control) if line.startswith("wrdata"))
    assert "if t_end ge 2.1999e-08" in control
    assert '  echo "reached = 1"' in control and '  echo "reached = 0"' in control
    assert loopbench.CPU_LINE in control and "'cpu_s'" in loopbench.CPU_LINE


def test_a_loop_deck_that_reached_its_stop_gives_its_cpu():
    log = "some ngspice output\ncpu_s = 1234.50\nreached = 1\n"
    assert loopbench.deck_figures(log, "loop") == {"reached": 1.0, "cpu_s": 1234.5}


@pytest.mark.parametrize("log", [
    "cpu_s = 12.0\nreached = 0\n",
    "cpu_s = 12.0\n",
    "reached = 1\n",
    "cpu_s = 12.0\nreached = yes\n",
    "cpu_s = nan\nreached = 1\n",
    "",
])
def test_a_loop_deck_that_stopped_or_printed_nothing_fails(log):
    with pytest.raises(spice.SimulationError):
        loopbench.deck_figures(log, "loop")


def test_the_retuned_probe_stops_past_the_first_edge_after_the_hold():
    stop = loopbench.retuned_probe_stop([2.76e-9, 6.67e-9, 10.58e-9, 14.49e-9])
    assert stop == pytest.approx(10.58e-9 * 1.01 + 50e-12, abs=1e-15)
    assert loopbench.retuned_probe_stop([14.49e-9, 10.58e-9, 6.67e-9, 2.76e-9]) == stop


def test_an_edge_that_the_retune_can_move_into_the_hold_is_passed_over():
    # 10.05 ns moves to 9.95 ns at a 1 % shift, so the retuned deck must reach the next edge
    stop = loopbench.retuned_probe_stop([6.1e-9, 10.05e-9, 14.0e-9])
    assert stop == pytest.approx(14.0e-9 * 1.01 + 50e-12, abs=1e-15)


def test_the_retuned_probe_is_never_longer_than_the_first():
    assert loopbench.retuned_probe_stop([6e-9, 21.9e-9]) == loopbench.PROBE_STOP_S == pytest.approx(22e-9)


@pytest.mark.parametrize("edges", [[], [3e-9, 9.9e-9], [10.05e-9]])
def test_a_probe_without_an_edge_after_the_hold_fails(edges):
    with pytest.raises(spice.SimulationError):
        loopbench.retuned_probe_stop(edges)


def probe_columns(stop, edges, step=1e-12):
    time = np.arange(0, stop + step / 2, step)
    wave = np.zeros_like(time)
    for edge in edges:
        wave[(time >= edge) & (time < edge + 1e-9)] = 0.7
    return {"time": time, "v(div_out)": wave}


def test_the_reference_is_placed_from_the_retuned_probe(monkeypatch, tmp_path):
    stops = []
    decks = []

    def run(text, folder, name):
        stops.append(float(text.split(".tran 1p ")[1].split()[0]))
        decks.append(text)
        (folder / "loop.txt").write_text("")
        return "cpu_s = 10.0\nreached = 1\n", 10.0

    def read(path, vectors):
        # the retuned ring is slower, so its edge after the hold comes 5 ps later
        shift = 5e-12 if len(stops) > 1 else 0.0
        return probe_columns(stops[-1], [2.76e-9, 6.67e-9, 10.58e-9 + shift, 14.49e-9 + shift])

    monkeypatch.setattr(loopbench, "build_logic", lambda folder, behavioural: None)
    monkeypatch.setattr(loopbench.spice, "run", run)
    monkeypatch.setattr(loopbench.measure, "read_wrdata", read)
    result = loopbench.closed_loop(fake_corner(tmp_path), [], tmp_path, (7, 4, 0.327), None, 10, 250e-12, "loop",
                                   lambda columns, vtune: vtune + 3e-4)
    _, release, stop, seconds, vtune = result
    assert stops[0] == pytest.approx(22e-9)
    assert stops[1] == pytest.approx(10.58e-9 * 1.01 + 50e-12, rel=1e-5)
    assert seconds == (20.0, 10.0) and vtune == pytest.approx(0.3273)
    # the reference leads the retuned probe's edge by 250 ps, and rst is released half a cycle before it
    assert release == pytest.approx(10.585e-9 - 250e-12 - 2e-9, abs=1e-12)
    assert stop == pytest.approx(release + 40e-9)
    assert "v(xpll.vc)=0.3273 " in decks[1] and "v(xpll.vc)=0.327 " in decks[0]
