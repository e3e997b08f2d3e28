"""Layout generator: cell parameters (TOML) -> Magic Tcl (jinja2) -> .mag, GDS and LEF."""

class LayoutError(Exception):
    """A parameter file or a Magic run that cannot give a correct layout."""
