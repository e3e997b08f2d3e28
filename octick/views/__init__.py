from octick.characterise.cells import CELLS as CHARACTERISED
from octick.characterise.cells import SHRINKERS, corners


class ViewsError(Exception):
    """A characterisation result, LEF or Liberty that cannot give a correct view."""


# clocked cells, with Verilog models from the Liberty
CELLS = tuple(CHARACTERISED)
LIBERTY_CELLS = CELLS + tuple(SHRINKERS)

# corners of the locked limits, typical first
CORNERS = tuple(corner.name for corner in corners())
TYPICAL = CORNERS[0]


def library_name(corner):
    return f"oc_central_{corner}"
