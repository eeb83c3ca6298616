# ----------------------------------------------------------------------------
# registers.py   Register port of doura_ctrl for the cocotb tests
# ----------------------------------------------------------------------------

from cocotb.triggers import FallingEdge, Timer

NINT, K, M, COMMIT = 0x0, 0x1, 0x2, 0x3
BAND, ICP, G, BBTRIM = 0x4, 0x5, 0x6, 0x7
WINDOW, HOLD, MODE, STATUS = 0x8, 0x9, 0xA, 0xB
TARGET, KVCO, COUNT, MEASURE = 0xC, 0xD, 0xE, 0xF

# The port rests on COUNT between accesses, never on STATUS, whose read
# clears lol.
PARK_ADDRESS = COUNT


async def write(dut, addr, data):
    await FallingEdge(dut.ref_clk)
    dut.reg_addr.value = addr
    dut.reg_wdata.value = data
    dut.reg_we.value = 1
    await FallingEdge(dut.ref_clk)
    dut.reg_we.value = 0
    dut.reg_addr.value = PARK_ADDRESS


async def read(dut, addr):
    await FallingEdge(dut.ref_clk)
    dut.reg_addr.value = addr
    await Timer(1, unit="ps")
    value = dut.reg_rdata.value.to_unsigned()
    await FallingEdge(dut.ref_clk)
    dut.reg_addr.value = PARK_ADDRESS
    return value
