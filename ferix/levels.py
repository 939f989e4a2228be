"""Logic levels read back from whole-circuit runs."""

import numpy as np


def logic_word(levels, vdd, margin=0.2):
    """Word held by logic nets over a record, bit 0 first.

    levels holds one row of samples for each bit. A sample further than
    margin * vdd from both rails, or a bit that changes over the record,
    refuses the word, so a net left undriven or still moving never reads
    as a code.
    """
    vdd = float(vdd)
    if not np.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"vdd must be positive and finite, got {vdd}")
    array = np.asarray(levels, dtype=float)
    if array.ndim != 2 or array.shape[0] < 1 or array.shape[1] < 1:
        raise ValueError(f"levels must hold one row of samples for each bit, got shape {array.shape}")
    if not np.isfinite(array).all():
        raise ValueError("levels hold a value that is not finite")

    high = array > (1 - margin) * vdd
    low = array < margin * vdd
    undefined = ~(high | low)
    if undefined.any():
        bit, sample = np.argwhere(undefined)[0]
        raise ValueError(f"bit {bit} sits at {array[bit, sample]:.3f} V, between the logic levels")
    changing = high.any(axis=1) & low.any(axis=1)
    if changing.any():
        raise ValueError(f"bit {int(np.flatnonzero(changing)[0])} changes over the record")
    return int(sum(1 << bit for bit in np.flatnonzero(high[:, 0])))


def require_same_word(found, applied, what):
    """Refuse a figure when the logic nets don't carry the word applied."""
    if found != applied:
        raise ValueError(
            f"{what} read {found:05b} where {applied:05b} was applied: "
            "the trim logic did not load or does not pass the code")
