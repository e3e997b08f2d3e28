class LayoutError(Exception):
    """A parameter file or a Magic run that cannot give a correct layout."""
