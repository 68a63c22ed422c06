import numpy as np
import pytest
import sympy

from henquad.analysis import switching

QUAD = float(sympy.sqrt(2) / sympy.pi)
PAIR = float(2 / sympy.pi)
TOLERANCE = 1e-3


@pytest.mark.parametrize("k", range(1, 8))
def test_integrals_equal_the_closed_forms(k):
    assert sympy.simplify(switching.pair_coefficient(k) - switching.pair_closed_form(k)) == 0
    assert sympy.simplify(switching.quad_coefficient(k) - switching.quad_closed_form(k)) == 0


def test_fundamentals_and_gain_ratio_are_exact():
    assert switching.pair_coefficient(1) == 2 / sympy.pi
    assert switching.quad_coefficient(1) == sympy.sqrt(2) / sympy.pi
    assert switching.gain_ratio() == sympy.sqrt(2)


def test_fft_agrees_with_sympy():
    quad = switching.ideal_switches(0.25)
    pair = switching.ideal_switches(0.5)
    assert abs(switching.fundamental(quad[0] - quad[2]) - float(switching.quad_coefficient(1))) < TOLERANCE
    assert abs(switching.fundamental(quad[1] - quad[3]) + 1j * QUAD) < TOLERANCE
    assert abs(switching.fundamental(pair[0] - pair[2]) - float(switching.pair_coefficient(1))) < TOLERANCE


def test_wrong_quad_waveforms_are_caught():
    quad = switching.ideal_switches(0.25)
    half = switching.ideal_switches(0.5)
    swapped = quad[1] - quad[2]
    assert abs(switching.fundamental(swapped) - QUAD) > TOLERANCE
    assert abs(switching.fundamental(half[0] - half[2]) - QUAD) > TOLERANCE


def test_finite_lo_tends_to_the_ideal_gains():
    i, q = switching.quad(40)
    assert abs(i - QUAD) < 0.01 * QUAD
    assert abs(q + 1j * QUAD) < 0.01 * QUAD
    assert abs(switching.pair(40) - PAIR) < 0.01 * PAIR

    low, _ = switching.quad(4)
    assert abs(low) < abs(i) - 0.01 * QUAD
    assert abs(switching.quad(0)[0]) < 1e-12


@pytest.mark.parametrize("areas, sign", [((1.1, 1, 1, 1), 1), ((1, 1.1, 1, 1), -1)])
def test_unequal_areas_tilt_i_against_q(areas, sign):
    i, q = switching.quad(40, areas)
    ratio_db = 20 * np.log10(abs(i) / abs(q))

    # a larger area moves both edges of its quarter by VT ln(a) / (sqrt(2) A) radians
    edge = np.log(1.1) / (np.sqrt(2) * 40)
    assert ratio_db == pytest.approx(sign * 20 / np.log(10) * edge, rel=0.01)


@pytest.mark.parametrize("ratio", [-1e-9, -1.0, np.nan, np.inf])
def test_bad_lo_ratio_is_refused(ratio):
    with pytest.raises(ValueError, match="A/VT"):
        switching.quad(ratio)


def test_wrong_areas_are_refused():
    with pytest.raises(ValueError, match="quad takes 4 areas"):
        switching.quad(7, (1, 1, 1))
    with pytest.raises(ValueError, match="pair takes 2 areas"):
        switching.pair(7, (1, 1, 1, 1))
    with pytest.raises(ValueError, match="finite and positive"):
        switching.quad(7, (1, 1, 0, 1))
    with pytest.raises(ValueError, match="finite and positive"):
        switching.quad(7, (1, np.nan, 1, 1))
