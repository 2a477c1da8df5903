class CheckError(Exception):
    """A check that cannot run: a missing or garbled input, or a result it cannot decide."""
