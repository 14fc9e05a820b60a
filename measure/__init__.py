"""Measurements for the zarqbp benches."""


class MeasureError(ValueError):
    """A figure whose feature is missing from the data, or data that cannot be read."""
