"""One error type for bad input or a failed run; its message names the file, line, cell or instance."""


class NadroError(Exception):
    """Raised on bad input or a failed run.  The CLI prints the message and exits non-zero."""
