import math

import pytest

from ferix.trim import search


def linear_law(code):
    return 9.0 + 0.25 * code


def dac_law(code, g16_db=13.0):
    # same DAC current as tests/logic/tb_trim_sar.sv, 1.0 at code 16
    step = 1.0 / 45.0
    low = code & 15
    current = 0.3 + 2.0 * step * low + ((0.7 + step * low) if code & 16 else 0.0)
    return g16_db + 10.0 * math.log10(current)


def test_linear_law_finds_known_code():
    # 12 is the largest code whose 12.0 dB is not above 12.1 dB
    assert search(linear_law, 12.1) == (12, True)


def test_swapped_comparator_gives_another_code():
    # A comparator that reads 1 below the target would keep every bit.
    assert search(lambda code: -linear_law(code), -12.1) == (31, False)


def test_decision_order_matches_rtl():
    # The ngspice run of trim_logic stepped 16, 8, 12, 14, 13 and strobed at 12.
    seen = []

    def law(code):
        seen.append(code)
        return float(code)

    assert search(law, 12.5) == (12, True)
    assert seen == [16, 8, 12, 14, 13, 12, 12]


def test_dac_law_matches_brute_force():
    for target in (10.2, 11.7, 12.5, 13.0, 13.9, 14.6):
        expected = max(code for code in range(32) if dac_law(code) <= target)
        code, in_range = search(dac_law, target)
        assert code == expected
        assert in_range


def test_every_code_reachable():
    for wanted in range(32):
        assert search(float, wanted + 0.5) == (wanted, True)


def test_window_low_fails_when_gain_runs_out():
    code, in_range = search(lambda code: float(code), 40.0)
    assert code == 31
    assert not in_range


def test_window_high_fails_when_gain_too_high():
    code, in_range = search(lambda code: 10.0 + code, 5.0)
    assert code == 0
    assert not in_range


def test_window_edges_are_strict():
    # final code 12 at 12 dB, the low tap at exactly 12 dB reads 0
    assert search(float, 12.5, window_db=0.5) == (12, False)
    assert search(float, 12.5, window_db=0.51) == (12, True)
    # Only code 0 can sit above the target. Equal to the high tap it still passes.
    assert search(lambda code: 10.0 + code, 8.5, window_db=1.5) == (0, True)
    assert search(lambda code: 10.0 + code, 8.5, window_db=1.49) == (0, False)


def test_coarse_steps_leave_window():
    # 3 dB steps, final code sits 2.5 dB under the target
    assert search(lambda code: 3.0 * code, 38.5) == (12, False)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None, "12 dB"])
def test_bad_gain_raises(bad):
    with pytest.raises(ValueError, match="gain at code 16"):
        search(lambda code: bad, 12.0)


def test_bad_gain_at_later_code_raises():
    with pytest.raises(ValueError, match="gain at code 8"):
        search(lambda code: math.nan if code == 8 else float(code), 12.0)


@pytest.mark.parametrize("bad", [math.nan, math.inf, None])
def test_bad_target_raises(bad):
    with pytest.raises(ValueError, match="target_db"):
        search(float, bad)


@pytest.mark.parametrize("bad", [math.nan, -0.5])
def test_bad_window_raises(bad):
    with pytest.raises(ValueError, match="window_db"):
        search(float, 12.0, window_db=bad)
