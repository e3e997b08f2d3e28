class BlockError(Exception):
    """An input, tool run or report that cannot give a correct figure for the block."""
