import math
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, read_values
from octick.characterise.session import kit_spiceinit

VDD = 1.2
NODES = ("x", "pl", "qb", "q")
FREQUENCY = 1e9


def flat_copies(netlist, nodes):
    """One flat copy of the cell's extracted body per node, its nets prefixed, VDD and VSS shared."""
    body, inside = [], False
    for line in netlist.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            inside = False
        elif inside and word[:1] in ("x", "c"):
            body.append(line.split())
    if not body:
        raise ValueError("the netlist has no .subckt body")
    lines = []
    for k, node in enumerate(nodes):
        def net(name):
            return name if name in ("VDD", "VSS") else f"c{k}_{name}"
        for words in body:
            count = 4 if words[0][0] in "Xx" else 2
            lines.append(" ".join([f"{words[0]}_{k}"] + [net(n) for n in words[1:1 + count]]
                                  + words[1 + count:]))
        lines += [f"VCLK{k} c{k}_CLK 0 0",
                  f"XLOAD{k} c{k}_load c{k}_Q VDD VSS sg13g2_inv_1",
                  f".nodeset v(c{k}_qb)={VDD}",
                  f"IAC{k} 0 c{k}_{node} DC 0 AC 1"]
    return lines


def node_capacitance(tmp_path):
    """Capacitance of each switching net of oc_tspc_div2_1 at typ, from the imaginary part of
    its admittance at 1 GHz with CLK low, Q low and the output in a kit inverter."""
    netlist = (ROOT / "build" / "extracted" / "oc_tspc_div2_1.spice").read_text()
    deck = ["oc_tspc_div2_1 net capacitance at typ_1p20V_25C", ".lib cornerMOSlv.lib mos_tt",
            ".include sg13g2_stdcell.spice", ".temp 25", f"VDD VDD 0 {VDD}", "VSS VSS 0 0"]
    deck += flat_copies(netlist, NODES)
    deck += [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for k, node in enumerate(NODES):
        deck += [f"let c_{node} = imag(1/v(c{k}_{node}))/(2*pi*{FREQUENCY:g})", f"print c_{node}"]
    deck += [".endc", ".end"]
    (tmp_path / "cap.sp").write_text("\n".join(deck) + "\n")
    shutil.copy(kit_spiceinit(), tmp_path / ".spiceinit")
    run = subprocess.run(["ngspice", "-b", "cap.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    found = dict(re.findall(r"^c_(\w+) = (\S+)", run.stdout, re.M))
    assert set(found) == set(NODES), run.stdout[-2000:] + run.stderr[-2000:]
    return {node: float(value) for node, value in found.items()}


def test_flat_copies_refuse_a_netlist_without_a_body():
    with pytest.raises(ValueError, match="no .subckt body"):
        flat_copies("* empty\n", NODES)


def test_flat_copies_rename_every_net_but_the_rails():
    netlist = ".subckt c CLK Q VDD VSS\nX0 VDD x qb VDD sg13_lv_pmos w=1u\nCw0 x VSS 1f\n.ends\n"
    lines = flat_copies(netlist, ("x",))
    assert "X0_0 VDD c0_x c0_qb VDD sg13_lv_pmos w=1u" in lines
    assert "Cw0_0 c0_x VSS 1f" in lines


@pytest.mark.ngspice
def test_energy_per_cycle_against_cv2(tmp_path):
    # Per cycle of a dividing oc_tspc_div2_1, X, PL, QB and Q each charge from VDD once every
    # two cycles, so C * VDD^2 gives 0.5 * VDD^2 * (C_x + C_pl + C_qb + C_q). The bench
    # draws more, by the crossover current and the small stack nodes, and never less.
    values = ROOT / "build" / "signoff" / "central" / "spec" / "values.csv"
    assert values.is_file(), f"{values} is missing: the signoff run of `make test` writes it"
    simulated = read_values(values.read_text(), ["energy_div2_400"], "typ_1p20V_25C", "layout")["energy_div2_400"]
    capacitance = node_capacitance(tmp_path)
    estimate = 0.5 * VDD ** 2 * sum(capacitance.values()) / 1e-15
    assert math.isfinite(estimate) and estimate > 0
    assert 1.0 <= simulated / estimate <= 1.6, (simulated, estimate, capacitance)
