"""The kit's npn13G2, rppd, rhigh and cap_cmim, characterised in ngspice at each corner.

Lengths are in metres, currents in amperes, resistances in ohms and capacitances in farads.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from henquad.analysis import spice
from henquad.analysis.corners import Corner

# npn13G2 instance of the switches
NPN = "npn13G2 Nx=2 le=0.9u we=0.07u"
VBE_RANGE = (0.5, 1.1)
VBC_RANGE = (-0.6, 0.7)
VCE = 0.6
VBC_STEP_RATIO = 10

# Without a nodeset the sweeps at the 85 C corners met singular matrices on their way to an operating
# point, which spice.run refuses. Starting the thermal node at zero avoided them at all ten corners.
THERMAL_NODESET = ".nodeset v(xq.t)=0"

# emitter current of the sanity checks
CHECK_CURRENT = 1e-4

# resistor and capacitor test structures
BIAS = 0.1
RESISTORS = {
    "rppd": (2e-6, (2e-6, 4e-6, 8e-6, 16e-6)),
    "rhigh": (0.5e-6, (2e-6, 4e-6, 8e-6, 16e-6)),
}
SIDES = (5e-6, 10e-6, 20e-6, 40e-6)
FREQUENCY = 1e6

# largest misfit of the linear laws, relative to the simulated value
FIT_TOLERANCE = 1e-3


class DeviceError(ValueError):
    pass


def _count(span, step):
    if not step > 0 or abs(span / step - round(span / step)) > 1e-6:
        raise DeviceError(f"a step of {step:g} V does not divide the {span:g} V sweep")
    return int(round(span / step)) + 1


def sweep_points(step):
    """Points of the Vbe sweep and of the Vbc sweep for a Vbe step; Vbc takes ten times that step."""
    vbe = _count(VBE_RANGE[1] - VBE_RANGE[0], step)
    vbc = _count(VBC_RANGE[1] - VBC_RANGE[0], step * VBC_STEP_RATIO)
    return vbe, vbc


# decks

def vbe_deck(corner, step):
    return "\n".join([
        f"npn13G2 Vbe sweep at Vce {VCE:g} V, corner {corner.name}",
        corner.header().rstrip(),
        "VB b 0 0.8",
        f"VC c 0 {VCE:g}",
        "VE e 0 0",
        f"XQ c b e 0 {NPN}",
        THERMAL_NODESET,
        f".dc VB {VBE_RANGE[0]:g} {VBE_RANGE[1]:g} {step:g}",
        ".end",
    ]) + "\n"


def grid_deck(corner, step):
    # VBC holds the collector below the base, so its branch current is the collector current
    return "\n".join([
        f"npn13G2 Vbe and Vbc sweep, corner {corner.name}",
        corner.header().rstrip(),
        "VB b 0 0.8",
        "VBC b c 0",
        "VE e 0 0",
        f"XQ c b e 0 {NPN}",
        THERMAL_NODESET,
        f".dc VB {VBE_RANGE[0]:g} {VBE_RANGE[1]:g} {step:g} VBC {VBC_RANGE[0]:g} {VBC_RANGE[1]:g} {step * VBC_STEP_RATIO:g}",
        ".end",
    ]) + "\n"


def resistor_deck(corner):
    lines = [f"rppd and rhigh at {BIAS:g} V, corner {corner.name}", corner.header().rstrip()]
    for kind, (width, lengths) in RESISTORS.items():
        for number, length in enumerate(lengths):
            node = f"{kind}{number}"
            lines.append(f"V{node} {node} 0 {BIAS:g}")
            lines.append(f"X{node} {node} 0 0 {kind} w={width:g} l={length:g} b=0")
    lines += [".op", ".end"]
    return "\n".join(lines) + "\n"


def capacitor_deck(corner):
    lines = [f"cap_cmim at {FREQUENCY:g} Hz, corner {corner.name}", corner.header().rstrip()]
    for number, side in enumerate(SIDES):
        lines.append(f"VC{number} c{number} 0 dc 0 ac 1")
        lines.append(f"XC{number} c{number} 0 cap_cmim w={side:g} l={side:g}")
    lines += [f".ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", ".end"]
    return "\n".join(lines) + "\n"


def tasks(corner, folder, step):
    """The four runs of one corner as spice.run_all tasks, in the order that parse expects."""
    vbe_count, vbc_count = sweep_points(step)
    folder = Path(folder)
    return [
        (vbe_deck(corner, step), folder / f"{corner.name}_vbe", "vbe", [vbe_count]),
        (grid_deck(corner, step), folder / f"{corner.name}_grid", "grid", [vbe_count * vbc_count]),
        (resistor_deck(corner), folder / f"{corner.name}_resistors", "resistors", [1]),
        (capacitor_deck(corner), folder / f"{corner.name}_cmim", "cmim", [1]),
    ]


# reading the plots

def _vector(plot, name, label, count):
    if name not in plot:
        raise DeviceError(f"{label}: the result has no vector {name}")
    values = np.asarray(plot[name])
    if values.ndim != 1 or len(values) != count:
        raise DeviceError(f"{label}: {name} has {values.size} points, not {count}")
    return values


def _check_axis(values, expected, label, name):
    if np.max(np.abs(values - expected)) > 1e-6:
        raise DeviceError(f"{label}: the swept {name} is not the sweep of the deck")


def _rising_tail(*currents):
    """Index from which every current is positive and the first rises strictly to the end."""
    good = np.all([current > 0 for current in currents], axis=0)
    good[1:] &= np.diff(currents[0]) > 0
    bad = np.flatnonzero(~good)
    return int(bad[-1]) + 1 if bad.size else 0


def _interpolate(x, y, value, label, what):
    value = float(value)
    if not (value > 0 and x[0] <= value <= x[-1]):
        raise DeviceError(f"{label}: {what} {value:g} is outside the swept {x[0]:g} to {x[-1]:g}")
    return float(np.interp(np.log(value), np.log(x), y))


@dataclass(frozen=True, eq=False)
class Hbt:
    """One npn13G2 instance (Nx = 2) from a Vbe sweep at fixed Vce and a sweep over Vbe and Vbc."""

    corner: str
    vbe_axis: np.ndarray
    ic: np.ndarray
    ib: np.ndarray
    ie: np.ndarray
    vbc_axis: np.ndarray
    grid_ic: np.ndarray
    grid_ie: np.ndarray
    vce: float = VCE

    def vbe(self, ie):
        """Vbe at an emitter current, at the fixed Vce."""
        start = _rising_tail(self.ie)
        return _interpolate(self.ie[start:], self.vbe_axis[start:], ie, self.corner, "emitter current")

    def beta(self, ic):
        """Ic/Ib at a collector current, at the fixed Vce."""
        start = _rising_tail(self.ic, self.ib)
        value = _interpolate(self.ic[start:], self.ic[start:] / self.ib[start:], ic, self.corner, "collector current")
        if not value > 1:
            raise DeviceError(f"{self.corner}: beta {value:g} at {ic:g} A is not physical")
        return value

    def _alpha_row(self, row, ie):
        ic = self.grid_ic[row]
        emitter = self.grid_ie[row]
        start = _rising_tail(emitter)
        what = f"emitter current at Vbc {self.vbc_axis[row]:+.3f} V"
        return _interpolate(emitter[start:], ic[start:] / emitter[start:], ie, self.corner, what)

    def alpha(self, ie, vbc):
        """Ic/Ie at an emitter current and a Vbc, which is positive with the collector below the base."""
        vbc = float(vbc)
        axis = self.vbc_axis
        if not axis[0] <= vbc <= axis[-1]:
            raise DeviceError(f"{self.corner}: Vbc {vbc:g} V is outside the swept {axis[0]:g} to {axis[-1]:g} V")
        upper = min(int(np.searchsorted(axis, vbc)), len(axis) - 1)
        if axis[upper] == vbc or upper == 0:
            return self._alpha_row(upper, ie)
        lower = upper - 1
        share = (vbc - axis[lower]) / (axis[upper] - axis[lower])
        return (1 - share) * self._alpha_row(lower, ie) + share * self._alpha_row(upper, ie)


def _first_above(current, level, label):
    above = np.flatnonzero(current >= level)
    if not above.size:
        raise DeviceError(f"{label}: the sweep never reaches {level:g} A")
    return int(above[0])


def hbt_from(vbe_plot, grid_plot, corner_name, step):
    vbe_count, vbc_count = sweep_points(step)
    label = f"{corner_name} npn13G2"
    expected = np.linspace(*VBE_RANGE, vbe_count)

    base = np.real(_vector(vbe_plot, "v(b)", label, vbe_count))
    _check_axis(base, expected, label, "Vbe")
    _check_axis(np.real(_vector(vbe_plot, "v(c)", label, vbe_count)), VCE, label, "Vce")
    ic = -np.real(_vector(vbe_plot, "i(vc)", label, vbe_count))
    ib = -np.real(_vector(vbe_plot, "i(vb)", label, vbe_count))
    ie = np.real(_vector(vbe_plot, "i(ve)", label, vbe_count))

    # the inner sweep is Vbe, so each row of the grid holds one Vbc
    count = vbe_count * vbc_count
    shape = (vbc_count, vbe_count)
    grid_base = np.real(_vector(grid_plot, "v(b)", label, count)).reshape(shape)
    grid_vbc = grid_base - np.real(_vector(grid_plot, "v(c)", label, count)).reshape(shape)
    vbc_axis = np.linspace(*VBC_RANGE, vbc_count)
    _check_axis(grid_base, expected[np.newaxis, :], label, "Vbe of the grid")
    _check_axis(grid_vbc, vbc_axis[:, np.newaxis], label, "Vbc of the grid")
    grid_ic = np.real(_vector(grid_plot, "i(vbc)", label, count)).reshape(shape)
    grid_ie = np.real(_vector(grid_plot, "i(ve)", label, count)).reshape(shape)

    # forward active at a modest current, with the collector not forward biased in the grid
    point = _first_above(ie, CHECK_CURRENT, label)
    if not (0 < ic[point] < ie[point] and ib[point] > 0):
        raise DeviceError(f"{label}: at Vbe {base[point]:.3f} V, Ic {ic[point]:g} A, Ib {ib[point]:g} A and Ie {ie[point]:g} A are not those of a conducting npn")
    start = _rising_tail(ic, ib)
    if vbe_count - start < 2 or not np.max(ic[start:] / ib[start:]) > 1:
        raise DeviceError(f"{label}: no part of the sweep has a beta above 1")
    for row in np.flatnonzero(vbc_axis <= 1e-9):
        point = _first_above(grid_ie[row], CHECK_CURRENT, label)
        if not 0 < grid_ic[row, point] < grid_ie[row, point]:
            raise DeviceError(f"{label}: Ic/Ie at Vbc {vbc_axis[row]:+.3f} V and Ie {grid_ie[row, point]:g} A is not between 0 and 1")
    return Hbt(corner_name, base, ic, ib, ie, vbc_axis, grid_ic, grid_ie)


@dataclass(frozen=True, eq=False)
class Resistor:
    """R = rsquare l/w + rend, fitted at one width; rend holds both ends."""

    kind: str
    corner: str
    width: float
    lengths: tuple
    resistances: tuple
    rsquare: float
    rend: float

    def __call__(self, l, w=None):
        w = self.width if w is None else float(w)
        if abs(w - self.width) > 1e-3 * self.width:
            raise DeviceError(f"{self.corner}: {self.kind} was characterised at w = {self.width * 1e6:g} um only, not {w * 1e6:g} um")
        if not l > 0:
            raise DeviceError(f"{self.corner}: {self.kind} length {l:g} m is not positive")
        return self.rsquare * l / self.width + self.rend


def resistors_from(plot, corner_name):
    fitted = {}
    for kind, (width, lengths) in RESISTORS.items():
        label = f"{corner_name} {kind}"
        currents = np.array([-np.real(_vector(plot, f"i(v{kind}{number})", label, 1))[0] for number in range(len(lengths))])
        if np.any(currents <= 0):
            raise DeviceError(f"{label}: a current at {BIAS:g} V is not positive ({currents})")
        resistance = BIAS / currents
        squares = np.array(lengths) / width
        (rsquare, rend), *_ = np.linalg.lstsq(np.column_stack([squares, np.ones_like(squares)]), resistance, rcond=None)
        misfit = np.max(np.abs(rsquare * squares + rend - resistance) / resistance)
        if misfit > FIT_TOLERANCE:
            raise DeviceError(f"{label}: R against length is not a line (misfit {misfit:.2%})")
        if not (rsquare > 0 and rend >= 0):
            raise DeviceError(f"{label}: fitted {rsquare:g} ohm/sq and {rend:g} ohm of ends are not physical")
        fitted[kind] = Resistor(kind, corner_name, width, tuple(lengths), tuple(float(value) for value in resistance), float(rsquare), float(rend))
    return fitted


@dataclass(frozen=True, eq=False)
class Capacitor:
    """C = carea w l + cperim 2 (w + l), carea in F/m^2 and cperim in F/m."""

    corner: str
    sides: tuple
    capacitances: tuple
    carea: float
    cperim: float

    def __call__(self, w, l):
        if not (w > 0 and l > 0):
            raise DeviceError(f"{self.corner}: cap_cmim of {w:g} by {l:g} m is not a plate")
        return self.carea * w * l + self.cperim * 2 * (w + l)


def capacitor_from(plot, corner_name):
    label = f"{corner_name} cap_cmim"
    frequency = np.real(_vector(plot, "frequency", label, 1))[0]
    if abs(frequency / FREQUENCY - 1) > 1e-9:
        raise DeviceError(f"{label}: the result is at {frequency:g} Hz, not {FREQUENCY:g} Hz")

    # the source current runs from its + node through itself, so a capacitor draws -j w C V
    values = []
    for number in range(len(SIDES)):
        current = complex(_vector(plot, f"i(vc{number})", label, 1)[0])
        values.append(-current.imag / (2 * np.pi * frequency))
    values = np.array(values)
    if np.any(values <= 0):
        raise DeviceError(f"{label}: a capacitance is not positive ({values})")

    sides = np.array(SIDES)
    design = np.column_stack([sides * sides, 4 * sides])
    (carea, cperim), *_ = np.linalg.lstsq(design, values, rcond=None)
    misfit = np.max(np.abs(design @ (carea, cperim) - values) / values)
    if misfit > FIT_TOLERANCE:
        raise DeviceError(f"{label}: C against size does not follow area and perimeter (misfit {misfit:.2%})")
    if not carea > 0:
        raise DeviceError(f"{label}: fitted area capacitance {carea:g} F/m^2 is not physical")
    return Capacitor(corner_name, SIDES, tuple(float(value) for value in values), float(carea), float(cperim))


@dataclass(frozen=True, eq=False)
class Devices:
    """One corner's devices: npn13G2 per instance, rppd at w = 2 um, rhigh at w = 0.5 um and cap_cmim."""

    corner: Corner
    hbt: Hbt
    resistors: dict
    capacitor: Capacitor

    def vbe(self, ie):
        return self.hbt.vbe(ie)

    def beta(self, ic):
        return self.hbt.beta(ic)

    def alpha(self, ie, vbc):
        return self.hbt.alpha(ie, vbc)

    def rppd(self, l, w=2e-6):
        return self.resistors["rppd"](l, w)

    def rhigh(self, l, w=0.5e-6):
        return self.resistors["rhigh"](l, w)

    def cmim(self, w, l):
        return self.capacitor(w, l)


def parse(corner, plots, step):
    """Devices of one corner from the plots of its four runs, in the order of tasks."""
    if len(plots) != 4 or any(len(result) != 1 for result in plots):
        raise DeviceError(f"{corner.name}: expected one plot from each of four runs")
    vbe_plot, grid_plot, resistor_plot, capacitor_plot = (result[0] for result in plots)
    return Devices(
        corner,
        hbt_from(vbe_plot, grid_plot, corner.name, step),
        resistors_from(resistor_plot, corner.name),
        capacitor_from(capacitor_plot, corner.name),
    )


def characterise(corners, folder, step=1e-3):
    """Runs every corner's sweeps in one batch and returns {corner name: Devices}.

    The Vbe sweep takes step and the Vbc sweep ten times step, so a coarser step gives a short run.
    """
    corners = list(corners)
    batch = [task for corner in corners for task in tasks(corner, folder, step)]
    results = spice.run_all(batch)
    return {corner.name: parse(corner, results[4 * number:4 * number + 4], step) for number, corner in enumerate(corners)}
