import math

import numpy as np
import pytest

from ferix.measure import (
    balance_amplitude, fourier_amplitude, gain_db, read_wrdata, square_law_crossing, window_mean)

IF_HZ = 100e6
RESIDUE_HZ = 24e9


def jittered_time(stop, step, seed=7):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.4, 1.6, size=int(1.2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def if_record(amplitude=0.03, stop=30e-9):
    time = jittered_time(stop, 1e-12)
    values = (
        0.45
        + amplitude * np.sin(2 * np.pi * IF_HZ * time + 0.7)
        + 0.01 * np.cos(2 * np.pi * RESIDUE_HZ * time)
    )
    return time, values


# Fourier amplitude

def test_fourier_amplitude_of_if_tone():
    time, values = if_record()
    assert fourier_amplitude(time, values, IF_HZ) == pytest.approx(0.03, rel=1e-3)


def test_fourier_amplitude_uses_last_periods():
    time, values = if_record()
    early = time < time[-1] - 2 / IF_HZ
    for first, last in ((0.06, 0.03), (0.03, 0.06)):
        mixed = 0.45 + np.where(early, first, last) * np.sin(2 * np.pi * IF_HZ * time)
        assert fourier_amplitude(time, mixed, IF_HZ) == pytest.approx(last, rel=1e-3)


def test_fourier_amplitude_rejects_other_frequency():
    time, values = if_record()
    assert fourier_amplitude(time, values, 2 * IF_HZ) < 1e-4


def test_fourier_amplitude_short_record():
    time, values = if_record(stop=15e-9)
    with pytest.raises(ValueError, match="shorter than 2 periods"):
        fourier_amplitude(time, values, IF_HZ)


def test_fourier_amplitude_bad_input():
    time, values = if_record()
    with pytest.raises(ValueError, match="values has"):
        fourier_amplitude(time, values[:-1], IF_HZ)
    with pytest.raises(ValueError, match="NaN"):
        fourier_amplitude(time, np.where(time > 25e-9, np.nan, values), IF_HZ)
    with pytest.raises(ValueError, match="NaN"):
        fourier_amplitude(np.where(time > 25e-9, np.nan, time), values, IF_HZ)
    reversed_time = time[::-1].copy()
    with pytest.raises(ValueError, match="increasing"):
        fourier_amplitude(reversed_time, values, IF_HZ)
    repeated = time.copy()
    repeated[100] = repeated[99]
    with pytest.raises(ValueError, match="increasing"):
        fourier_amplitude(repeated, values, IF_HZ)
    with pytest.raises(ValueError, match="frequency"):
        fourier_amplitude(time, values, 0.0)
    with pytest.raises(ValueError, match="periods"):
        fourier_amplitude(time, values, IF_HZ, periods=1.5)
    with pytest.raises(ValueError, match="at least two"):
        fourier_amplitude([0.0], [1.0], IF_HZ)


# wrdata files

def write(tmp_path, text, name="bench.dat"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_read_wrdata_two_vectors(tmp_path):
    path = write(
        tmp_path,
        " 0.00000000e+00  1.0e-01  0.00000000e+00 -2.0e-01\n"
        " 1.00000000e-12  3.0e-01  1.00000000e-12 -4.0e-01\n"
        "\n"
        " 2.00000000e-12  5.0e-01  2.00000000e-12 -6.0e-01\n",
    )
    time, values = read_wrdata(path, 2)
    np.testing.assert_array_equal(time, [0.0, 1e-12, 2e-12])
    np.testing.assert_array_equal(values, [[0.1, 0.3, 0.5], [-0.2, -0.4, -0.6]])


def test_read_wrdata_header(tmp_path):
    path = write(tmp_path, "time v(ifp) time v(ifn)\n0 1 0 2\n1e-12 3 1e-12 4\n")
    time, values = read_wrdata(path, 2)
    np.testing.assert_array_equal(values[1], [2.0, 4.0])


def test_read_wrdata_garbled_line(tmp_path):
    path = write(tmp_path, "0 1 0 2\n1e-12 3 1e-12 4x\n")
    with pytest.raises(ValueError, match=r"bench\.dat:2: not a number"):
        read_wrdata(path, 2)


def test_read_wrdata_wrong_columns(tmp_path):
    path = write(tmp_path, "0 1 0 2\n1e-12 3 1e-12\n")
    with pytest.raises(ValueError, match=r"bench\.dat:2: 3 columns, expected 4"):
        read_wrdata(path, 2)
    with pytest.raises(ValueError, match=r"bench\.dat:1: 4 columns, expected 6"):
        read_wrdata(path, 3)


def test_read_wrdata_non_finite(tmp_path):
    path = write(tmp_path, "0 1 0 2\n1e-12 nan 1e-12 4\n")
    with pytest.raises(ValueError, match=r"bench\.dat:2: non-finite"):
        read_wrdata(path, 2)


def test_read_wrdata_empty(tmp_path):
    with pytest.raises(ValueError, match=r"empty\.dat: no data rows"):
        read_wrdata(write(tmp_path, "", "empty.dat"), 1)
    with pytest.raises(ValueError, match=r"blank\.dat: no data rows"):
        read_wrdata(write(tmp_path, "\n  \n", "blank.dat"), 1)


def test_read_wrdata_time_mismatch(tmp_path):
    path = write(tmp_path, "0 1 0 2\n1e-12 3 2e-12 4\n")
    with pytest.raises(ValueError, match="vector 2 differs"):
        read_wrdata(path, 2)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "missing.dat", 1)


# Detector balance

def square_law_sweep(balance_v, vtargets):
    vtargets = np.asarray(vtargets, dtype=float)
    return vtargets, 0.8 * (balance_v**2 - vtargets**2)


def test_balance_amplitude_square_law():
    vtargets, differences = square_law_sweep(0.42, np.linspace(0.3, 0.6, 4))
    expected = math.sqrt(2) * 0.42 / 10.0
    assert balance_amplitude(vtargets, differences) == pytest.approx(expected, rel=1e-12)
    assert balance_amplitude(vtargets, differences, ratio=5.0) == pytest.approx(2 * expected)


def test_balance_amplitude_either_sign_and_order():
    vtargets, differences = square_law_sweep(0.42, [0.3, 0.4, 0.5, 0.6])
    expected = math.sqrt(2) * 0.42 / 10.0
    for sign in (1.0, -1.0):
        assert balance_amplitude(vtargets, sign * differences) == pytest.approx(expected)
        assert balance_amplitude(vtargets[::-1], sign * differences[::-1]) == pytest.approx(
            expected
        )


def test_balance_amplitude_interpolates_in_square():
    # linear in vtarget squared: 0 at sqrt(0.5 * (0.09 + 0.25))
    result = balance_amplitude([0.3, 0.5], [-1.0, 1.0], ratio=1.0)
    assert result == pytest.approx(math.sqrt(2) * math.sqrt(0.17))


def test_balance_amplitude_exact_zero():
    assert balance_amplitude([0.3, 0.4, 0.5], [-1.0, 0.0, 2.0], ratio=1.0) == pytest.approx(
        math.sqrt(2) * 0.4
    )


def test_balance_amplitude_bad_input():
    with pytest.raises(ValueError, match="does not change sign"):
        balance_amplitude([0.3, 0.4, 0.5], [1.0, 2.0, 3.0])
    with pytest.raises(ValueError, match="does not change sign"):
        balance_amplitude([0.3, 0.4, 0.5], [-1.0, -2.0, -3.0])
    with pytest.raises(ValueError, match="at least two"):
        balance_amplitude([0.3], [0.0])
    with pytest.raises(ValueError, match="differences has"):
        balance_amplitude([0.3, 0.4], [1.0, -1.0, 2.0])
    with pytest.raises(ValueError, match="NaN"):
        balance_amplitude([0.3, 0.4, 0.5], [1.0, math.nan, -1.0])
    with pytest.raises(ValueError, match="NaN"):
        balance_amplitude([0.3, math.nan, 0.5], [1.0, 0.5, -1.0])
    with pytest.raises(ValueError, match="more than once"):
        balance_amplitude([0.3, 0.4, 0.5], [1.0, -1.0, 1.0])
    with pytest.raises(ValueError, match="repeat"):
        balance_amplitude([0.3, 0.3, 0.5], [1.0, 0.5, -1.0])
    with pytest.raises(ValueError, match="negative"):
        balance_amplitude([-0.3, 0.5], [1.0, -1.0])
    with pytest.raises(ValueError, match="ratio"):
        balance_amplitude([0.3, 0.5], [1.0, -1.0], ratio=0.0)


# Gain

def test_gain_db():
    assert gain_db(0.0316, 0.01) == pytest.approx(20 * math.log10(3.16))
    assert gain_db(0.01, 0.02) == pytest.approx(-6.0206, abs=1e-4)
    assert gain_db(0.02, 0.01) == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("pair", [(0.0, 1.0), (-0.1, 1.0), (1.0, 0.0), (1.0, -2.0), (math.nan, 1.0)])
def test_gain_db_bad_input(pair):
    with pytest.raises(ValueError):
        gain_db(*pair)


def test_window_mean_of_known_waveforms():
    time = np.sort(np.concatenate(([0.0, 40e-9], np.random.default_rng(3).uniform(0.0, 40e-9, 40000))))
    sine = 0.7 + 0.2 * np.sin(2 * np.pi * 100e6 * time)
    assert window_mean(time, sine, 10e-9, 30e-9) == pytest.approx(0.7, abs=1e-5)
    ramp = 2.0 * time / 40e-9
    # mean of a ramp over 10 to 30 ns is its value at 20 ns
    assert window_mean(time, ramp, 10e-9, 30e-9) == pytest.approx(1.0, rel=1e-9)
    step = np.where(time < 25e-9, 0.0, 1.0)
    assert window_mean(time, step, 20e-9, 40e-9) == pytest.approx(0.75, abs=1e-3)


@pytest.mark.parametrize("start, stop", [(-1e-9, 10e-9), (5e-9, 50e-9), (20e-9, 10e-9)])
def test_window_mean_rejects_bad_windows(start, stop):
    time = np.linspace(0.0, 40e-9, 401)
    with pytest.raises(ValueError):
        window_mean(time, np.ones(401), start, stop)


def test_window_mean_rejects_garbled_records():
    time = np.linspace(0.0, 40e-9, 401)
    with pytest.raises(ValueError):
        window_mean(time, np.ones(400), 0.0, 10e-9)
    values = np.ones(401)
    values[7] = np.nan
    with pytest.raises(ValueError):
        window_mean(time, values, 0.0, 10e-9)


def test_square_law_crossing_known_answer_in_both_orders():
    # difference = k (a^2 - 0.06^2) crosses at exactly 0.06 for any two bracketing points
    levels = [0.05, 0.075]
    differences = [3.0 * (level**2 - 0.06**2) for level in levels]
    assert square_law_crossing(levels, differences) == pytest.approx(0.06, rel=1e-12)
    assert square_law_crossing(levels[::-1], differences[::-1]) == pytest.approx(0.06, rel=1e-12)
    # a negative slope crosses at the same level
    assert square_law_crossing(levels, [-d for d in differences]) == pytest.approx(0.06, rel=1e-12)


def test_square_law_crossing_rejects_bad_sweeps():
    with pytest.raises(ValueError):
        square_law_crossing([0.05, 0.07], [1.0, 2.0])
    with pytest.raises(ValueError):
        square_law_crossing([0.05], [1.0])
    with pytest.raises(ValueError):
        square_law_crossing([0.05, 0.07], [1.0])
    with pytest.raises(ValueError):
        square_law_crossing([0.05, float("nan")], [1.0, -1.0])
