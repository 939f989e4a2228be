"""FERIX model, trim search, measurements and the benches' own ngspice runs."""

from . import measure, trim

__all__ = ["measure", "trim"]
