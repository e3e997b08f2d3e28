class CharError(Exception):
    """A characterisation that cannot give a number: a bad plan, a failed run or a garbled log."""
