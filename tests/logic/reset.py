"""dq_logic in Icarus: every output at a known level after reset."""

import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from dilinkscan.logictrain import OUTPUTS

INPUTS = ("rst_n", "tx_word", "rx_data", "rx_lower", "zq_cmp", "psel", "penable", "pwrite", "paddr", "pwdata", "dbi_data_in",
          "dbi_dq_in", "dbi_n_in")


def unknown_bits(dut):
    """Bits of each output that read X or Z."""
    found = {}
    for name in OUTPUTS:
        value = str(getattr(dut, name).value)
        count = sum(character not in "01" for character in value)
        if len(value) != OUTPUTS[name]:
            raise AssertionError(f"{name} is {len(value)} bits wide, not {OUTPUTS[name]}")
        if count:
            found[name] = count
    return found


@cocotb.test()
async def reset_outputs(dut):
    for name in INPUTS:
        getattr(dut, name).value = 0
    Clock(dut.clk_word, 1000, unit="ps").start()
    Clock(dut.clk_ser, 500, unit="ps").start()

    # rx_clk has its own phase, as the WCK side does after power-up
    await Timer(137, unit="ps")
    Clock(dut.rx_clk, 500, unit="ps").start()

    for _ in range(8):
        await RisingEdge(dut.clk_word)
    await FallingEdge(dut.clk_word)
    during = unknown_bits(dut)
    dut.rst_n.value = 1
    for _ in range(16):
        await RisingEdge(dut.clk_word)
    await FallingEdge(dut.clk_word)
    after = unknown_bits(dut)

    total = sum(after.values())
    path = os.environ.get("RESET_RESULT")
    if path:
        with open(path, "w") as result:
            json.dump({"unknown_bits": total, "in_reset": during, "after_reset": after}, result)
    dut._log.info("unknown output bits in reset %s, after reset %s", during, after)
    assert not during, f"unknown outputs in reset: {during}"
    assert total == 0, f"unknown outputs after reset: {after}"
