import math

import numpy as np
import pytest

from ferix import decks
from ferix.model import Lna, Mixer, conversion_gain_db, phasor


def jittered_grid(stop, count, seed):
    generator = np.random.default_rng(seed)
    time = np.linspace(0.0, stop, count)
    time[1:-1] += generator.uniform(-0.3, 0.3, count - 2) * (stop / count)
    return time


def test_phasor_amplitude_and_phase():
    time = jittered_grid(20e-9, 200001, 7)
    values = 0.2 * np.cos(2 * np.pi * 24.1e9 * time - 0.5) + 0.05 * np.sin(2 * np.pi * 24.0e9 * time)
    result = phasor(time, values, 24.1e9, 0.0, 20e-9)
    assert abs(result) == pytest.approx(0.2, rel=1e-3)
    assert np.angle(result) == pytest.approx(-0.5, abs=2e-3)


def test_phasor_of_sine_lags_cosine():
    time = np.linspace(0.0, 1e-9, 20001)
    result = phasor(time, np.sin(2 * np.pi * 5e9 * time), 5e9, 0.0, 1e-9)
    assert result == pytest.approx(-1j, abs=1e-3)


@pytest.mark.parametrize("start, stop", [(0.0, 1.05e-9), (-1e-9, 1e-9), (0.5e-9, 0.4e-9)])
def test_phasor_rejects_bad_windows(start, stop):
    time = np.linspace(0.0, 2e-9, 2001)
    with pytest.raises(ValueError):
        phasor(time, np.sin(2 * np.pi * 1e10 * time), 1e10, start, stop)


def test_phasor_rejects_garbled_records():
    time = np.linspace(0.0, 1e-9, 101)
    with pytest.raises(ValueError):
        phasor(time, np.full(100, 1.0), 1e10, 0.0, 1e-9)
    values = np.ones(101)
    values[5] = np.nan
    with pytest.raises(ValueError):
        phasor(time, values, 1e10, 0.0, 1e-9)
    with pytest.raises(ValueError):
        phasor(time[::-1], np.ones(101), 1e10, 0.0, 1e-9)


def test_conversion_gain_of_a_matched_thevenin_source():
    # 2 V open, 100 ohm out, into 100 ohm: 10 mA; 1 kohm of transresistance gives 10 V, 20 dB
    lna = Lna(v_open=np.array([2.0 + 0j, 4.0 + 0j]), z_out=np.array([100.0 + 0j, 100.0 + 0j]))
    mixer = Mixer(z_in=100.0 + 0j, r_conv=1000.0)
    gain = conversion_gain_db(lna, mixer)
    assert gain[0] == pytest.approx(20.0, abs=1e-9)
    assert gain[1] == pytest.approx(20.0 + 20 * math.log10(2), abs=1e-9)


def test_conversion_gain_resonance_cancels_reactance():
    lna = Lna(v_open=np.array([1.0 + 0j]), z_out=np.array([50.0 + 80.0j]))
    tuned = conversion_gain_db(lna, Mixer(z_in=50.0 - 80.0j, r_conv=100.0))
    detuned = conversion_gain_db(lna, Mixer(z_in=50.0 + 80.0j, r_conv=100.0))
    assert tuned[0] == pytest.approx(0.0, abs=1e-9)
    assert detuned[0] < tuned[0] - 3


def test_source_levels():
    # -40 dBm available from 100 ohm is 8.944 mV of EMF and 4.472 mV available
    assert decks.emf_peak(-40.0) == pytest.approx(8.944e-3, rel=1e-3)
    assert decks.available_peak(0.0) == pytest.approx(0.4472, rel=1e-3)
    with pytest.raises(ValueError):
        decks.emf_peak(float("nan"))


def test_code_bits_order():
    bits = decks.code_bits(16).splitlines()
    assert bits[4].endswith("{vdd}") and all(line.endswith(" 0") for line in bits[:4])
    bits = decks.code_bits(1).splitlines()
    assert bits[0].endswith("{vdd}") and all(line.endswith(" 0") for line in bits[1:])
    with pytest.raises(ValueError):
        decks.code_bits(32)
