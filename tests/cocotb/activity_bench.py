import os
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, First, RisingEdge, Timer

from bus import CTRL, DIVIDER, ENABLE, FRAC_EN, SEED, Apb, divider_word
from driver import Driver
from plant import REF_PERIOD_PS
from stofrac.models import fit, model

ROOT = Path(__file__).resolve().parents[2]

SEED_WORD = 0x00001
N_INT = 21
FRAC = 0x5A5A5

# cycles allowed from enable to LOCK, as in the logic bench
LOCK_LIMIT = 2855 + 2 * 272 + 4 * 64

# stofrac.benches.flowbench sets both and hands the same values to the dump module
SETTLE = int(os.environ.get("ACTIVITY_SETTLE", "64"))
WINDOW = int(os.environ.get("ACTIVITY_WINDOW", "2048"))


@cocotb.test()
async def fractional_lock(dut):
    """Cold start in fractional mode on the tt fit, then run the dump window at lock."""
    p = fit.read(ROOT / "tests" / "cases" / "fitted_tt.json")

    dut.rst_n.value = 0
    dut.div_clk.value = 0
    dut.mon_clk.value = 0
    apb = Apb(dut)
    driver = Driver(dut, p, model.ring_frequency(p, 0, p.v_m))
    driver.start()
    await Timer(8 * REF_PERIOD_PS, unit="ps")
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    await ClockCycles(dut.ref_clk, 4)
    driver.follow()

    await apb.write(SEED, SEED_WORD)
    await apb.write(DIVIDER, divider_word(N_INT, FRAC))
    await apb.write(CTRL, ENABLE | FRAC_EN)

    timer = Timer(LOCK_LIMIT * REF_PERIOD_PS, unit="ps")
    if await First(RisingEdge(dut.lock), timer) is timer:
        raise AssertionError(f"no LOCK within {LOCK_LIMIT} reference cycles")
    dut._log.info("LOCK at %d ps", driver.now_ps)

    # the test ends on the edge that closes the dump window, so no bus access follows it
    await ClockCycles(dut.ref_clk, SETTLE + WINDOW)
    if not int(dut.lock.value):
        raise AssertionError("LOCK lost before the end of the window")
