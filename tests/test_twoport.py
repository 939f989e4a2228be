import numpy as np
import pytest

from ferix import twoport


def matrix(s11, s12, s21, s22):
    return np.array([[[s11, s12], [s21, s22]]], dtype=complex)


def waves(s, incident):
    reflected = s @ incident
    first = {"a1": incident[:, 0, 0], "a2": incident[:, 1, 0],
             "b1": reflected[:, 0, 0], "b2": reflected[:, 1, 0]}
    second = {"a1": incident[:, 0, 1], "a2": incident[:, 1, 1],
              "b1": reflected[:, 0, 1], "b2": reflected[:, 1, 1]}
    return first, second


def test_matched_attenuator():
    # 6 dB matched pad: mu = 1 / |S21|^2
    assert twoport.stability_mu(matrix(0, 0.5, 0.5, 0))[0] == pytest.approx(4.0)


def test_unilateral_is_one_over_s22():
    assert twoport.stability_mu(matrix(0.9, 0, 2.0, 0.2))[0] == pytest.approx(5.0)
    assert twoport.stability_mu(matrix(0.2, 0, 2.0, 0.9))[0] == pytest.approx(1 / 0.9)


def test_negative_output_resistance_is_below_one():
    assert twoport.stability_mu(matrix(0.3, 0.05, 3.0, -1.25))[0] < 1


def test_recovers_s_from_any_two_excitations():
    s = matrix(0.3 - 0.2j, 0.02j, 2.5 + 1j, -0.4 + 0.1j)
    incident = np.array([[[1.0 + 0.1j, 0.05], [0.2j, 0.7 - 0.3j]]])
    first, second = waves(s, incident)
    assert np.allclose(twoport.s_parameters(first, second), s)
    assert np.allclose(twoport.s_parameters(second, first), s)


def test_dependent_excitations_fail():
    s = matrix(0.3, 0.02, 2.5, -0.4)
    incident = np.array([[[1.0, 2.0], [0.5, 1.0]]], dtype=complex)
    with pytest.raises(ValueError):
        twoport.s_parameters(*waves(s, incident))


def test_garbled_wave_fails():
    s = matrix(0.3, 0.02, 2.5, -0.4)
    first, second = waves(s, np.array([[[1.0, 0], [0, 1.0]]], dtype=complex))
    first["b2"] = np.array([np.nan])
    with pytest.raises(ValueError):
        twoport.s_parameters(first, second)


def test_worst_in_both_orders():
    frequency = np.array([1e9, 2e9, 3e9])
    assert twoport.worst_mu(frequency, [1.3, 0.97, 1.1]) == (0.97, 2e9)
    assert twoport.worst_mu(frequency[::-1], [1.1, 0.97, 1.3]) == (0.97, 2e9)
    assert twoport.worst_mu(frequency, [0.9, 1.2, 1.5]) == (0.9, 1e9)
    assert twoport.worst_mu(frequency, [1.5, 1.2, 0.9]) == (0.9, 3e9)


def test_missing_or_garbled_mu_fails():
    with pytest.raises(ValueError):
        twoport.worst_mu([], [])
    with pytest.raises(ValueError):
        twoport.worst_mu([1e9, 2e9], [1.2, np.nan])
    with pytest.raises(ValueError):
        twoport.worst_mu([1e9, 2e9], [1.2])
