"""I/Q amplitude and phase imbalance of qmix from the kit's npn13G2 and rppd mismatch."""

import os
import re
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

from henquad.analysis import spice, switching

KIT = "ihp-sg13g2"
HBT_MISMATCH = "sg13g2_hbt_mod_mismatch.lib"

INSTANCES = (1, 2, 4, 8)
COUNT = 20000
SEED = 4242
SPICE_SEED = 17
RESISTORS = 200
TRANSISTORS = 400

RATIO = 0.19 / 25.85e-3
LOAD = 700.0
LOAD_WIDTH = 2e-6
LOAD_LENGTH = 5.4e-6
IF_LOAD = 10e3
SWITCH = "npn13G2 Nx=2 le=0.9u we=0.07u"
VBE = 0.7


class Sample(NamedTuple):
    mean: float
    sigma: float
    count: int


@dataclass(frozen=True)
class Spread:
    mean: float
    sigma: float

    @property
    def worst(self):
        """The larger of |mean + 3 sigma| and |mean - 3 sigma|."""
        return worst(self.mean, self.sigma)


@dataclass(frozen=True)
class Imbalance:
    amplitude_db: Spread
    phase_error_deg: Spread


def worst(mean, sigma):
    """The larger of |mean + 3 sigma| and |mean - 3 sigma|."""
    return max(abs(mean + 3 * sigma), abs(mean - 3 * sigma))


def _models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set")
    return Path(root) / KIT / "libs.tech" / "ngspice" / "models"


def _number(text, path):
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"{path}: cannot read {text!r} in the qarea line as a number") from None


def area_sigma(path=None):
    """Relative area sigma of one npn13G2 instance, from agauss() of qarea in the kit's HBT mismatch file."""
    path = Path(path) if path else _models() / HBT_MISMATCH
    if not path.is_file():
        raise ValueError(f"the HBT mismatch file {path} is missing")
    text = path.read_text(errors="replace")
    block = re.search(r"^\.subckt\s+npn13G2\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not block:
        raise ValueError(f"{path} has no npn13G2 subcircuit")
    line = re.search(r"^\.param\s+qarea\s*=\s*'\s*agauss\s*\((.*)\)\s*'\s*$", block.group(0),
                     re.MULTILINE | re.IGNORECASE)
    if not line:
        raise ValueError(f"{path}: no agauss() qarea line in npn13G2")
    arguments = [part.strip() for part in re.split(r",(?![^()]*\))", line.group(1))]
    if len(arguments) != 3:
        raise ValueError(f"{path}: agauss() of qarea takes {len(arguments)} arguments, not 3")
    nominal = _number(arguments[0], path)
    variation = _number(arguments[1], path)

    # the kit writes the sigma count as (mm_ok != 1 ? 0 : 1), where mm_ok defaults to 1
    switched = re.fullmatch(r"\(\s*mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*(\S+?)\s*\)", arguments[2])
    if switched:
        enabled = re.search(r"\bmm_ok\s*=\s*(\S+)", block.group(0))
        if not enabled or _number(enabled.group(1), path) != 1:
            raise ValueError(f"{path}: mismatch is not enabled by default in npn13G2 (mm_ok)")
        count = _number(switched.group(1), path)
    else:
        count = _number(arguments[2], path)
    if nominal <= 0 or variation < 0 or count <= 0:
        raise ValueError(f"{path}: agauss({', '.join(arguments)}) is not a usable area spread")
    return variation / count / nominal


def _currents(plots, source, count):
    plot = plots[0]
    try:
        values = np.array([-plot[f"i({source}{index})"][0] for index in range(count)])
    except KeyError as error:
        raise ValueError(f"the run holds no current {error}") from error
    if np.any(values <= 0):
        raise ValueError(f"a current through {source} is not positive")
    return values


def _sample(values, what):
    sigma = np.std(values, ddof=1) / np.mean(values)
    if not sigma > 0:
        raise ValueError(f"every {what} instance came out equal, so the kit's mismatch did not act")
    return Sample(float(np.mean(values)), float(sigma), len(values))


def _saves(source, count):
    return [".save " + " ".join(f"i({source}{index})" for index in range(start, min(start + 10, count)))
            for start in range(0, count, 10)]


def measure_load(folder, length=LOAD_LENGTH, width=LOAD_WIDTH, count=RESISTORS, seed=SPICE_SEED):
    """Mean resistance (ohm) and relative sigma of an rppd load from one mismatch run of count instances at tt, 27 C."""
    lines = [
        "rppd load mismatch",
        ".lib cornerRES.lib res_typ_mismatch",
        ".temp 27",
        f".options seed={int(seed)}",
    ]
    for index in range(count):
        lines += [f"v{index} n{index} 0 1", f"x{index} n{index} 0 0 rppd w={width:g} l={length:g}"]
    lines += _saves("v", count) + [".op", ".end", ""]
    plots = spice.run("\n".join(lines), Path(folder) / "rppd_mismatch", "rppd", points=[1])
    return _sample(1 / _currents(plots, "v", count), "rppd")


def measure_area(folder, count=TRANSISTORS, seed=SPICE_SEED, vbe=VBE):
    """Mean collector current (A) and its relative sigma at a fixed Vbe over count npn13G2 from one mismatch run at tt, 27 C.

    At a low Vbe the collector current is proportional to the instance's area factor, so the
    relative sigma is that of the area.
    """
    lines = [
        "npn13G2 area mismatch",
        ".lib cornerHBT.lib hbt_typ_mismatch",
        ".temp 27",
        f".options seed={int(seed)}",
        f"vb b 0 {vbe:g}",
    ]
    for index in range(count):
        lines += [f"vc{index} c{index} 0 1", f"x{index} c{index} b 0 0 {SWITCH}"]
    lines += _saves("vc", count) + [".op", ".end", ""]
    plots = spice.run("\n".join(lines), Path(folder) / "npn_mismatch", "npn", points=[1])
    return _sample(_currents(plots, "vc", count), "npn13G2")


def _differential(plus, minus, load_plus, load_minus):
    # two loads to AC ground bridged by the IF load, with the collector currents drawn out of the nodes
    g_plus, g_minus, g_bridge = 1 / load_plus, 1 / load_minus, 1 / IF_LOAD
    return (g_plus * minus - g_minus * plus) / (g_plus * g_minus + g_bridge * (g_plus + g_minus))


def outputs(areas, loads, ratio=RATIO):
    """Complex I and Q output voltages per unit RF drain current.

    areas holds the relative area of each switch, last axis QP1..QP4 then QN1..QN4; loads holds
    the load resistances (ohm), last axis IFIP, IFIN, IFQP, IFQN.
    """
    areas = np.asarray(areas, dtype=float)
    loads = np.asarray(loads, dtype=float)
    if areas.shape[-1:] != (8,) or loads.shape[-1:] != (4,):
        raise ValueError(f"need 8 switch areas and 4 loads, not shapes {areas.shape} and {loads.shape}")
    if not np.all(np.isfinite(loads)) or np.any(loads <= 0):
        raise ValueError("every load must be finite and positive")
    coefficient = switching.switch_coefficients(ratio, areas.reshape(areas.shape[:-1] + (2, 4)))
    p, n = coefficient[..., 0, :], coefficient[..., 1, :]

    # the N drain carries the opposite RF current, and its collectors are crossed (QN3 to IFIP)
    ifip = p[..., 0] - n[..., 2]
    ifin = p[..., 2] - n[..., 0]
    ifqp = p[..., 1] - n[..., 3]
    ifqn = p[..., 3] - n[..., 1]
    return (_differential(ifip, ifin, loads[..., 0], loads[..., 1]),
            _differential(ifqp, ifqn, loads[..., 2], loads[..., 3]))


def amplitude_db(i, q):
    """20 log10(|I| / |Q|)."""
    return 20 * np.log10(np.abs(i) / np.abs(q))


def phase_error_deg(i, q):
    """Phase of I relative to Q less 90 degrees, wrapped to [-180, 180)."""
    return (np.angle(i / q, deg=True) - 90 + 180) % 360 - 180


def _check(instances, area_sigma, load_sigma, load):
    if int(instances) != instances or instances < 1:
        raise ValueError(f"{instances} instances a switch is not a positive whole number")
    for name, value in (("area sigma", area_sigma), ("load sigma", load_sigma)):
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"{name} {value} is not finite and non-negative")
    if not np.isfinite(load) or load <= 0:
        raise ValueError(f"load {load} ohm is not finite and positive")


def monte_carlo(instances, area_sigma, load_sigma, ratio=RATIO, load=LOAD, count=COUNT, seed=SEED):
    """Imbalance over count samples, with instances npn13G2 a switch and relative sigmas of instance area and load."""
    _check(instances, area_sigma, load_sigma, load)
    if count < 2:
        raise ValueError(f"{count} samples give no sigma")
    random = np.random.default_rng(seed)
    instance = 1 + area_sigma * random.standard_normal((count, 8, int(instances)))
    loads = load * (1 + load_sigma * random.standard_normal((count, 4)))
    i, q = outputs(instance.mean(axis=-1), loads, ratio)
    spreads = [Spread(float(np.mean(values)), float(np.std(values, ddof=1)))
               for values in (amplitude_db(i, q), phase_error_deg(i, q))]
    return Imbalance(*spreads)


def propagate(instances, area_sigma, load_sigma, ratio=RATIO, load=LOAD, step=1e-4):
    """First-order sigmas (amplitude_db, phase_error_deg) from central differences against every instance area and load."""
    _check(instances, area_sigma, load_sigma, load)
    switches = 8 * int(instances)
    nominal = np.concatenate([np.ones(switches), np.full(4, load)])
    steps = np.concatenate([np.full(switches, step), np.full(4, step * load)])
    sigmas = np.concatenate([np.full(switches, area_sigma), np.full(4, load_sigma * load)])

    index = np.arange(len(nominal))
    points = np.repeat(nominal[None, :], 2 * len(nominal), axis=0)
    points[2 * index, index] += steps
    points[2 * index + 1, index] -= steps
    areas = points[:, :switches].reshape(-1, 8, int(instances)).mean(axis=-1)
    i, q = outputs(areas, points[:, switches:], ratio)

    result = []
    for values in (amplitude_db(i, q), phase_error_deg(i, q)):
        slope = (values[0::2] - values[1::2]) / (2 * steps)
        result.append(float(np.sqrt(np.sum((slope * sigmas) ** 2))))
    return tuple(result)


def table(area_sigma, load_sigma, load=LOAD, instances=INSTANCES, ratio=RATIO, count=COUNT, seed=SEED):
    """Imbalance keyed by (source, instances a switch), source one of switches, loads and both."""
    sources = {"switches": (area_sigma, 0.0), "loads": (0.0, load_sigma), "both": (area_sigma, load_sigma)}
    return {(source, n): monte_carlo(n, area, resistor, ratio, load, count, seed)
            for n in instances for source, (area, resistor) in sources.items()}
