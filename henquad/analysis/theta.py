"""The short-channel nmos law I = K Vgst^2 / (1 + theta Vgst), fitted to ngspice sweeps of sg13_lv_nmos.

The law is eq. (10) of "Analysis and Design of a Quadrature Down-Conversion Mixer for UHF RFID
Readers", section 2.2, and eq. (11) there gives its IIP3.
"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from henquad.analysis import spice

LENGTH = 0.13e-6
FINGER_WIDTH = 2e-6
FINGERS = 5
WIDTH = FINGER_WIDTH * FINGERS
DRAINS = (0.20, 0.25, 0.30, 0.35, 0.40)
DRAIN = 0.25
DIODE = "vgs"
SWEEP_TOP = 1.2
OPTIONS = ".options reltol=1e-7 abstol=1e-15 vntol=1e-10"

# strong inversion for the fit, by transconductance efficiency in 1/V
EFFICIENCY_HIGH = 8.0
EFFICIENCY_LOW = 4.0


class FitError(Exception):
    pass


def _label(drain):
    return DIODE if drain == DIODE else f"{drain:.2f}"


def deck(corner, step, drains=DRAINS, length=LENGTH):
    lines = [f"sg13_lv_nmos sweep at {corner.name}", corner.header().rstrip(), OPTIONS, "VG g 0 0.6"]
    for number, drain in enumerate(drains):
        lines.append(f"VD{number} d{number} 0 {drain}")
        lines.append(f"XM{number} d{number} g 0 0 sg13_lv_nmos w={WIDTH:g} l={length:g} ng={FINGERS}")
    lines.append("VDIODE g ddiode 0")
    lines.append(f"XMDIODE ddiode g 0 0 sg13_lv_nmos w={WIDTH:g} l={length:g} ng={FINGERS}")
    lines.append(f".dc VG 0 {SWEEP_TOP} {step:g}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def points(step):
    return int(round(SWEEP_TOP / step)) + 1


@dataclass
class Curves:
    """Drain current a metre of width against Vgs, at each drain voltage and as a diode."""

    corner: str
    vgs: np.ndarray
    density: dict = field(default_factory=dict)

    def at(self, drain=DRAIN):
        key = _label(drain)
        if key not in self.density:
            raise FitError(f"{self.corner}: no sweep at Vds = {key}")
        return self.density[key]

    def vgs_for(self, density, drain=DRAIN):
        """The Vgs that gives a current density, from the monotonic part of the sweep."""
        current = self.at(drain)
        if not current[0] < density < current[-1]:
            raise FitError(f"{self.corner}: {density:g} A/m is outside the sweep at Vds = {_label(drain)}")
        if np.any(np.diff(current) <= 0):
            raise FitError(f"{self.corner}: the sweep at Vds = {_label(drain)} is not monotonic")
        return float(np.interp(np.log(density), np.log(np.maximum(current, 1e-30)), self.vgs))


def curves_from(plot, corner_name, drains=DRAINS, step=None):
    try:
        vgs = np.real(plot["v(g)"])
        density = {_label(drain): -np.real(plot[f"i(vd{number})"]) / WIDTH for number, drain in enumerate(drains)}
        density[DIODE] = np.real(plot["i(vdiode)"]) / WIDTH
    except KeyError as error:
        raise FitError(f"{corner_name}: the sweep result lacks {error}") from error
    if step is not None and len(vgs) != points(step):
        raise FitError(f"{corner_name}: the sweep has {len(vgs)} points, not {points(step)}")
    if np.any(np.diff(vgs) <= 0):
        raise FitError(f"{corner_name}: the swept Vgs does not rise")
    return Curves(corner_name, vgs, density)


def sweep(corners, folder, step=1e-3, length=LENGTH):
    """Runs the sweeps of every corner, one folder each, and returns {corner name: Curves}."""
    folder = Path(folder)
    tasks = [(deck(corner, step, length=length), folder / f"nmos_{corner.name}", "nmos", [points(step)]) for corner in corners]
    plots = spice.run_all(tasks)
    return {corner.name: curves_from(result[0], corner.name, step=step) for corner, result in zip(corners, plots)}


def derivatives(vgs, current, at, half_window=0.02, degree=4):
    """I, g1, g2 and g3 at Vgs = at, the Taylor coefficients of a local polynomial fit.

    With i = g1 v + g2 v^2 + g3 v^3 for a small gate voltage v, g2 = I''/2 and g3 = I'''/6.
    """
    window = np.abs(vgs - at) <= half_window + 1e-12
    if window.sum() < degree + 3:
        raise FitError(f"too few points within {half_window * 1e3:g} mV of {at:.3f} V")
    if not vgs[0] + half_window <= at <= vgs[-1] - half_window:
        raise FitError(f"{at:.3f} V is too near the end of the sweep")
    coefficients = np.polyfit(vgs[window] - at, current[window], degree)[::-1]
    return tuple(float(value) for value in coefficients[:4])


def efficiency(vgs, current):
    slope = np.gradient(current, vgs)
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(current > 0, slope / current, 0.0)


def strong_inversion(vgs, current, high=EFFICIENCY_HIGH, low=EFFICIENCY_LOW):
    """Mask of the sweep points whose gm/Id lies between low and high, from weak to strong."""
    value = efficiency(vgs, current)
    mask = (value <= high) & (value >= low) & (current > 0)
    if mask.sum() < 8:
        raise FitError(f"fewer than 8 points with gm/Id from {low:g} to {high:g} per volt")
    return mask


@dataclass(frozen=True)
class Law:
    """I = K Vgst^2 / (1 + theta Vgst), K in A/V^2 a metre of width."""

    k: float
    vt: float
    theta: float
    residual: float
    lower: float
    upper: float

    def current(self, vgs):
        vgst = np.maximum(np.asarray(vgs, dtype=float) - self.vt, 0.0)
        return self.k * vgst**2 / (1 + self.theta * vgst)

    def coefficients(self, vgs):
        """g1, g2 and g3 a metre of width at Vgs, from the law's own derivatives."""
        x = vgs - self.vt
        if x <= 0:
            raise FitError(f"Vgs {vgs:.3f} V is below the fitted threshold {self.vt:.3f} V")
        t = self.theta
        u = 1 + t * x
        g1 = self.k * x * (2 + t * x) / u**2
        g2 = self.k / u**3
        g3 = -self.k * t / u**4
        return g1, g2, g3

    def iip3_squared(self, vgs):
        """Eq. (11): the input amplitude squared, in V^2, at which the IM3 meets the fundamental."""
        x = vgs - self.vt
        if x <= 0:
            raise FitError(f"Vgs {vgs:.3f} V is below the fitted threshold {self.vt:.3f} V")
        t = self.theta

        # a negative theta (the diodes) makes g3 expansive, and the intercept takes its magnitude
        return abs(4 * x * (2 + t * x) * (1 + t * x) ** 2 / (3 * t))


def fit(vgs, current, mask=None):
    """Fits the law over the strong-inversion points of one sweep."""
    from scipy.optimize import curve_fit

    if mask is None:
        mask = strong_inversion(vgs, current)
    x = vgs[mask]
    y = current[mask]

    def model(v, k, vt, theta):
        vgst = np.maximum(v - vt, 1e-6)
        return k * vgst**2 / (1 + theta * vgst)

    start_vt = float(x[0] - 2 * y[0] / np.gradient(y, x)[0])
    start_k = float(y[-1] / max(x[-1] - start_vt, 1e-3) ** 2)
    try:
        values, _ = curve_fit(model, x, y, p0=(start_k, start_vt, 1.0), sigma=y, maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise FitError(f"the fit did not converge: {error}") from error
    k, vt, theta = (float(value) for value in values)
    if not (k > 0 and np.isfinite(vt) and 1 + theta * (x[-1] - vt) > 0 and x[0] > vt):
        raise FitError(f"the fit gave K = {k:g}, Vt = {vt:g}, theta = {theta:g}, which does not hold over the window")
    residual = float(np.sqrt(np.mean((model(x, *values) / y - 1) ** 2)))
    return Law(k, vt, theta, residual, float(x[0]), float(x[-1]))


def laws(curves, drains=(DRAIN, DIODE)):
    """The fitted law of each corner at each drain condition: {(corner, label): Law}."""
    return {(name, _label(drain)): fit(item.vgs, item.at(drain)) for name, item in curves.items() for drain in drains}
