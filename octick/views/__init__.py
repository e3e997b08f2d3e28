from octick.characterise.cells import CELLS as CHARACTERISED
from octick.characterise.cells import corners


class ViewsError(Exception):
    """A characterisation result, LEF or Liberty that cannot give a correct view."""


# the characterised cells, and the corners of the locked limits, typical first
CELLS = tuple(CHARACTERISED)
CORNERS = tuple(corner.name for corner in corners())
TYPICAL = CORNERS[0]


def library_name(corner):
    return f"oc_central_{corner}"
