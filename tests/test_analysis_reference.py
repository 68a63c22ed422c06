import numpy as np
import pytest

from henquad.analysis import corners, reference, theta

K = 800.0
VT = 0.45
DESIGN = 50.0


def square_law(name="tt", k=K, vt=VT):
    """Diodes with density k (Vgs - Vt)^2 and no body effect."""
    vg = np.arange(13001) * 1e-4
    vs = np.arange(41) * 0.01
    overdrive = np.maximum(vg[:, None] - vs[None, :] - vt, 0.0)
    return reference.Diodes(name, vg, vs, k * overdrive**2)


def settled(k, product):
    """Closed form of the loop, sqrt(D/k) (1 - 1/sqrt(RATIO)) = D Rs W."""
    return ((1 - 1 / np.sqrt(reference.RATIO)) / product) ** 2 / k


@pytest.fixture(scope="module")
def tt():
    return corners.by_name(corners.load())["tt"]


# square-law hand case

def test_gate_of_a_square_law_diode():
    diodes = square_law()
    assert diodes.gate(DESIGN, 0.0) == pytest.approx(VT + 0.25, abs=1e-6)
    assert diodes.gate(DESIGN, 0.125) == pytest.approx(VT + 0.375, abs=1e-6)
    assert diodes.gate(DESIGN, 0.123) == pytest.approx(VT + 0.373, abs=1e-6)


def test_source_product_matches_the_closed_form():
    # with RATIO 4 this is Rs W = 1 / (2 sqrt(k D)), 2.5e-3 ohm metre at 50 A/m
    product = reference.source_product(square_law(), DESIGN)
    assert product == pytest.approx((1 - 1 / np.sqrt(reference.RATIO)) / np.sqrt(K * DESIGN), rel=1e-5)
    assert settled(K, product) == pytest.approx(DESIGN, rel=1e-5)


@pytest.mark.parametrize("product", [2.5e-3, 4e-3])
def test_loop_settles_at_the_closed_form(product):
    assert reference.density(square_law(), product) == pytest.approx(settled(K, product), rel=1e-5)


def test_double_resistance_quarters_the_current():
    diodes = square_law()
    product = reference.source_product(diodes, DESIGN)
    assert reference.density(diodes, 2 * product) / DESIGN == pytest.approx(0.25, rel=1e-5)


@pytest.mark.parametrize("typical_first", [True, False])
@pytest.mark.parametrize("typical, other, ratio", [(1.0, 2.0, 0.25), (2.0, 1.0, 4.0)])
def test_ratios_follow_the_resistance(typical_first, typical, other, ratio):
    names = ["tt", "ss_cold"] if typical_first else ["ss_cold", "tt"]
    diodes = {name: square_law(name) for name in names}
    result = reference.ratios(diodes, DESIGN, {"tt": typical, "ss_cold": other})
    assert list(result) == names
    assert result["tt"] == pytest.approx(1.0, rel=1e-6)
    assert result["ss_cold"] == pytest.approx(ratio, rel=1e-5)


def test_ratios_keep_the_resistor_of_tt():
    # the other corner has its own k and Vt, so its current is (k_tt / k) (R_tt / R)^2 of tt's
    diodes = {"tt": square_law("tt"), "ff_hot": square_law("ff_hot", k=1.5 * K, vt=0.40)}
    result = reference.ratios(diodes, DESIGN, {"tt": 1.0, "ff_hot": 0.8})
    assert result["ff_hot"] == pytest.approx(1 / 1.5 / 0.8**2, rel=1e-5)


# refusals

def test_ratios_refuse_a_missing_typical_corner():
    diodes = {"ss_cold": square_law("ss_cold"), "ff_hot": square_law("ff_hot")}
    with pytest.raises(reference.ReferenceError, match="no tt corner"):
        reference.ratios(diodes, DESIGN, {"ss_cold": 1.0, "ff_hot": 1.0})


def test_gate_refuses_a_density_outside_the_sweep():
    # at the top source voltage the gate sweep reaches 800 (1.3 - 0.4 - 0.45)^2 = 162 A/m
    diodes = square_law()
    top = K * (reference.GATE_TOP - reference.SOURCE_TOP - VT) ** 2
    assert diodes.gate(top * (1 - 1e-6), reference.SOURCE_TOP) == pytest.approx(reference.GATE_TOP, abs=1e-6)
    with pytest.raises(reference.ReferenceError, match="outside the sweep"):
        diodes.gate(top * (1 + 1e-6), reference.SOURCE_TOP)
    with pytest.raises(reference.ReferenceError, match="outside the sweep"):
        diodes.gate(1e-7, 0.0)


def test_gate_reaches_the_top_of_its_own_column():
    diodes = square_law()
    assert diodes.gate(570.0, 0.0) == pytest.approx(VT + np.sqrt(570.0 / K), abs=1e-5)


def test_gate_refuses_a_source_outside_the_sweep():
    diodes = square_law()
    diodes.gate(DESIGN, reference.SOURCE_TOP)
    with pytest.raises(reference.ReferenceError, match="source 0.401 V is outside"):
        diodes.gate(DESIGN, reference.SOURCE_TOP + 1e-3)
    with pytest.raises(reference.ReferenceError, match="outside the sweep"):
        diodes.gate(DESIGN, -1e-3)


def test_density_the_loop_cannot_reach_is_refused():
    # at 540 A/m the loop needs a drop of sqrt(540 / 800) / 2 = 0.41 V, past the 0.4 V source sweep
    with pytest.raises(reference.ReferenceError, match="no source resistor"):
        reference.source_product(square_law(), 540.0)
    reference.source_product(square_law(), 500.0)
    with pytest.raises(reference.ReferenceError, match="no operating point"):
        reference.density(square_law(), 2.5e-3, low=60.0, high=100.0)


def test_diode_result_cut_short_is_refused():
    gate_count, source_count = reference.counts(0.01, 0.1)
    vg = np.tile(np.arange(gate_count) * 0.01, source_count)
    vs = np.repeat(np.arange(source_count) * 0.1, gate_count)
    plot = {"v(g)": vg, "v(s)": vs, "i(vdiode)": np.maximum(vg - vs - VT, 0) ** 2 * K * theta.WIDTH}

    diodes = reference.diodes_from(plot, "tt", 0.01, 0.1)
    assert diodes.density.shape == (gate_count, source_count)
    assert diodes.gate(DESIGN, 0.2) == pytest.approx(0.2 + VT + 0.25, abs=1e-3)

    short = {name: values[:-1] for name, values in plot.items()}
    with pytest.raises(reference.ReferenceError, match="654 points, not 655"):
        reference.diodes_from(short, "tt", 0.01, 0.1)
    with pytest.raises(reference.ReferenceError, match="lacks 'v\\(s\\)'"):
        reference.diodes_from({"v(g)": vg, "i(vdiode)": plot["i(vdiode)"]}, "tt", 0.01, 0.1)


# ngspice sweep

def test_simulated_diodes_at_tt(tt, tmp_path):
    diodes = reference.sweep([tt], tmp_path / "diode", gate_step=0.01, source_step=0.1)["tt"]
    curves = theta.sweep([tt], tmp_path / "nmos", step=0.01)["tt"]
    assert diodes.vs == pytest.approx([0.0, 0.1, 0.2, 0.3, 0.4])

    # with its source at VSS the diode is the diode of the theta sweep
    shared = len(curves.vgs)
    assert diodes.vg[:shared] == pytest.approx(curves.vgs)
    assert diodes.density[:shared, 0] == pytest.approx(curves.at("vgs"), rel=1e-6, abs=1e-9)

    # the body effect raises Vgs when the source is lifted
    lifted = diodes.gate(DESIGN, 0.1) - 0.1
    assert diodes.gate(DESIGN, 0.0) + 1e-3 < lifted < diodes.gate(DESIGN, 0.0) + 0.05

    product = reference.source_product(diodes, DESIGN)
    assert reference.density(diodes, product) == pytest.approx(DESIGN, rel=1e-6)
    assert reference.ratios({"tt": diodes}, DESIGN, {"tt": 1.0}) == pytest.approx({"tt": 1.0})
