"""Two-port figures from AC runs: S parameters from port waves and the stability factor."""

import numpy as np


def s_parameters(first, second):
    """Two-port S matrices, one a frequency, from the waves of two excitations.

    FIRST and SECOND map a1, b1, a2 and b2 to complex arrays over frequency.
    Any pair of independent excitations will do, because S = B A^-1.
    """
    incident = np.stack([np.stack([first["a1"], second["a1"]], axis=-1),
                         np.stack([first["a2"], second["a2"]], axis=-1)], axis=-2)
    reflected = np.stack([np.stack([first["b1"], second["b1"]], axis=-1),
                          np.stack([first["b2"], second["b2"]], axis=-1)], axis=-2)
    if not np.all(np.isfinite(incident)) or not np.all(np.isfinite(reflected)):
        raise ValueError("a wave is not finite")
    determinant = np.abs(np.linalg.det(incident))
    scale = np.max(np.abs(incident), axis=(-2, -1)) ** 2
    if np.any(determinant <= 1e-9 * scale):
        raise ValueError("the two excitations are not independent")
    return reflected @ np.linalg.inv(incident)


def stability_mu(s):
    """Edwards-Sinsky factor of the load side; above 1 means unconditionally stable."""
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def worst_mu(frequency, mu):
    """Least mu over the sweep and the frequency where it occurs."""
    frequency = np.asarray(frequency, dtype=float)
    mu = np.asarray(mu, dtype=float)
    if frequency.shape != mu.shape or frequency.size == 0:
        raise ValueError("frequency and mu must be non-empty and of equal length")
    if not np.all(np.isfinite(mu)):
        raise ValueError("mu is not finite at every frequency")
    index = int(np.argmin(mu))
    return float(mu[index]), float(frequency[index])
