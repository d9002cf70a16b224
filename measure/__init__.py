"""Measurements of the transimpedance front end."""


class MeasureError(Exception):
    """A figure or a check that cannot be made, with its reason."""
