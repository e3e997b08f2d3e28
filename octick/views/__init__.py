class ViewsError(Exception):
    """A characterisation result, LEF or Liberty that cannot give a correct view."""


CELLS = ("oc_tspc_dff_1", "oc_tspc_dffr_1", "oc_tspc_div2_1")
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
TYPICAL = "typ_1p20V_25C"


def library_name(corner):
    return f"oc_central_{corner}"
