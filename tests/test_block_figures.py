import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT, read_values
from octick.characterise.session import kit_spiceinit

BLOCK_VALUES = ROOT / "build/signoff/syncgen/spec/values.csv"
CELL_VALUES = ROOT / "build/signoff/central/spec/values.csv"
SPEF = ROOT / "build/block/6_final.spef"
TYPICAL = "typ_1p20V_25C"
VDD = 1.2
KIT = "ihp-sg13g2/libs.ref/sg13g2_stdcell"


def spef_caps(path, nets):
    """Total capacitance (pF) of each net named, from a SPEF with a name map."""
    text = path.read_text()
    unit = re.search(r"^\*C_UNIT 1 (PF|FF)\s*$", text, re.M)
    assert unit, f"{path}: no *C_UNIT of 1 PF or 1 FF"
    names = dict((n, k) for k, n in re.findall(r"^(\*\d+) (\S+)\s*$", text, re.M))
    caps = {}
    for net in nets:
        assert net in names, f"{path}: no net {net} in the name map"
        m = re.search(rf"^\*D_NET {re.escape(names[net])} (\S+)\s*$", text, re.M)
        assert m, f"{path}: no *D_NET for {net}"
        caps[net] = float(m[1]) * (1 if unit[1] == "PF" else 1e-3)
    return caps


def liberty_capacitance(path, cell, pin):
    text = path.read_text()
    start = re.search(rf"\bcell\s*\(\s*\"?{cell}\"?\s*\)", text)
    assert start, f"{path}: no cell {cell}"
    body = text[start.end():]
    m = re.search(rf"\bpin\s*\(\s*\"?{pin}\"?\s*\)\s*\{{(.*?)\bcapacitance\s*:\s*([0-9.eE+-]+)", body, re.S)
    assert m, f"{path}: no capacitance of {cell}/{pin}"
    return float(m[2])


# PULSE WIDTH
@pytest.mark.ngspice
def test_block_pulse_width_against_the_cell(tmp_path):
    # The cell alone, with the block's load and its s_i wire, gives the block bench's T_pw
    # within 15 ps at typ. What is left over is the routing's share beyond the wire's
    # capacitance (coupling and the driver of A), which the closing note states.
    block = read_values(BLOCK_VALUES.read_text(), ["tpw_shortest", "tpw_longest"], TYPICAL)
    wires = spef_caps(SPEF, [f"s{i}" for i in range(4)])
    text = (ROOT / "tests/cases/block/pshrink_block_load.sp").read_text()
    kit = Path(os.environ["PDK_ROOT"]) / KIT / "spice" / "sg13g2_stdcell.spice"
    text = text.replace(".include NETLIST", f".include {ROOT / 'build/extracted/oc_pshrink_1.spice'}")
    text = text.replace(".include KIT", f".include {kit}")
    for i in range(4):
        text = text.replace(f"WIRE{i}", f"{wires[f's{i}'] * 1e3:.4f}f")
    (tmp_path / "run.sp").write_text(text)
    shutil.copy(kit_spiceinit(), tmp_path / ".spiceinit")
    out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    widths = [float(w) * 1e9 for w in re.findall(r"^tpw\d\s*=\s*(\S+)", out.stdout, re.M)]
    assert len(widths) == 4, out.stdout[-2000:]
    assert min(widths) == pytest.approx(block["tpw_shortest"], abs=0.015)
    assert max(widths) == pytest.approx(block["tpw_longest"], abs=0.015)


# ENERGY
def test_block_energy_against_a_hand_sum():
    # The block's energy per 10 ns at typ against the sum of its parts: each cell's energy
    # per cycle from the energy_400 bench times its cycles in 10 ns, C V^2 of the eight
    # sg13g2_inv_4 loads (each charged once a period), and C V^2 of the clock tree's wires
    # and buffer inputs four times a period. The kit gates of the decoder and the inverted
    # copies are left out, so the sum runs low. A doubled or halved figure falls outside.
    measured = read_values(BLOCK_VALUES.read_text(), ["energy_stretch"], TYPICAL)["energy_stretch"]
    cells = read_values(CELL_VALUES.read_text(), ["energy_dff_400", "energy_dffr_400",
                                                  "energy_div2_400", "energy_pshrink_400"], TYPICAL)
    kit_lib = Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    load = liberty_capacitance(kit_lib, "sg13g2_inv_4", "A")
    buffer = liberty_capacitance(kit_lib, "sg13g2_buf_1", "A")
    clock_nets = [n for n in re.findall(r"^\*\d+ (\S+)\s*$", SPEF.read_text(), re.M)
                  if n == "clk" or n.startswith("clknet_")]
    assert clock_nets, f"{SPEF}: no clock net"
    clock_wire = sum(spef_caps(SPEF, clock_nets).values())

    parts = {
        "pulse shrinkers": 4 * 4 * cells["energy_pshrink_400"],
        "divider": 4 * cells["energy_div2_400"],
        "counter flip-flop": 4 * cells["energy_dff_400"],
        "reset and one-hot flip-flops": 6 * 4 * cells["energy_dffr_400"],
        "loads": 8 * load * 1e3 * VDD ** 2,
        "clock tree": 4 * (clock_wire + 3 * buffer) * 1e3 * VDD ** 2,
    }
    hand = sum(parts.values())
    assert hand / 1.5 < measured < hand * 1.5, (measured, parts)
