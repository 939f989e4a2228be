import math

import pytest

from ferix.model import SOURCE_DENSITY, dsb_noise_factor, friis, noise_figure_db


def test_friis_three_stages_by_hand():
    # 2 + (3 - 1) / 10 + (5 - 1) / (10 * 4) = 2.3
    assert friis([2.0, 3.0, 5.0], [10.0, 4.0, 7.0]) == pytest.approx(2.3, rel=1e-12)


def test_friis_stage_order_matters():
    # swapping the first two stages: 3 + (2 - 1) / 4 + (5 - 1) / (4 * 10) = 3.35
    assert friis([3.0, 2.0, 5.0], [4.0, 10.0, 7.0]) == pytest.approx(3.35, rel=1e-12)
    assert friis([2.0, 3.0], [10.0, 1.0]) < friis([3.0, 2.0], [1.0, 10.0])


def test_friis_one_stage_and_last_gain():
    assert friis([1.5], [0.01]) == 1.5
    assert friis([2.0, 3.0], [10.0, 1.0]) == friis([2.0, 3.0], [10.0, 1e6])


def test_source_density():
    # k T0 100 ohm, a quarter of the EMF density 4 k T0 R
    assert SOURCE_DENSITY == pytest.approx(1.380649e-23 * 290 * 100, rel=1e-12)
    assert SOURCE_DENSITY == pytest.approx(4.004e-19, rel=1e-3)


def test_dsb_noiseless_mixer_gives_the_lna():
    assert dsb_noise_factor(1.8, 0.0, 3.0 - 4.0j, 0.8) == pytest.approx(1.8, rel=1e-12)


def test_dsb_known_mixer_density():
    # |v_c| = 5, k = 0.8: G_dsb = 2 * 25 * 0.64 = 32, and N_mix = 64 S_src adds 2
    density = 64 * SOURCE_DENSITY
    assert dsb_noise_factor(1.8, density, 3.0 - 4.0j, 0.8) == pytest.approx(3.8, rel=1e-12)
    # twice the collector voltage quarters the mixer's part
    assert dsb_noise_factor(1.8, density, 6.0 - 8.0j, 0.8) == pytest.approx(2.3, rel=1e-12)
    # an explicit source density of 1 with N_mix 8 and G_dsb 32 adds 0.25
    assert dsb_noise_factor(1.0, 8.0, 5.0, 0.8, source_density=1.0) == pytest.approx(1.25)


def test_noise_figure_db():
    assert noise_figure_db(2.0) == pytest.approx(3.0103, abs=1e-4)
    assert noise_figure_db(1.0) == 0.0
    with pytest.raises(ValueError):
        noise_figure_db(0.5)
    with pytest.raises(ValueError):
        noise_figure_db(float("nan"))


@pytest.mark.parametrize("factors, gains", [
    ([2.0, 3.0], [0.0, 1.0]),
    ([2.0, 3.0], [-10.0, 1.0]),
    ([0.9, 3.0], [10.0, 1.0]),
    ([2.0, 0.5], [10.0, 1.0]),
    ([2.0, float("nan")], [10.0, 1.0]),
    ([2.0, 3.0], [float("inf"), 1.0]),
    ([2.0, 3.0], [10.0]),
    ([2.0], [10.0, 1.0]),
    ([], []),
    (["two", 3.0], [10.0, 1.0]),
])
def test_friis_refuses_garbled_input(factors, gains):
    with pytest.raises(ValueError):
        friis(factors, gains)


@pytest.mark.parametrize("arguments", [
    (0.9, 1e-17, 5.0, 0.8),
    (1.8, -1e-17, 5.0, 0.8),
    (1.8, float("nan"), 5.0, 0.8),
    (1.8, 1e-17, 0.0, 0.8),
    (1.8, 1e-17, complex(math.inf, 0), 0.8),
    (1.8, 1e-17, 5.0, 0.0),
    (1.8, 1e-17, 5.0, float("inf")),
    (1.8, "loud", 5.0, 0.8),
])
def test_dsb_refuses_garbled_input(arguments):
    with pytest.raises(ValueError):
        dsb_noise_factor(*arguments)


def test_dsb_refuses_a_bad_source_density():
    with pytest.raises(ValueError):
        dsb_noise_factor(1.8, 1e-17, 5.0, 0.8, source_density=0.0)
