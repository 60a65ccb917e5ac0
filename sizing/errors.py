"""Errors of the sizing."""


class SizingError(Exception):
    """A target that the sizing can't meet."""
