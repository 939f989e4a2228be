"""FERIX model from block simulations: gain against trim code, compression, noise budget, LO leakage."""

from .gain import (CODES, REFERENCE_CODE, Norton, Switching, collector_voltage,
                   conversion_gain_db, gain_parts, gain_table, phasor, simulate_norton,
                   simulate_switching)
from .compression import (BlockCompression, CompressionModel, compression_model,
                          simulate_lna_compression, simulate_quad_compression)
from .noise import (SOURCE_DENSITY, dsb_noise_factor, friis, lna_noise_factor,
                    mixer_noise_density, noise_figure_db)
from .leakage import (LoDrive, leak_dbm, model_leak, port_voltages, simulate_gate_transfer,
                      simulate_lo_drive, transfer_from_runs)

__all__ = [
    "CODES", "REFERENCE_CODE", "Norton", "Switching", "collector_voltage", "conversion_gain_db",
    "gain_parts", "gain_table", "phasor", "simulate_norton", "simulate_switching",
    "BlockCompression", "CompressionModel", "compression_model", "simulate_lna_compression",
    "simulate_quad_compression",
    "SOURCE_DENSITY", "dsb_noise_factor", "friis", "lna_noise_factor", "mixer_noise_density",
    "noise_figure_db",
    "LoDrive", "leak_dbm", "model_leak", "port_voltages", "simulate_gate_transfer",
    "simulate_lo_drive", "transfer_from_runs",
]
