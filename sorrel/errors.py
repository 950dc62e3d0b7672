# ======================================================================
# errors.py  the one error type that commands report
# ======================================================================


class SorrelError(Exception):
    """A failure that the command reports in one line and exits non-zero."""
