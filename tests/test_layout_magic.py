import pytest

from octick.layout import LayoutError
from octick.layout.build import build, run_magic


def test_tcl_error_is_a_failure(tmp_path):
    # A Tcl error ends a script given to Magic, which still exits 0 (and for some errors,
    # such as a wrong form of `port`, prints nothing); the run must fail because the
    # script's own last line never came.
    script = tmp_path / "bad.tcl"
    script.write_text('load oc_bad -silent\nset x [expr {1/0}]\nputs "OCTICK LAYOUT DONE oc_bad"\nquit -noprompt\n')
    with pytest.raises(LayoutError, match="did not finish"):
        run_magic(script, tmp_path)


def test_build_writes_every_view(case_project):
    note = build("oc_case_inv", root=case_project)
    assert note.startswith("magic drc count = ")
    for out in ("build/gds/oc_case_inv.gds", "build/cells/oc_case_inv.mag", "build/lef/oc_case_inv.lef"):
        assert (case_project / out).stat().st_size > 0, out
    lef = (case_project / "build/lef/oc_case_inv.lef").read_text()
    pin_a = lef[lef.index("PIN A"):lef.index("END A")]
    assert "LAYER Metal1" in pin_a and "GatPoly" not in pin_a
