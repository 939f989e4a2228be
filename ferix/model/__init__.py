"""FERIX model from block simulations: gain against trim code, compression, noise budget, LO leakage."""

from .gain import (CODES, REFERENCE_CODE, Norton, Switching, collector_voltage,
                   conversion_gain_db, gain_parts, gain_table, phasor, simulate_norton,
                   simulate_switching)

__all__ = ["CODES", "REFERENCE_CODE", "Norton", "Switching", "collector_voltage",
           "conversion_gain_db", "gain_parts", "gain_table", "phasor", "simulate_norton",
           "simulate_switching"]
