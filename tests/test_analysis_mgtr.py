import math

import numpy as np
import pytest
from scipy.optimize import brentq

from henquad.analysis import corners, mgtr, theta

DESIGN = 50.0
TONE = 0.02
K = 800.0
VT = 0.45


@pytest.fixture(scope="module")
def tt():
    return corners.by_name(corners.load())["tt"]


@pytest.fixture(scope="module")
def swept(tt, tmp_path_factory):
    return theta.sweep([tt], tmp_path_factory.mktemp("mgtr"), step=1e-3)["tt"]


@pytest.fixture(scope="module")
def twotone(tt, swept, tmp_path_factory):
    point = mgtr.terms(swept, DESIGN)
    return point, mgtr.twotone(tt, point.vgs, TONE, tmp_path_factory.mktemp("twotone"))


def grid():
    return np.arange(1201) * 1e-3


def law_curves(name, slopes, leak=1e-3):
    """Curves of the law with one theta a drain voltage, with a small leak so that they rise everywhere."""
    vgs = grid()
    density = {f"{drain:.2f}": theta.Law(K, VT, slope, 0, 0, 0).current(vgs) + leak * vgs
               for drain, slope in zip(theta.DRAINS, slopes, strict=True)}
    return theta.Curves(name, vgs, density)


def law_g3(density, slope):
    vgst = (slope * density + math.sqrt((slope * density) ** 2 + 4 * K * density)) / (2 * K)
    return -K * slope / (1 + slope * vgst) ** 4


def search_points(vgs):
    """The Vgs at which aux_bias samples g3, 5 mV apart."""
    lower, upper = mgtr.AUX_SEARCH
    return vgs[np.flatnonzero((vgs >= lower) & (vgs <= upper))[::5]]


def bump_curves(peak, height, curvature=1e4):
    """A curve whose g3 is height - curvature (Vgs - peak)^2."""
    vgs = grid()
    x = vgs - peak
    return theta.Curves("tt", vgs, {"0.25": 10 + 50 * x + height * x**3 - curvature * x**5 / 10})


# input power and intercept

def test_pin_by_hand():
    # 0.5 V on each gate is 1 V differential peak, 5 mW into 100 ohm
    assert mgtr.pin_dbm(0.5, 1.0) == pytest.approx(10 * math.log10(5), abs=1e-9)
    assert mgtr.pin_dbm(0.5, 1.0) == pytest.approx(6.99, abs=0.005)


@pytest.mark.parametrize("coupling", [0.5, 0.8])
def test_coupling_raises_the_pin_power(coupling):
    assert mgtr.pin_dbm(0.5, coupling) - mgtr.pin_dbm(0.5, 1.0) == pytest.approx(20 * math.log10(1 / coupling))


@pytest.mark.parametrize("coupling", [0.0, -0.5, 1.0 + 1e-9])
def test_coupling_outside_a_fraction_is_refused(coupling):
    with pytest.raises(mgtr.MgtrError, match="not a fraction"):
        mgtr.pin_dbm(0.5, coupling)


def test_intercept_by_hand():
    assert mgtr.intercept(3.0, -1.0) == pytest.approx(2.0)
    assert mgtr.intercept(3.0, 1.0) == pytest.approx(2.0)
    assert mgtr.iip3_dbm(3.0, -4.0, 1.0) == pytest.approx(mgtr.pin_dbm(1.0, 1.0))


def test_intercept_refuses_zero_g3():
    with pytest.raises(mgtr.MgtrError, match="g3 is zero"):
        mgtr.intercept(3.0, 0.0)


def test_law_terms_follow_the_law():
    law = theta.Law(K, VT, 0.6, 0, 0, 0)
    point = mgtr.law_terms(law, 0.75)
    assert point.current == pytest.approx(float(law.current(0.75)))
    assert (point.g1, point.g2, point.g3) == pytest.approx(law.coefficients(0.75))


# two-tone check at tt

def test_twotone_agrees_with_the_curve(twotone):
    point, amplitudes = twotone
    expected = mgtr.pin_dbm(mgtr.intercept(point.g1, point.g3), 1.0)
    for amplitude in amplitudes:
        assert mgtr.pin_dbm(amplitude, 1.0) == pytest.approx(expected, abs=0.3)


@pytest.mark.xfail(strict=True, reason="miss: analysis_eq11_iip3 with the law fitted at Vds 0.25 V gives "
                   "+15.51 dBm at 50 A/m at tt, against +11.95 dBm from the two-tone run with 20 mV tones (3.56 dB apart)")
def test_eq11_agrees_with_twotone(swept, twotone):
    point, amplitudes = twotone
    law = theta.fit(swept.vgs, swept.at(theta.DRAIN))
    eq11 = mgtr.pin_dbm(math.sqrt(law.iip3_squared(point.vgs)), 1.0)
    assert eq11 == pytest.approx(mgtr.pin_dbm(min(amplitudes), 1.0), abs=1.5)


# auxiliary bias

@pytest.mark.parametrize("place", [3, -4])
def test_aux_bias_finds_the_g3_peak(place):
    peak = search_points(grid())[place]
    curves = bump_curves(peak, 5.0)
    vaux, density = mgtr.aux_bias(curves)
    assert vaux == pytest.approx(peak, abs=1e-12)
    assert density == pytest.approx(10.0)


def test_aux_bias_refuses_a_peak_on_the_edge():
    points = search_points(grid())
    mgtr.aux_bias(bump_curves(points[-2], 5.0))
    with pytest.raises(mgtr.MgtrError, match="no positive peak"):
        mgtr.aux_bias(bump_curves(points[-1], 5.0))
    with pytest.raises(mgtr.MgtrError, match="no positive peak"):
        mgtr.aux_bias(bump_curves(points[0], 5.0))


def test_aux_bias_refuses_a_negative_peak():
    # the quintic term lowers the fitted g3 by 0.47 A/V^3 a metre, so a height of 5 or -5 keeps its sign
    peak = search_points(grid())[6]
    mgtr.aux_bias(bump_curves(peak, 5.0))
    with pytest.raises(mgtr.MgtrError, match="no positive peak"):
        mgtr.aux_bias(bump_curves(peak, -5.0))


def test_aux_bias_refuses_a_coarse_sweep():
    vgs = np.arange(13) * 0.1
    with pytest.raises(mgtr.MgtrError, match="too coarse"):
        mgtr.aux_bias(theta.Curves("tt", vgs, {"0.25": vgs**3}))


# drain interpolation

def test_terms_at_interpolates_between_drains():
    curves = law_curves("tt", (0.9, 0.6, 0.45, 0.3, 0.2))
    first = mgtr.terms(curves, DESIGN, 0.25)
    second = mgtr.terms(curves, DESIGN, 0.30)
    assert mgtr.terms_at(curves, DESIGN, 0.25) == first
    middle = mgtr.terms_at(curves, DESIGN, 0.28)
    assert middle.g3 == pytest.approx(0.4 * first.g3 + 0.6 * second.g3)
    assert middle.vgs == pytest.approx(0.4 * first.vgs + 0.6 * second.vgs)


@pytest.mark.parametrize("drain", [theta.DRAINS[0] - 1e-3, theta.DRAINS[-1] + 1e-3])
def test_terms_at_refuses_a_drain_outside_the_sweeps(drain):
    curves = law_curves("tt", (0.9, 0.6, 0.45, 0.3, 0.2))
    with pytest.raises(mgtr.MgtrError, match="outside the swept"):
        mgtr.terms_at(curves, DESIGN, drain)



def test_terms_at_gate_interpolates_the_law_between_drains():
    curves = law_curves("tt", (0.9, 0.6, 0.45, 0.3, 0.2), leak=0.0)
    gate = 0.62
    low = theta.Law(K, VT, 0.6, 0, 0, 0).coefficients(gate)
    high = theta.Law(K, VT, 0.45, 0, 0, 0).coefficients(gate)
    middle = mgtr.terms_at_gate(curves, gate, 0.28)
    assert middle.vgs == gate
    assert middle.g1 == pytest.approx(0.4 * low[0] + 0.6 * high[0], rel=1e-3)
    assert middle.g3 == pytest.approx(0.4 * low[2] + 0.6 * high[2], rel=1e-3)


@pytest.mark.parametrize("drain", [theta.DRAINS[0] - 1e-3, theta.DRAINS[-1] + 1e-3])
def test_terms_at_gate_refuses_a_drain_outside_the_sweeps(drain):
    curves = law_curves("tt", (0.9, 0.6, 0.45, 0.3, 0.2))
    with pytest.raises(mgtr.OutsideSweep, match="outside the swept"):
        mgtr.terms_at_gate(curves, 0.62, drain)

# worst corner

@pytest.mark.parametrize("tt_slopes, ss_slopes, corner, drain", [
    ((0.9, 0.6, 0.45, 0.5, 0.7), (0.8, 0.5, 0.2, 0.5, 0.7), "ss_cold", 2),
    ((0.8, 0.5, 0.2, 0.5, 0.7), (0.9, 0.6, 0.45, 0.5, 0.7), "tt", 2),
    ((0.9, 0.3, 0.45, 0.5, 0.7), (0.8, 0.5, 0.4, 0.5, 0.7), "tt", 1),
    ((0.8, 0.5, 0.4, 0.5, 0.7), (0.9, 0.3, 0.45, 0.5, 0.7), "ss_cold", 1),
])
def test_negative_margin_takes_the_largest_g3(tt_slopes, ss_slopes, corner, drain):
    curves = {"tt": law_curves("tt", tt_slopes), "ss_cold": law_curves("ss_cold", ss_slopes)}
    ratios = {"tt": 1.0, "ss_cold": 1.2}
    slopes = {"tt": tt_slopes, "ss_cold": ss_slopes}
    margin = mgtr.negative_margin(curves, ratios, DESIGN, corners=("tt", "ss_cold"))
    assert margin == pytest.approx(law_g3(DESIGN * ratios[corner], slopes[corner][drain]), rel=1e-3)
    assert margin < 0


def test_negative_margin_follows_the_reference_ratio():
    curves = {"tt": law_curves("tt", (0.5,) * 5), "ss_cold": law_curves("ss_cold", (0.5,) * 5)}

    # with theta = 0.5 for both, g3 = -K theta / (1 + theta Vgst)^4 falls in size with density
    margin = mgtr.negative_margin(curves, {"tt": 1.0, "ss_cold": 2.0}, DESIGN, corners=("tt", "ss_cold"))
    assert margin == pytest.approx(law_g3(2 * DESIGN, 0.5), rel=1e-3)
    assert law_g3(2 * DESIGN, 0.5) > law_g3(DESIGN, 0.5)


def test_negative_margin_takes_each_corner_at_its_own_drains():
    curves = {"tt": law_curves("tt", (0.2, 0.6, 0.6, 0.6, 0.6)), "ss_cold": law_curves("ss_cold", (0.6, 0.6, 0.6, 0.6, 0.1))}
    ratios = {"tt": 1.0, "ss_cold": 1.0}
    margin = mgtr.negative_margin(curves, ratios, DESIGN, ("tt", "ss_cold"), {"tt": (0.25, 0.30), "ss_cold": (0.20, 0.38)})

    # ss_cold at 0.38 V is 0.4 of theta 0.6 and 0.6 of theta 0.1; its own g3 at 0.40 V is left out
    expected = 0.4 * law_g3(DESIGN, 0.6) + 0.6 * law_g3(DESIGN, 0.1)
    assert margin == pytest.approx(expected, rel=1e-3)
    assert margin < law_g3(DESIGN, 0.2) < law_g3(DESIGN, 0.1)


# sizing at tt

def test_size_cancels_g3_at_tt(swept):
    width = 10e-6
    sizing = mgtr.size({"tt": swept}, DESIGN, width)
    main = mgtr.terms(swept, sizing.density1)
    aux = mgtr.terms(swept, sizing.density3)
    assert main.g3 < 0 < aux.g3
    assert sizing.width1 == width
    assert sizing.width3 > 0
    assert main.g3 * sizing.width1 + aux.g3 * sizing.width3 == pytest.approx(0, abs=1e-9 * abs(main.g3 * width))
    assert sizing.vgm == pytest.approx(main.vgs)
    assert sizing.vaux == pytest.approx(aux.vgs, abs=1e-4)
    assert mgtr.AUX_SEARCH[0] < sizing.vaux < mgtr.AUX_SEARCH[1]


def test_size_refuses_a_positive_g3_of_m1(swept):
    # g3 of M1 at Vds 0.25 V changes sign between 20 and 30 A/m at tt
    crossing = brentq(lambda density: mgtr.terms(swept, density).g3, 20.0, 30.0)
    mgtr.size({"tt": swept}, crossing * 1.02, 10e-6)
    with pytest.raises(mgtr.MgtrError, match="which M3 cannot cancel"):
        mgtr.size({"tt": swept}, crossing * 0.98, 10e-6)


# transient post-processing

def test_tone_by_hand():
    time = np.arange(5000) * mgtr.TONE_STEP
    first, second = mgtr.TONES
    values = 0.3 * np.cos(2 * np.pi * first * time + 0.7) + 0.1 * np.sin(2 * np.pi * 2 * first * time) + 0.05
    assert mgtr.tone(time, values, first) == pytest.approx(0.3, rel=1e-9)
    assert mgtr.tone(time, values, 2 * first) == pytest.approx(0.1, rel=1e-9)
    assert mgtr.tone(time, values, second) == pytest.approx(0, abs=1e-12)


def test_tone_refuses_a_part_cycle():
    time = np.arange(5000) * mgtr.TONE_STEP
    values = np.cos(2 * np.pi * 1e6 * time)

    # 10 us holds 1.00000001 MHz 10.0000001 times, and 1.000001 MHz 10.00001 times
    mgtr.tone(time, values, 1e6 + 0.01)
    with pytest.raises(mgtr.MgtrError, match="whole number"):
        mgtr.tone(time, values, 1e6 + 1.0)
    with pytest.raises(mgtr.MgtrError, match="whole number"):
        mgtr.tone(time, values, 1.05e6)


def transient(longest=mgtr.TONE_STEP):
    """Time points like ngspice's, short at the start, with one step of the given length halfway."""
    time = np.concatenate([[0.0, 1e-12, 1e-11, 1e-10], np.arange(1e-9, mgtr.WINDOW, 1.9e-9)])
    time[len(time) // 2:] += longest - 1.9e-9
    return np.append(time[time < mgtr.WINDOW], mgtr.WINDOW)


def test_uniform_resamples_a_tone():
    time = transient()
    samples, values = mgtr.uniform(time, np.sin(2 * np.pi * 1e6 * time))
    assert len(samples) == 5000
    assert samples[-1] == pytest.approx(mgtr.WINDOW - mgtr.TONE_STEP)
    assert values == pytest.approx(np.sin(2 * np.pi * 1e6 * samples), abs=1e-9)


def test_uniform_refuses_a_short_transient():
    time = transient()
    mgtr.uniform(time, np.zeros(len(time)))
    short = time[time <= 0.99 * mgtr.WINDOW]
    with pytest.raises(mgtr.MgtrError, match="does not cover"):
        mgtr.uniform(short, np.zeros(len(short)))
    late = time[1:]
    with pytest.raises(mgtr.MgtrError, match="does not cover"):
        mgtr.uniform(late, np.zeros(len(late)))


def test_uniform_refuses_a_long_step():
    time = transient(longest=1.0005 * mgtr.TONE_STEP)
    mgtr.uniform(time, np.zeros(len(time)))
    time = transient(longest=1.01 * mgtr.TONE_STEP)
    with pytest.raises(mgtr.MgtrError, match="step longer"):
        mgtr.uniform(time, np.zeros(len(time)))


def test_uniform_refuses_time_that_does_not_rise():
    time = transient()
    time[100] = time[99]
    with pytest.raises(mgtr.MgtrError, match="do not rise"):
        mgtr.uniform(time, np.zeros(len(time)))


# in place
IN_PLACE_HEADER = ("corner,offset_mv,m3_w_um,pin_dbm,vgm_v,vaux_v,i_m3_ua,"
                   + ",".join(f"{device}_{tone}_{part}" for device in ("m1", "m3") for tone in mgtr.IN_PLACE_TONES
                              for part in ("re", "im")))


def in_place_row(corner, offset_mv, aux_product, vgm=0.7, vaux=0.5, current_ua=10.0):
    """M1 with tones of 1 mA and IM3 of -1 uA; M3 with tones of 10 uA and the given IM3, all in phase."""
    tones = {"f1": 1e-3, "f2": 1e-3, "lower": -1e-6, "upper": -1e-6}
    aux = {"f1": 1e-5, "f2": 1e-5, "lower": aux_product, "upper": aux_product}
    values = [corner, offset_mv, 4.8, -15.0, vgm, vaux, current_ua * math.exp(offset_mv / 26)]
    values += [part for device in (tones, aux) for tone in mgtr.IN_PLACE_TONES for part in (device[tone], 0.0)]
    return ",".join(str(value) for value in values)


def in_place_table(path, aux_products):
    """Rows at -100, 0 and +100 mV for each corner, with M3's IM3 given at each offset."""
    rows = [in_place_row(corner, offset, product) for corner, products in aux_products.items()
            for offset, product in zip((-100, 0, 100), products)]
    path.write_text("# test table\n" + IN_PLACE_HEADER + "\n" + "\n".join(rows) + "\n")
    return mgtr.read_in_place(path)


def test_phasor_iip3_by_hand():
    main = {"f1": 1e-3, "f2": 1e-3, "lower": -1e-6, "upper": -2e-6}
    aux = {tone: 0j for tone in mgtr.IN_PLACE_TONES}
    assert mgtr.phasor_iip3(-15.0, main, aux, 1.0) == pytest.approx(-15.0 + 10 * math.log10(1e-3 / 2e-6))


def test_phasor_iip3_adds_m3_by_its_scale():
    main = {"f1": 1e-3, "f2": 1e-3, "lower": -1e-6, "upper": -1e-6}
    aux = {"f1": 0j, "f2": 0j, "lower": 0.5e-6, "upper": 0.5e-6}
    assert mgtr.phasor_iip3(-15.0, main, aux, 1.0) == pytest.approx(-15.0 + 10 * math.log10(1e-3 / 0.5e-6))
    with pytest.raises(mgtr.MgtrError, match="zero"):
        mgtr.phasor_iip3(-15.0, main, aux, 2.0)


def test_law_scales_m3_by_width_and_takes_the_gate_from_vgm(tmp_path):
    points = in_place_table(tmp_path / "table.csv", {name: (0.0, 0.25e-6, 0.5e-6) for name in corners.CI})

    # at 5/7 of 0.7 V the gate sits at the drawn VAUX, where twice M3's IM3 halves M1's
    found = mgtr.law(points, 9.6e-6, 5 / 7)
    for name in corners.CI:
        assert found.gate[name] == pytest.approx(0.5)
        assert found.iip3[name] == pytest.approx(-15.0 + 10 * math.log10(1.02e-3 / 0.5e-6), abs=1e-6)

    # at half of VGM the gate falls under the swept ones
    with pytest.raises(mgtr.MgtrError, match="outside the swept"):
        mgtr.law(points, 9.6e-6, 0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_pick_law_takes_the_highest_least_figure(tmp_path, order):
    # twice the drawn M3 at VAUX leaves 2 % of M1's IM3 at every corner
    points = in_place_table(tmp_path / "table.csv", {name: (0.25e-6, 0.49e-6, 0.75e-6) for name in corners.CI})
    widths = [4.8e-6, 9.6e-6, 14.4e-6][::order]
    ratios = [0.6, 5 / 7, 0.8][::order]
    picked = mgtr.pick_law(points, widths, ratios)
    assert picked.width3 == pytest.approx(9.6e-6)
    assert picked.ratio == pytest.approx(5 / 7)


def test_pick_law_takes_the_worst_corner(tmp_path):
    products = {"tt": (0.25e-6, 0.49e-6, 0.75e-6), "ss_cold": (0.25e-6, 0.49e-6, 0.75e-6),
                "ff_hot": (0.1e-6, 0.2e-6, 0.3e-6)}
    picked = mgtr.pick_law(in_place_table(tmp_path / "table.csv", products), [9.6e-6], [5 / 7])
    assert min(picked.iip3, key=picked.iip3.get) == "ff_hot"
    assert picked.least == picked.iip3["ff_hot"]


def test_read_in_place_refuses_a_missing_file(tmp_path):
    with pytest.raises(mgtr.MgtrError, match="cannot read"):
        mgtr.read_in_place(tmp_path / "none.csv")


def test_read_in_place_refuses_a_garbled_row(tmp_path):
    path = tmp_path / "table.csv"
    in_place_table(path, {"tt": (0.0, 0.0, 0.0)})
    path.write_text(path.read_text().replace(",-15.0,", ",minus fifteen,", 1))
    with pytest.raises(mgtr.MgtrError, match="row 2"):
        mgtr.read_in_place(path)


def test_read_in_place_refuses_a_missing_column(tmp_path):
    path = tmp_path / "table.csv"
    in_place_table(path, {"tt": (0.0, 0.0, 0.0)})
    lines = path.read_text().splitlines()
    path.write_text("\n".join(",".join(line.split(",")[:-1]) for line in lines[1:]) + "\n")
    with pytest.raises(mgtr.MgtrError, match="cannot read"):
        mgtr.read_in_place(path)


def test_law_refuses_a_corner_without_its_drawn_row(tmp_path):
    points = in_place_table(tmp_path / "table.csv", {"tt": (0.0, 0.0, 0.0)})
    with pytest.raises(mgtr.MgtrError, match="ss_cold"):
        mgtr.law(points, 4.8e-6, 5 / 7)
