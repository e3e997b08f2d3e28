from octick.views import CELLS


class SheetsError(Exception):
    """An input that cannot give a correct datasheet: missing, garbled or incomplete."""


SHEET_CELLS = CELLS + ("oc_pshrink_1",)
