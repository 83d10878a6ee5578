"""Reset test: every output of kowlane_ctrl is 0 or 1 after reset, whatever fb and phase_ok are."""
import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer
from cocotb.types import Logic

OUT_DIR = Path(os.environ.get("KOWLANE_COSIM_OUT", "."))


OUTPUTS = ("prdata", "pready", "en", "cal", "cp_en", "div_rstb", "band", "locked")
INPUTS_ZERO = ("psel", "penable", "pwrite", "paddr", "pwdata")


def record(name, figures):
    OUT_DIR.mkdir(parents=True, exist_ok=True)
    (OUT_DIR / f"{name}.json").write_text(json.dumps(figures, indent=1) + "\n")


def unknown_bits():
    """(output, bit) pairs of the top that are X or Z now."""
    bits = set()
    for name in OUTPUTS:
        value = str(getattr(cocotb.top, name).value)
        for position, level in enumerate(value):
            if level not in "01":
                bits.add((name, len(value) - 1 - position))
    return bits


async def reset_run(dut, name, drive_inputs):
    figures = {}
    try:
        dut.rst_n.value = 0
        for signal in INPUTS_ZERO:
            getattr(dut, signal).value = 0
        if drive_inputs:
            dut.fb.value = 0
            dut.phase_ok.value = 0
        else:
            # unknown, as from an analog block still powered down
            dut.fb.value = Logic("X")
            dut.phase_ok.value = Logic("X")

        unknown = set()
        for cycle in range(40):
            if cycle == 8:
                dut.rst_n.value = 1
            dut.ref_clk.value = 1
            await Timer(16, unit="ns")
            dut.ref_clk.value = 0
            await Timer(16, unit="ns")
            if cycle in (4, 7, 12, 39):
                bits = unknown_bits()
                unknown |= bits
                figures[f"unknown_after_cycle_{cycle}"] = len(bits)

        # an output bit counts once if it is unknown at any of the checks
        figures["unknown_outputs"] = len(unknown)
        figures["unknown"] = sorted(f"{name}[{index}]" for name, index in unknown)
    finally:
        record(name, figures)


@cocotb.test(timeout_time=20, timeout_unit="us")
async def reset_undriven(dut):
    await reset_run(dut, "reset_undriven", drive_inputs=False)


@cocotb.test(timeout_time=20, timeout_unit="us")
async def reset_zero(dut):
    await reset_run(dut, "reset_zero", drive_inputs=True)
