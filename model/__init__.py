"""Behavioural model of the zarqbp section, fitted from block runs of its own netlists."""


class ModelError(RuntimeError):
    """A block run, a fit or a model run that did not give a trustworthy result."""
