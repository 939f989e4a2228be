"""FERIX trim search and measurement helpers."""

from . import measure, trim

__all__ = ["measure", "trim"]
