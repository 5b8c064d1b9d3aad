# ============================================================================
# reset_test.py          Unknown outputs of gs_ctrl after reset
# ============================================================================

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

OUTPUTS = ("prdata", "pready", "pslverr", "en", "preset", "bypass", "code", "trim", "bbtrim",
           "cpcode", "band", "ratio", "ready", "locked", "band_fail", "cal_fail")


def unknown_bits(dut):
    found = set()
    for name in OUTPUTS:
        text = str(getattr(dut, name).value)
        for position, character in enumerate(text):
            if character.lower() in "xzuwlh-":
                found.add((name, position))
    return found


@cocotb.test()
async def reset_unknowns(dut):
    for name in ("psel", "penable", "pwrite", "fb", "sign", "ref_clk"):
        getattr(dut, name).value = 0
    dut.paddr.value = 0
    dut.pwdata.value = 0
    dut.rst_n.value = 0
    await Timer(1, unit="ns")

    found = unknown_bits(dut)
    samples = 1
    for cycle in range(40):
        if cycle == 4:
            dut.rst_n.value = 1
        dut.ref_clk.value = 1
        await Timer(10, unit="ns")
        found |= unknown_bits(dut)
        dut.ref_clk.value = 0
        await Timer(10, unit="ns")
        found |= unknown_bits(dut)
        samples += 2

    folder = Path(os.environ.get("GS_RESULTS", "."))
    folder.mkdir(parents=True, exist_ok=True)
    record = {"case": "reset_unknowns", "unknowns": len(found), "samples": samples,
              "bits": sorted(f"{name}[{position}]" for name, position in found)}
    (folder / "reset_unknowns.json").write_text(json.dumps(record, indent=1))
    assert not found, f"unknown output bits after reset: {record['bits']}"
