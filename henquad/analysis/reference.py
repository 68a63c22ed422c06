"""The constant-gm reference at each corner, solved on simulated sg13_lv_nmos diodes.

The reference is a beta multiplier: a diode-connected device at M1's length and current density
(width W), a second one of RATIO times the width with an rppd resistor Rs in its source, and a
mirror that forces equal currents. The loop settles where Vgs_a = Vgs_b + I Rs. Both devices
are simulated as diodes, the second with its source raised above the bulk, so the solve keeps
the body effect. The mirrors are taken as ideal, as the cascoded mirrors of the bias block are
meant to be.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from henquad.analysis import spice
from henquad.analysis.theta import FINGERS, LENGTH, OPTIONS, WIDTH

RATIO = 4
SOURCE_TOP = 0.4
GATE_TOP = 1.3


class ReferenceError(Exception):
    pass


def deck(corner, gate_step, source_step, length=LENGTH):
    return "\n".join([
        f"sg13_lv_nmos diode with its source raised, at {corner.name}",
        corner.header().rstrip(),
        OPTIONS,
        "VG g 0 0.6",
        "VS s 0 0",
        "VDIODE g d 0",
        f"XM d g s 0 sg13_lv_nmos w={WIDTH:g} l={length:g} ng={FINGERS}",
        f".dc VG 0 {GATE_TOP} {gate_step:g} VS 0 {SOURCE_TOP} {source_step:g}",
        ".end",
    ]) + "\n"


def counts(gate_step, source_step):
    return int(round(GATE_TOP / gate_step)) + 1, int(round(SOURCE_TOP / source_step)) + 1


@dataclass
class Diodes:
    """Density a metre of width of a diode with gate voltage vg (to bulk) and source voltage vs."""

    corner: str
    vg: np.ndarray
    vs: np.ndarray
    density: np.ndarray

    def gate(self, density, source):
        """The gate voltage (to VSS) at which the diode carries a density with its source at a voltage."""
        if not self.vs[0] <= source <= self.vs[-1]:
            raise ReferenceError(f"{self.corner}: source {source:.3f} V is outside the sweep")
        index = min(int(np.searchsorted(self.vs, source, side="right")) - 1, len(self.vs) - 2)
        weight = (source - self.vs[index]) / (self.vs[index + 1] - self.vs[index])
        columns = (index,) if weight == 0 else (index, index + 1)
        gates = []
        for column in columns:
            current = self.density[:, column]
            on = current > 1e-6
            if not current[on][0] < density < current[on][-1]:
                raise ReferenceError(f"{self.corner}: {density:g} A/m is outside the sweep")
            gates.append(np.interp(np.log(density), np.log(current[on]), self.vg[on]))
        if len(gates) == 1:
            return float(gates[0])
        return float((1 - weight) * gates[0] + weight * gates[1])


def diodes_from(plot, corner_name, gate_step, source_step):
    gate_count, source_count = counts(gate_step, source_step)
    try:
        vg = np.real(plot["v(g)"])
        vs = np.real(plot["v(s)"])
        current = np.real(plot["i(vdiode)"])
    except KeyError as error:
        raise ReferenceError(f"{corner_name}: the diode sweep lacks {error}") from error
    if len(vg) != gate_count * source_count:
        raise ReferenceError(f"{corner_name}: the diode sweep has {len(vg)} points, not {gate_count * source_count}")
    vg = vg.reshape(source_count, gate_count)[0]
    vs = vs.reshape(source_count, gate_count)[:, 0]
    density = (current / WIDTH).reshape(source_count, gate_count).T
    return Diodes(corner_name, vg, vs, density)


def sweep(corners, folder, gate_step=2e-3, source_step=0.01):
    folder = Path(folder)
    total = int(np.prod(counts(gate_step, source_step)))
    tasks = [(deck(corner, gate_step, source_step), folder / f"diode_{corner.name}", "diode", [total]) for corner in corners]
    plots = spice.run_all(tasks)
    return {corner.name: diodes_from(result[0], corner.name, gate_step, source_step) for corner, result in zip(corners, plots)}


def loop_error(diodes, density, source_product):
    """Vgs_a - Vgs_b - I Rs at a density of the small device; source_product is Rs times its width."""
    drop = source_product * density
    return diodes.gate(density, 0.0) - diodes.gate(density / RATIO, drop)


def source_product(diodes, density):
    """Rs times the small device's width (ohm metre) that sets the loop at a density."""
    try:
        return brentq(lambda product: loop_error(diodes, density, product), 1e-9, SOURCE_TOP / density, xtol=1e-12)
    except ValueError as error:
        raise ReferenceError(f"{diodes.corner}: no source resistor sets {density:g} A/m") from error


def density(diodes, product, low=1.0, high=400.0):
    """The density at which the loop settles with a given Rs times width."""
    high = min(high, SOURCE_TOP / product * 0.999)
    try:
        return brentq(lambda value: loop_error(diodes, value, product), low, high, xtol=1e-9)
    except ValueError as error:
        raise ReferenceError(f"{diodes.corner}: the loop has no operating point from {low:g} to {high:g} A/m") from error


def ratios(diodes, design_density, resistance, typical="tt"):
    """Current of the reference at each corner over its current at the typical corner.

    resistance maps corner names to the rppd value of one and the same resistor, so that Rs at a
    corner is Rs at tt times resistance[corner] / resistance[tt].
    """
    if typical not in diodes:
        raise ReferenceError(f"no {typical} corner among the diode sweeps")
    product = source_product(diodes[typical], design_density)
    return {name: density(item, product * resistance[name] / resistance[typical]) / design_density for name, item in diodes.items()}
