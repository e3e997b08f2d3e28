import os
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT

EQUIVALENTS = ROOT / "block" / "kit_equivalents.v"
BENCHES = CASES / "block"

# cell_rise and cell_fall of sg13g2_dlygate4sd3_1 at the smallest input transition and load
# of the kit's typical Liberty, in ns
DELAY_RISE = 0.345
DELAY_FALL = 0.359

# The kit's Verilog keeps 10 ps, so Icarus rounds each rising delay up to 0.35 ns.
KIT_PULSE_NS = 4 * 0.35


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set, so the kit's Verilog models cannot be found")
    folder = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    models = [os.path.join(folder, name) for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
    for model in models:
        if not os.path.isfile(model):
            pytest.fail(f"{model}: missing")
    return models


def delay_file():
    cells = "".join(f"""  (CELL
    (CELLTYPE "sg13g2_dlygate4sd3_1")
    (INSTANCE u_delay{i})
    (DELAY (ABSOLUTE (IOPATH A X ({DELAY_RISE}) ({DELAY_FALL}))))
  )
""" for i in range(1, 5))
    return f"""(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "tb")
  (TIMESCALE 1ns)
{cells})
"""


def simulate(bench, run_dir, kit=False, equivalents=EQUIVALENTS, cell=None):
    """The lines that a bench prints, with our model or with the kit equivalent."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not on PATH")
    run_dir.mkdir(parents=True, exist_ok=True)
    sources = [str(BENCHES / bench)]
    if kit:
        sources += [str(equivalents)] + kit_models()
        (run_dir / "kit_delays.sdf").write_text(delay_file())
    else:
        sources.append(str(ROOT / "verilog" / f"{cell}.v"))
    flags = ["-DKIT"] if kit else []
    build = subprocess.run(["iverilog", "-g2012", "-gspecify", *flags, "-o", "sim", *sources],
                           cwd=run_dir, capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", "sim"], cwd=run_dir, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stderr
    lines = [line for line in run.stdout.splitlines() if "$finish" not in line]
    assert lines, f"{bench} printed nothing"
    return lines


def both(bench, cell, tmp_path, **kit):
    return (simulate(bench, tmp_path / "ours", cell=cell),
            simulate(bench, tmp_path / "kit", kit=True, **kit))


# EACH EQUIVALENT AGAINST OUR MODEL

def test_divider_toggles(tmp_path):
    ours, kit = both("tb_div2.v", "oc_tspc_div2_1", tmp_path)
    assert ours == [f"cycle {i} Q {(i + 1) % 2}" for i in range(8)]
    assert kit == ours


def test_flip_flop_captures(tmp_path):
    ours, kit = both("tb_dff.v", "oc_tspc_dff_1", tmp_path)
    pattern = "01001101"   # 8'b1011_0010 from bit 0
    assert ours == [f"cycle {i} D {pattern[i]} Q {pattern[i]}" for i in range(8)]
    assert kit == ours


def test_reset_flip_flop_clears(tmp_path):
    ours, kit = both("tb_dffr.v", "oc_tspc_dffr_1", tmp_path)
    assert ours == ["reset D 1 RESET_B 0 Q 0",
                    "capture 1 D 1 RESET_B 1 Q 1",
                    "capture 0 D 0 RESET_B 1 Q 0",
                    "capture 1 D 1 RESET_B 1 Q 1",
                    "clear low D 1 RESET_B 0 Q 0",
                    "held D 1 RESET_B 0 Q 0",
                    "capture 1 D 1 RESET_B 1 Q 1",
                    "clear high D 1 RESET_B 0 Q 0"]
    assert kit == ours


def pulses(lines):
    """Per input pulse: Y pulses while A is high, their last width, and Y pulses while A is low."""
    out = []
    for rise, fall in zip(lines[::2], lines[1::2]):
        r, f = rise.split(), fall.split()
        assert r[0] == "rise" and f[0] == "fall" and r[1] == f[1], (rise, fall)
        out.append((int(r[3]), float(r[5]), int(f[3])))
    assert len(out) == 4 and 2 * len(out) == len(lines), lines
    return out


def test_shrinker_pulses_on_rising_edges_only(tmp_path):
    ours, kit = both("tb_pshrink.v", "oc_pshrink_1", tmp_path)
    for rising, width, falling in pulses(ours):
        assert (rising, falling) == (1, 0)
        assert 0.972 <= width <= 1.528
    for rising, width, falling in pulses(kit):
        assert (rising, falling) == (1, 0)
        # four gates in the chain, no more and no fewer
        assert width == pytest.approx(KIT_PULSE_NS, abs=0.001)


# A WRONG EQUIVALENT IS SEEN

def edited(tmp_path, old, new):
    text = EQUIVALENTS.read_text()
    assert old in text, old
    path = tmp_path / "kit_equivalents.v"
    path.write_text(text.replace(old, new, 1))
    return path


def test_shrinker_with_swapped_inputs_fails(tmp_path):
    wrong = edited(tmp_path, ".A(a_d), .B_N(A)", ".A(A), .B_N(a_d)")
    lines = simulate("tb_pshrink.v", tmp_path / "kit", kit=True, equivalents=wrong)
    assert [(rising, falling) for rising, _, falling in pulses(lines)] == [(0, 1)] * 4


def test_shrinker_with_a_short_chain_fails(tmp_path):
    wrong = edited(tmp_path, ".A(a_2), .X(a_3)", ".A(a_1), .X(a_3)")
    lines = simulate("tb_pshrink.v", tmp_path / "kit", kit=True, equivalents=wrong)
    widths = [width for _, width, _ in pulses(lines)]
    assert widths != pytest.approx([KIT_PULSE_NS] * 4, abs=0.001)


def test_divider_without_feedback_fails(tmp_path):
    wrong = edited(tmp_path, ".D(q_n)", ".D(1'b1)")
    ours = simulate("tb_div2.v", tmp_path / "ours", cell="oc_tspc_div2_1")
    assert simulate("tb_div2.v", tmp_path / "kit", kit=True, equivalents=wrong) != ours


def test_flip_flop_held_in_reset_fails(tmp_path):
    wrong = edited(tmp_path, ".D(D), .RESET_B(1'b1)", ".D(D), .RESET_B(1'b0)")
    ours = simulate("tb_dff.v", tmp_path / "ours", cell="oc_tspc_dff_1")
    assert simulate("tb_dff.v", tmp_path / "kit", kit=True, equivalents=wrong) != ours
