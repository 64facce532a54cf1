from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge

CTRL = 0x00
DIVIDER = 0x04
SEED = 0x08
OVERRIDE = 0x0C
STATUS = 0x10
MONITOR = 0x14

# CTRL
ENABLE = 1 << 0
FRAC_EN = 1 << 1
AUTO_RECAL = 1 << 2
TEST_MODE = 1 << 3
START = 1 << 4
SHORT_GATE = 1 << 5

# STATUS
LOCK = 1 << 0
LOL = 1 << 1
CAL_DONE = 1 << 2
CAL_FAIL = 1 << 3
N_ERROR = 1 << 16
LOCK_FAIL = 1 << 17
STICKY = LOL | CAL_FAIL | N_ERROR | LOCK_FAIL

# OVERRIDE
BAND_OVR = 1 << 4
TRIM_OVR = 1 << 12
OVERRIDE_RESET = 0x700

# MONITOR
VALID = 1 << 16

WAIT_LIMIT = 16


class BusError(RuntimeError):
    pass


def divider_word(n_int, frac):
    return (n_int << 20) | frac


def status_band(status):
    return (status >> 4) & 0xF


def status_trim(status):
    return (status >> 8) & 0xF


def monitor_gate(word):
    return (word >> 17) & 0x1FFF


def status_state(status):
    return (status >> 12) & 0xF


class Apb:
    """APB master on ref_clk. Signals change on the falling edge, so the
    logic never samples them on the edge that drives them."""

    def __init__(self, dut):
        self.dut = dut
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        self.access_ps = None

    async def _transfer(self, address, write, data=0):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.paddr.value = address
        dut.pwrite.value = int(write)
        dut.pwdata.value = data & 0xFFFFFFFF
        dut.psel.value = 1
        dut.penable.value = 0
        await FallingEdge(dut.ref_clk)
        dut.penable.value = 1
        for _ in range(WAIT_LIMIT):
            await RisingEdge(dut.ref_clk)
            if int(dut.pready.value):
                break
        else:
            raise BusError(f"no pready within {WAIT_LIMIT} cycles at {address:#04x}")
        self.access_ps = int(get_sim_time("ps"))
        result = (None if write else int(dut.prdata.value), int(dut.pslverr.value))
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return result

    async def write(self, address, data):
        """Returns pslverr."""
        return (await self._transfer(address, True, data))[1]

    async def read(self, address):
        """Returns prdata, refusing a read that raises pslverr."""
        data, error = await self._transfer(address, False)
        if error:
            raise BusError(f"pslverr on a read of {address:#04x}")
        return data

