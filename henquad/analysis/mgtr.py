"""MGTR sizing: M1's third-order term, the auxiliary device M3 that cancels it, and the IIP3.

With i = g1 v + g2 v^2 + g3 v^3 for a small gate voltage v, the input amplitude at the third-order
intercept is sqrt(4/3 |g1/g3|). M3 runs in weak inversion, where its g3 is positive, and cancels
a negative g3 of M1 (section 3 of "Analysis and Design of a Quadrature Down-Conversion Mixer for
UHF RFID Readers").
"""

import math
from dataclasses import astuple, dataclass
from pathlib import Path

import numpy as np

from henquad import measure
from henquad.analysis import spice, theta
from henquad.analysis.corners import CI

TERMINATION = 100.0
AUX_SEARCH = (0.30, 0.62)

# two-tone check: tones a whole number of 100 kHz apart, quasi-static for one device
TONES = (1.0e6, 1.1e6)
WINDOW = 10e-6
TONE_STEP = 2e-9
TONE_OPTIONS = ".options reltol=1e-7 abstol=1e-15 vntol=1e-10"


class MgtrError(Exception):
    pass


class OutsideSweep(MgtrError):
    """A drain or gate voltage beyond the swept ones, which a search may pass over."""


@dataclass(frozen=True)
class Terms:
    """Current, g1, g2 and g3 a metre of width, and the Vgs at which they hold."""

    vgs: float
    current: float
    g1: float
    g2: float
    g3: float


def terms(curves, density, drain=theta.DRAIN):
    """The simulated terms of a device at a current density and drain voltage."""
    vgs = curves.vgs_for(density, drain)
    current, g1, g2, g3 = theta.derivatives(curves.vgs, curves.at(drain), vgs)
    return Terms(vgs, current, g1, g2, g3)


def drain_bracket(curves, drain):
    """The swept drains either side of a drain voltage, and its share of the way from the lower."""
    drains = theta.DRAINS
    if not drains[0] - 1e-9 <= drain <= drains[-1] + 1e-9:
        raise OutsideSweep(f"{curves.corner}: drain {drain:.3f} V is outside the swept {drains[0]} to {drains[-1]} V")
    upper = min(max(int(np.searchsorted(drains, drain)), 1), len(drains) - 1)
    share = (drain - drains[upper - 1]) / (drains[upper] - drains[upper - 1])
    return drains[upper - 1], drains[upper], share


def terms_at(curves, density, drain):
    """Terms at any drain voltage within the swept ones, linear in the drain voltage between sweeps."""
    for value in theta.DRAINS:
        if abs(drain - value) < 1e-9:
            return terms(curves, density, value)
    lower, upper, share = drain_bracket(curves, drain)
    first, second = terms(curves, density, lower), terms(curves, density, upper)
    return Terms(*((1 - share) * a + share * b for a, b in zip(astuple(first), astuple(second))))


def law_terms(law, vgs):
    g1, g2, g3 = law.coefficients(vgs)
    return Terms(vgs, float(law.current(vgs)), g1, g2, g3)


def intercept(g1, g3):
    """Gate amplitude in volts at the third-order intercept."""
    if g3 == 0 or not math.isfinite(g1 / g3):
        raise MgtrError("g3 is zero, so the intercept is not finite")
    return math.sqrt(4 / 3 * abs(g1 / g3))


def pin_dbm(gate_amplitude, coupling):
    """Power per tone at the 100 ohm differential termination for a gate amplitude on each side.

    Each gate sees half the differential pin voltage, times the coupling of its capacitor.
    """
    if not 0 < coupling <= 1:
        raise MgtrError(f"coupling {coupling:g} is not a fraction")
    differential = 2 * gate_amplitude / coupling
    return 10 * math.log10(differential**2 / (2 * TERMINATION) / 1e-3)


def iip3_dbm(g1, g3, coupling):
    return pin_dbm(intercept(g1, g3), coupling)


def aux_bias(curves, drain=theta.DRAIN, search=AUX_SEARCH):
    """M3's Vgs and density where its g3 a metre of width peaks, at the swept drain nearest to drain."""
    vgs = curves.vgs
    drain = min(theta.DRAINS, key=lambda value: abs(value - drain))
    stride = max(1, int(round(0.005 / (vgs[1] - vgs[0]))))
    inside = np.flatnonzero((vgs >= search[0]) & (vgs <= search[1]))[::stride]
    if len(inside) < 5:
        raise MgtrError("the sweep is too coarse to find M3's bias")
    g3 = [theta.derivatives(vgs, curves.at(drain), vgs[index])[3] for index in inside]
    best = int(np.argmax(g3))
    if best in (0, len(g3) - 1) or g3[best] <= 0:
        raise MgtrError(f"{curves.corner}: M3's g3 has no positive peak from {search[0]} to {search[1]} V")
    peak = float(vgs[inside[best]])
    return peak, float(np.interp(peak, vgs, curves.at(drain)))


def negative_margin(curves, ratios, density, corners=CI, drains=theta.DRAINS):
    """The largest g3 of M1 (A/V^3 a metre) over the corners and drain voltages, at a design density.

    A negative result means that g3 is negative everywhere. The density at a corner follows the
    reference: density times ratios[corner]. drains is one list for every corner, or a mapping
    from corner name to that corner's own drain voltages.
    """
    worst = -math.inf
    for name in corners:
        voltages = drains[name] if isinstance(drains, dict) else drains
        for drain in voltages:
            worst = max(worst, terms_at(curves[name], density * ratios[name], drain).g3)
    return worst


@dataclass(frozen=True)
class Sizing:
    density1: float
    width1: float
    density3: float
    width3: float
    vaux: float
    vgm: float


def size(curves, density1, width1, drain=theta.DRAIN, typical="tt"):
    """M3's width and VAUX that cancel the g3 of M1 at the typical corner."""
    main = terms_at(curves[typical], density1, drain)
    if main.g3 >= 0:
        raise MgtrError(f"M1's g3 is positive at {density1:g} A/m and {drain:.3f} V, which M3 cannot cancel")
    vaux, density3 = aux_bias(curves[typical], drain)
    aux = terms_at(curves[typical], density3, drain)
    width3 = -main.g3 * width1 / aux.g3
    return Sizing(density1, width1, density3, width3, vaux, main.vgs)


def twotone_deck(corner, vgs, amplitude, drain=theta.DRAIN):
    return "\n".join([
        f"sg13_lv_nmos two-tone at {corner.name}",
        corner.header().rstrip(),
        TONE_OPTIONS,
        f"VD d 0 {drain}",
        f"VT1 g t 0 SIN(0 {amplitude:g} {TONES[0]:g})",
        f"VT2 t 0 SIN({vgs:.6f} {amplitude:g} {TONES[1]:g})",
        f"XM d g 0 0 sg13_lv_nmos w={theta.WIDTH:g} l={theta.LENGTH:g} ng={theta.FINGERS}",
        f".tran {TONE_STEP:g} {WINDOW:g} 0 {TONE_STEP:g}",
        ".end",
    ]) + "\n"


def uniform(time, values, window=WINDOW, step=TONE_STEP):
    """Resamples a transient onto a uniform grid over the window by a cubic spline.

    ngspice's own time points start with short steps and are not aligned to the step; with 500
    samples a period the spline's error is far below the IM3 products.
    """
    from scipy.interpolate import CubicSpline

    if len(time) < 16 or np.any(np.diff(time) <= 0):
        raise MgtrError("the transient's time points do not rise")
    if time[0] > 0 or time[-1] < window * (1 - 1e-9):
        raise MgtrError(f"the transient does not cover 0 to {window:g} s")
    if np.max(np.diff(time)) > step * 1.001:
        raise MgtrError(f"the transient took a step longer than {step:g} s")
    grid = np.arange(int(round(window / step))) * step
    return grid, CubicSpline(time, values)(grid)


def tone(time, values, frequency, window=WINDOW):
    """Amplitude of one tone by a DFT over a whole window of uniform samples (grid from uniform)."""
    cycles = frequency * window
    if abs(cycles - round(cycles)) > 1e-6:
        raise MgtrError(f"{frequency:g} Hz does not fit a whole number of times in {window:g} s")
    return float(2 * abs(np.mean(values * np.exp(-2j * np.pi * frequency * time))))


def twotone(corner, vgs, amplitude, folder, drain=theta.DRAIN):
    """The gate amplitude at the third-order intercept from a transient two-tone run of one device."""
    plot = spice.run(twotone_deck(corner, vgs, amplitude, drain), Path(folder), "twotone")[0]
    time, current = uniform(np.real(plot["time"]), -np.real(plot["i(vd)"]))
    first, second = TONES
    fundamental = (tone(time, current, first) + tone(time, current, second)) / 2
    products = [tone(time, current, 2 * first - second), tone(time, current, 2 * second - first)]
    lowest = min(products)
    if lowest <= 0 or fundamental <= 0:
        raise MgtrError("a tone of the two-tone run is zero")
    return amplitude * math.sqrt(fundamental / max(products)), amplitude * math.sqrt(fundamental / lowest)


def coupling_deck(corner, devices, frequency):
    """Each gate network: a cap_cmim from the pin, an rhigh to its bias, and the device at 0.25 V drain.

    devices is a list of (name, width, fingers, vgs, cap_side, resistor_length).
    """
    lines = [f"gate coupling at {corner.name}", corner.header().rstrip(), "VIN in 0 DC 0 AC 1", "VD d 0 0.25"]
    for name, width, fingers, vgs, side, length in devices:
        lines += [
            f"XC{name} in g{name} cap_cmim w={side:g} l={side:g}",
            f"XR{name} g{name} b{name} 0 rhigh w=0.5u l={length:g}",
            f"VB{name} b{name} 0 {vgs:.6f}",
            f"XM{name} d g{name} 0 0 sg13_lv_nmos w={width:g} l={theta.LENGTH:g} ng={fingers}",
        ]
    lines += [f".ac lin 1 {frequency:g} {frequency:g}", ".end"]
    return "\n".join(lines) + "\n"


def coupling(corner, devices, folder, frequency=915e6):
    """|gate voltage over pin voltage| of each gate network at the RF, {name: value}."""
    plot = spice.run(coupling_deck(corner, devices, frequency), Path(folder), "coupling", [1])[0]
    result = {}
    for name, *_ in devices:
        key = f"v(g{name.lower()})"
        if key not in plot:
            raise MgtrError(f"the coupling run lacks {key}")
        value = float(abs(plot[key][0]))
        if not 0 < value <= 1.0001:
            raise MgtrError(f"gate {name} couples {value:g} of the pin voltage")
        result[name] = value
    return result


def terms_at_gate(curves, vgs, drain):
    """Terms at a gate voltage, linear in the drain voltage between the swept ones."""
    lower, upper, share = drain_bracket(curves, drain)
    first = theta.derivatives(curves.vgs, curves.at(lower), vgs)
    second = theta.derivatives(curves.vgs, curves.at(upper), vgs)
    return Terms(vgs, *((1 - share) * a + share * b for a, b in zip(first, second)))


# In place: the channel currents of M1 and M3 in the running mixer, from studies/mgtr_in_place

IN_PLACE_TONES = ("f1", "f2", "lower", "upper")


@dataclass(frozen=True)
class InPlace:
    """One run of the in-place sweep: M3's gate offset from the drawn VAUX, and each device's phasors."""

    corner: str
    offset: float
    vgm: float
    vaux: float
    pin_dbm: float
    current3: float
    width3: float
    main: dict
    aux: dict

    @property
    def gate3(self):
        return self.vaux + self.offset


def read_in_place(path):
    """The rows of the in-place table; a missing or garbled file, or a missing column, is refused."""
    import csv

    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise MgtrError(f"cannot read {path}: {error}") from error
    points = []
    for number, row in enumerate(csv.DictReader(lines), 2):
        try:
            main = {tone: complex(float(row[f"m1_{tone}_re"]), float(row[f"m1_{tone}_im"])) for tone in IN_PLACE_TONES}
            aux = {tone: complex(float(row[f"m3_{tone}_re"]), float(row[f"m3_{tone}_im"])) for tone in IN_PLACE_TONES}
            point = InPlace(row["corner"], float(row["offset_mv"]) * 1e-3, float(row["vgm_v"]), float(row["vaux_v"]),
                            float(row["pin_dbm"]), float(row["i_m3_ua"]) * 1e-6, float(row["m3_w_um"]) * 1e-6,
                            main, aux)
        except (KeyError, TypeError, ValueError) as error:
            raise MgtrError(f"{path} row {number}: cannot read {error}") from None
        values = [point.offset, point.vgm, point.vaux, point.pin_dbm, point.current3, point.width3]
        values += [abs(value) for value in (*main.values(), *aux.values())]
        if not all(math.isfinite(value) for value in values):
            raise MgtrError(f"{path} row {number}: a value is not finite")
        points.append(point)
    if not points:
        raise MgtrError(f"{path} holds no rows")
    return points


def phasor_iip3(pin_dbm, main, aux, scale):
    """The lower IIP3 of the two IM3 products of M1's current plus scale times M3's, in dBm at the pins."""
    total = {tone: main[tone] + scale * aux[tone] for tone in IN_PLACE_TONES}
    fundamental = math.sqrt(abs(total["f1"]) * abs(total["f2"]))
    products = [abs(total["lower"]), abs(total["upper"])]
    if fundamental <= 0 or min(products) <= 0:
        raise MgtrError("a tone of the in-place table is zero")
    return min(measure.intercept_dbm(pin_dbm, fundamental, product, 3) for product in products)


def in_place_at(points, corner, gate):
    """The corner's phasors, current and pin power at an M3 gate voltage, linear between the swept gates."""
    rows = sorted((point for point in points if point.corner == corner), key=lambda point: point.gate3)
    if len(rows) < 2:
        raise MgtrError(f"the in-place table has fewer than two rows at {corner}")
    if not rows[0].gate3 - 1e-9 <= gate <= rows[-1].gate3 + 1e-9:
        raise OutsideSweep(f"{corner}: M3's gate at {gate:.3f} V is outside the swept {rows[0].gate3:.3f} to"
                        f" {rows[-1].gate3:.3f} V")
    upper = min(max(int(np.searchsorted([row.gate3 for row in rows], gate)), 1), len(rows) - 1)
    low, high = rows[upper - 1], rows[upper]
    share = (gate - low.gate3) / (high.gate3 - low.gate3)
    mix = lambda a, b: {tone: (1 - share) * a[tone] + share * b[tone] for tone in IN_PLACE_TONES}
    current = math.exp((1 - share) * math.log(low.current3) + share * math.log(high.current3))
    return (1 - share) * low.pin_dbm + share * high.pin_dbm, mix(low.main, high.main), mix(low.aux, high.aux), current


@dataclass(frozen=True)
class Law:
    """M3's width and VAUX as a fraction of VGM, with the in-place IIP3, gate and M3 current at each corner."""

    width3: float
    ratio: float
    iip3: dict
    gate: dict
    current3: dict

    @property
    def least(self):
        return min(self.iip3.values())


def law(points, width3, ratio, corners=CI):
    """The in-place figures of M3 at width3 with its gate at ratio times each corner's VGM.

    The table's M3 current is scaled by width3 over the width that it was taken at, which holds while
    M3 is small beside M1, so that the drain moves with M1 alone.
    """
    iip3, gate, current = {}, {}, {}
    for corner in corners:
        drawn = [point for point in points if point.corner == corner and point.offset == 0]
        if len(drawn) != 1:
            raise MgtrError(f"the in-place table has {len(drawn)} rows at {corner} without an offset, not one")
        reference = drawn[0]
        gate[corner] = ratio * reference.vgm
        pin, main, aux, current3 = in_place_at(points, corner, gate[corner])
        scale = width3 / reference.width3
        iip3[corner] = phasor_iip3(pin, main, aux, scale)
        current[corner] = current3 * scale
    return Law(width3, ratio, iip3, gate, current)


def pick_law(points, widths, ratios, corners=CI):
    """The width and ratio whose least in-place IIP3 over the corners is highest; the narrower one on a tie."""
    best = None
    for width3 in sorted(widths):
        for ratio in ratios:
            try:
                candidate = law(points, width3, ratio, corners)
            except OutsideSweep:
                continue
            if best is None or candidate.least > best.least + 1e-9:
                best = candidate
    if best is None:
        raise MgtrError("no width and ratio keep M3's gate within the in-place table at every corner")
    return best

