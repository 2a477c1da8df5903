class InputError(Exception):
    """An input that the build refuses, with one line naming it and what is allowed."""
