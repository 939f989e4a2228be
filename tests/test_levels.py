import numpy as np
import pytest

from ferix.levels import logic_word, require_same_word

VDD = 1.2


def levels_of(word, samples=5, high=1.19, low=0.01):
    return np.array([[high if word >> bit & 1 else low] * samples for bit in range(5)])


def test_word_of_each_code():
    for word in (0, 1, 16, 22, 31):
        assert logic_word(levels_of(word), VDD) == word


def test_bit_order_is_lsb_first():
    assert logic_word(levels_of(0b00001), VDD) == 1
    assert logic_word(levels_of(0b10000), VDD) == 16


def test_level_between_rails_is_refused():
    levels = levels_of(16)
    levels[2, 3] = 0.6
    with pytest.raises(ValueError, match="bit 2"):
        logic_word(levels, VDD)


def test_bit_that_moves_is_refused():
    levels = levels_of(16)
    levels[0, -1] = 1.19
    with pytest.raises(ValueError, match="changes"):
        logic_word(levels, VDD)


def test_levels_follow_the_supply():
    # 0.9 V is high at 1.14 V and undefined at 1.26 V
    assert logic_word([[0.95]], 1.14) == 1
    with pytest.raises(ValueError):
        logic_word([[0.95]], 1.26)


def test_garbled_input_is_refused():
    for bad in ([], [[np.nan]], [1.0, 0.0], "high"):
        with pytest.raises(ValueError):
            logic_word(bad, VDD)
    with pytest.raises(ValueError):
        logic_word(levels_of(3), 0.0)


def test_logic_that_did_not_load_is_refused():
    # d_cosim that cannot open its file leaves every output low, so code 16 reads 0
    with pytest.raises(ValueError, match="did not load"):
        require_same_word(logic_word(levels_of(0), VDD), 16, "the DAC bits")
    require_same_word(logic_word(levels_of(16), VDD), 16, "the DAC bits")
