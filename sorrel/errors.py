# ======================================================================
# errors.py  the one error type that commands report
# ======================================================================


class SorrelError(Exception):
    """A failure that the command reports in one line and exits non-zero."""


def clip(line, width=160):
    """One line of tool output, short enough for an error message."""
    return line if len(line) <= width else line[:width - 3] + "..."
