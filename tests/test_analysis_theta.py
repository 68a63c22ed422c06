import numpy as np
import pytest

from henquad.analysis import corners, spice, theta

K = 800.0
VT = 0.45
THETA = 0.6
STEP = 5e-3

# V(a)^2 + V(a) + V(b) = 0 has no real root once V(b) passes 0.25 V, so the sweep stops at 0.3 V
NO_ROOT = """no real root past 0.25 V
V1 b 0 1
R2 b 0 1
R1 a 0 1
B1 a 0 I=V(b)+V(a)*V(a)
.dc V1 0 1 0.1
.end
"""

UNKNOWN_MODEL = """unknown model
V1 d 0 1
XM1 d d 0 0 nokit w=1u l=0.13u
.op
.end
"""


def law(k=K, vt=VT, slope=THETA):
    return theta.Law(k, vt, slope, 0.0, 0.0, 0.0)


def law_curve(k=K, vt=VT, slope=THETA, step=1e-3):
    vgs = np.arange(int(round(1.2 / step)) + 1) * step
    return vgs, law(k, vt, slope).current(vgs)


@pytest.fixture(scope="module")
def tt():
    return corners.by_name(corners.load())["tt"]


@pytest.fixture(scope="module")
def swept(tt, tmp_path_factory):
    return theta.sweep([tt], tmp_path_factory.mktemp("theta"), step=STEP)["tt"]


# law and fit

@pytest.mark.parametrize("slope", [0.6, 1.5, -0.05])
def test_fit_recovers_the_law(slope):
    vgs, current = law_curve(slope=slope)
    fitted = theta.fit(vgs, current)
    assert fitted.k == pytest.approx(K, rel=1e-3)
    assert fitted.vt == pytest.approx(VT, rel=1e-3)
    assert fitted.theta == pytest.approx(slope, rel=1e-3)
    assert fitted.residual < 1e-6
    assert fitted.lower < fitted.upper


def test_coefficients_agree_with_finite_differences():
    item = law()
    at = 0.75
    h = 1e-3
    i = {n: float(item.current(at + n * h)) for n in (-2, -1, 0, 1, 2)}
    g1 = (i[1] - i[-1]) / (2 * h)
    g2 = (i[1] - 2 * i[0] + i[-1]) / (2 * h**2)
    g3 = (i[2] - 2 * i[1] + 2 * i[-1] - i[-2]) / (2 * h**3) / 6
    assert item.coefficients(at) == pytest.approx((g1, g2, g3), rel=1e-4)
    assert g3 < 0


def test_coefficients_by_hand():
    # at Vgst = 0.25 V and theta = 0.6, 1 + theta Vgst = 1.15
    g1, g2, g3 = law().coefficients(VT + 0.25)
    assert g1 == pytest.approx(K * 0.25 * 2.15 / 1.15**2, rel=1e-12)
    assert g2 == pytest.approx(K / 1.15**3, rel=1e-12)
    assert g3 == pytest.approx(-K * 0.6 / 1.15**4, rel=1e-12)


@pytest.mark.parametrize("at", [0.6, 0.75, 1.0])
def test_eq11_equals_the_intercept_of_the_coefficients(at):
    item = law()
    g1, _, g3 = item.coefficients(at)
    assert item.iip3_squared(at) == pytest.approx(4 / 3 * abs(g1 / g3), rel=1e-12)


def test_eq11_holds_for_a_negative_theta():
    item = law(slope=-0.05)
    g1, _, g3 = item.coefficients(0.75)
    assert item.iip3_squared(0.75) == pytest.approx(4 / 3 * abs(g1 / g3), rel=1e-12)


def test_coefficients_refuse_a_gate_below_the_threshold():
    assert law().coefficients(VT + 1e-6)[0] > 0
    with pytest.raises(theta.FitError, match="below the fitted threshold"):
        law().coefficients(VT - 1e-6)


def test_eq11_refuses_a_gate_below_the_threshold():
    with pytest.raises(theta.FitError):
        law().iip3_squared(VT - 0.01)


# local derivatives

@pytest.mark.parametrize("at", [0.4, 0.7])
def test_derivatives_of_a_polynomial_are_its_taylor_coefficients(at):
    poly = np.polynomial.Polynomial([2.0, 3.0, -5.0, 7.0, 11.0])
    vgs = np.arange(1201) * 1e-3
    expected = (poly(at), poly.deriv(1)(at), poly.deriv(2)(at) / 2, poly.deriv(3)(at) / 6)
    assert theta.derivatives(vgs, poly(vgs), at) == pytest.approx(expected, rel=1e-8)


def test_derivatives_refuse_a_coarse_window():
    current = np.arange(1201) * 1e-3
    assert len(theta.derivatives(np.arange(241) * 5e-3, current[::5], 0.6)) == 4

    # 10 mV steps leave 5 points within 20 mV, and the quartic fit needs 7
    with pytest.raises(theta.FitError, match="too few points"):
        theta.derivatives(np.arange(121) * 1e-2, current[::10], 0.6)


def test_derivatives_refuse_the_end_of_the_sweep():
    vgs = np.arange(1201) * 1e-3
    theta.derivatives(vgs, vgs**2, vgs[-1] - 0.025)
    with pytest.raises(theta.FitError, match="too near the end"):
        theta.derivatives(vgs, vgs**2, vgs[-1] - 0.015)
    with pytest.raises(theta.FitError, match="too near the end"):
        theta.derivatives(vgs, vgs**2, vgs[0] + 0.015)


# strong-inversion window

@pytest.mark.parametrize("intervals, count", [(28, 7), (32, 8)])
def test_strong_inversion_needs_eight_points(intervals, count):
    # for theta = 0 the central difference gives gm/Id = 2/Vgst exactly, so the window is Vgst 0.25 to 0.5 V
    vgst = (np.arange(-8, 30) + 0.5) / intervals
    current = law(slope=0.0).current(VT + vgst)
    assert np.sum((vgst >= 0.25) & (vgst <= 0.5)) == count
    if count < 8:
        with pytest.raises(theta.FitError, match="fewer than 8 points"):
            theta.strong_inversion(VT + vgst, current)
    else:
        mask = theta.strong_inversion(VT + vgst, current)
        assert np.array_equal(mask, (vgst >= 0.25) & (vgst <= 0.5))


# current density lookup

def monotonic_curves():
    vgs, current = law_curve()
    return theta.Curves("tt", vgs, {"0.25": current + 1e-3 * vgs})


def test_vgs_for_matches_the_law():
    density = 50.0
    vgst = (THETA * density + np.sqrt((THETA * density) ** 2 + 4 * K * density)) / (2 * K)
    assert monotonic_curves().vgs_for(density) == pytest.approx(VT + vgst, abs=1e-5)


def test_vgs_for_refuses_a_density_outside_the_sweep():
    curves = monotonic_curves()
    top = curves.at()[-1]
    bottom = curves.at()[1]
    curves.vgs_for(top * (1 - 1e-6))
    curves.vgs_for(bottom)
    with pytest.raises(theta.FitError, match="outside the sweep"):
        curves.vgs_for(top * (1 + 1e-6))
    with pytest.raises(theta.FitError, match="outside the sweep"):
        curves.vgs_for(curves.at()[0])


def test_vgs_for_refuses_a_curve_that_falls():
    vgs, current = law_curve()
    current = current + 1e-3 * vgs
    current[900] = current[899]
    with pytest.raises(theta.FitError, match="not monotonic"):
        theta.Curves("tt", vgs, {"0.25": current}).vgs_for(50.0)


def test_missing_drain_voltage_is_refused():
    with pytest.raises(theta.FitError, match="no sweep at Vds = 0.30"):
        monotonic_curves().at(0.30)


# ngspice sweep

def test_sweep_fits_the_law_at_tt(swept):
    assert len(swept.vgs) == theta.points(STEP)
    fitted = theta.fit(swept.vgs, swept.at(theta.DRAIN))
    assert fitted.residual < 0.01
    assert fitted.theta > 0
    assert 200 < fitted.k < 5000
    assert 0.3 < fitted.vt < 0.6
    assert fitted.vt < fitted.lower < fitted.upper < theta.SWEEP_TOP


def test_laws_cover_the_drain_and_the_diode(swept):
    fitted = theta.laws({"tt": swept})
    assert set(fitted) == {("tt", "0.25"), ("tt", "vgs")}
    for item in fitted.values():
        assert item.residual < 0.01


def test_sweep_currents_follow_the_drain_voltage(swept):
    at = int(np.argmin(np.abs(swept.vgs - 0.8)))
    currents = [swept.at(drain)[at] for drain in theta.DRAINS] + [swept.at("vgs")[at]]
    assert currents[0] > 0
    assert np.all(np.diff(currents) > 0)


# result files and decks

def test_curves_from_a_real_plot(tt, tmp_path):
    step = 0.05
    plot = spice.run(theta.deck(tt, step), tmp_path / "run", points=[theta.points(step)])[0]
    curves = theta.curves_from(plot, "tt", step=step)
    drain = theta.DRAINS.index(0.25)
    assert curves.at(0.25)[-1] > 0
    assert curves.at(0.25)[-1] == pytest.approx(-plot[f"i(vd{drain})"][-1] / theta.WIDTH)

    with pytest.raises(theta.FitError, match="25 points, not 31"):
        theta.curves_from(plot, "tt", step=0.04)
    cut = {name: values for name, values in plot.items() if name != f"i(vd{drain})"}
    with pytest.raises(theta.FitError, match=f"lacks 'i\\(vd{drain}\\)'"):
        theta.curves_from(cut, "tt", step=step)
    falling = dict(plot, **{"v(g)": plot["v(g)"][::-1]})
    with pytest.raises(theta.FitError, match="does not rise"):
        theta.curves_from(falling, "tt")


def test_curves_from_signs_by_hand():
    vgs = np.array([0.0, 0.5, 1.0])
    current = np.array([1e-9, 1e-5, 1e-4])
    plot = {"v(g)": vgs, "i(vdiode)": 2 * current}
    plot.update({f"i(vd{number})": -(number + 3) * current for number in range(len(theta.DRAINS))})
    curves = theta.curves_from(plot, "tt")

    # 10 um of width at 100 uA is 10 A/m
    assert curves.at("vgs")[-1] == pytest.approx(20.0)
    for number, drain in enumerate(theta.DRAINS):
        assert curves.at(drain)[-1] == pytest.approx(10.0 * (number + 3))


def test_missing_raw_file_is_refused(tmp_path):
    with pytest.raises(spice.SimulationError, match="no result file"):
        spice.read_raw(tmp_path / "nmos.raw")


@pytest.mark.parametrize("content", [b"this is not a raw file\n\x00\x01garbage", b"Title: x\nDate: y\n"])
def test_garbled_raw_file_is_refused(tmp_path, content):
    path = tmp_path / "nmos.raw"
    path.write_bytes(content)
    with pytest.raises(spice.SimulationError):
        spice.read_raw(path)


def test_raw_file_with_a_value_that_is_not_finite_is_refused(tmp_path):
    text = "\n".join([
        "Title: hand",
        "Date: none",
        "Plotname: DC transfer characteristic",
        "Flags: real",
        "No. Variables: 2",
        "No. Points: 2",
        "Variables:",
        "\t0\tv(v-sweep)\tvoltage",
        "\t1\tv(a)\tvoltage",
        "Values:",
        " 0\t0.0",
        "\t1.0",
        " 1\t0.1",
        "\t{}",
        "",
    ])
    good = tmp_path / "good.raw"
    good.write_text(text.format("2.0"))
    assert spice.read_raw(good, [2])[0]["v(a)"] == pytest.approx([1.0, 2.0])
    with pytest.raises(spice.SimulationError, match="1 plots, not 2"):
        spice.read_raw(good, [2, 2])
    with pytest.raises(spice.SimulationError, match="has 2 points, not 3"):
        spice.read_raw(good, [3])

    bad = tmp_path / "bad.raw"
    bad.write_text(text.format("nan"))
    with pytest.raises(spice.SimulationError, match="not finite"):
        spice.read_raw(bad)


def test_sweep_that_does_not_converge_is_refused(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(NO_ROOT, tmp_path / "run", points=[11])
    assert "v1 = 0.3" in (tmp_path / "run" / "run.log").read_text()


def test_unknown_model_is_refused(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(UNKNOWN_MODEL, tmp_path / "run")
    assert "unknown subckt" in (tmp_path / "run" / "run.log").read_text()
