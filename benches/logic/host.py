"""APB host"""

from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

PCLK_PERIOD_NS = 20

# register byte addresses
CTRL = 0x00
STATUS = 0x04
CAL = 0x08
FREQ = 0x0C
DUTY = 0x10
GAIN = 0x14

# CTRL bits
CTRL_EN = 1 << 0
CTRL_START = 1 << 1
CTRL_BIST_FREQ = 1 << 2
CTRL_BIST_DUTY = 1 << 3
CTRL_MANUAL = 1 << 4
CTRL_FORCE = 1 << 5
CTRL_SEL_SHIFT = 6

# STATUS bits
STATUS_LOCKED = 1 << 0
STATUS_LOL = 1 << 1
STATUS_REF_LOST = 1 << 2
STATUS_BUSY = 1 << 3
STATUS_CAL_ERROR_SHIFT = 4
STATUS_FREQ_FAIL = 1 << 6


def cal_word(band, ilfd_code, icp_code):
    return band | ilfd_code << 3 | icp_code << 7


def decode_status(word):
    return {
        "locked": word & 1,
        "lol": word >> 1 & 1,
        "ref_lost": word >> 2 & 1,
        "busy": word >> 3 & 1,
        "cal_error": word >> 4 & 3,
        "freq_fail": word >> 6 & 1,
    }


def decode_cal(word):
    return {"band": word & 7, "ilfd_code": word >> 3 & 15, "icp_code": word >> 7 & 15}


class Host:
    """APB master on pclk, with the power-on and host resets."""

    def __init__(self, dut):
        self.dut = dut
        self.clock = None

    def idle(self):
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata"):
            getattr(self.dut, name).value = 0

    def start_clock(self):
        if self.clock is None:
            self.clock = Clock(self.dut.pclk, PCLK_PERIOD_NS, "ns")
            self.clock.start(start_high=False)

    async def reset(self, hold_ns=200):
        """Assert por_n and presetn, then release both."""
        self.idle()
        self.dut.por_n.value = 0
        self.dut.presetn.value = 0
        self.start_clock()
        await Timer(hold_ns, "ns")
        await FallingEdge(self.dut.pclk)
        self.dut.presetn.value = 1
        self.dut.por_n.value = 1

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        await RisingEdge(dut.pclk)
        if not int(dut.pready.value):
            raise AssertionError("pready low in a write")
        await FallingEdge(dut.pclk)
        self.idle()

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        await RisingEdge(dut.pclk)
        if not int(dut.pready.value):
            raise AssertionError("pready low in a read")
        value = int(dut.prdata.value)
        await FallingEdge(dut.pclk)
        self.idle()
        return value
