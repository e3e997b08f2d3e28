import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def case_project(tmp_path):
    """A scratch project root with the test inverter's parameters in cells/."""
    shutil.copytree(CASES / "cells", tmp_path / "cells")
    return tmp_path


def case_toml(project, name="oc_case_inv"):
    return project / "cells" / name / f"{name}.toml"
