class SheetsError(Exception):
    """An input that cannot give a correct datasheet: missing, garbled or incomplete."""


SHEET_CELLS = ("oc_tspc_dff_1", "oc_tspc_dffr_1", "oc_tspc_div2_1", "oc_pshrink_1")
