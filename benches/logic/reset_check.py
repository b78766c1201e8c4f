"""Reset test: no output may be X or Z after reset"""

import json
import os

import cocotb
from cocotb.triggers import Timer
from cocotb.types import LogicArray

from hyarin.cosim import OUTPUTS, PERIOD_PS

INPUTS = {"standby": 1, "reg_addr": 4, "reg_wdata": 8, "reg_write": 1, "div_clk": 1,
          "pe_large": 1, "cmp": 1}


async def clock(dut, cycles):
    for _ in range(cycles):
        dut.ref_clk.value = 1
        await Timer(PERIOD_PS // 2, unit="ps")
        dut.ref_clk.value = 0
        await Timer(PERIOD_PS // 2, unit="ps")


def unknown_bits(dut):
    found = set()
    for name in OUTPUTS:
        text = str(getattr(dut, name).value).lower()
        for index, bit in enumerate(reversed(text)):
            if bit not in "01":
                found.add((name, index))
    return found


@cocotb.test()
async def reset_outputs(dut):
    total = sum(len(getattr(dut, name)) for name in OUTPUTS)

    # Assert reset with every other input unknown
    dut.ref_clk.value = 0
    dut.rst_n.value = 0
    for name, width in INPUTS.items():
        getattr(dut, name).value = LogicArray("X" * width)
    await Timer(PERIOD_PS // 2, unit="ps")
    found = unknown_bits(dut)
    await clock(dut, 4)
    found |= unknown_bits(dut)
    print(f"reset: {len(found)} unknown output bits of {total} while in reset", flush=True)

    # Release reset with known inputs and look again on each of the next cycles
    for name in INPUTS:
        getattr(dut, name).value = 0
    await Timer(1000, unit="ps")
    dut.rst_n.value = 1
    for _ in range(8):
        await clock(dut, 1)
        found |= unknown_bits(dut)
    print(f"reset: {len(found)} unknown output bits of {total} up to 8 cycles after release",
          flush=True)
    for name, index in sorted(found):
        print(f"reset: {name}[{index}] unknown", flush=True)

    result = os.environ.get("HYARIN_LOGIC_RESET")
    if result:
        with open(result, "w") as output:
            json.dump({"unknown_outputs": len(found), "output_bits": total}, output)
    assert not found, f"{len(found)} output bits unknown after reset"
