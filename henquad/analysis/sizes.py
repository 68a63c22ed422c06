"""The sizes file: the picks of the analysis as SPICE parameters, read by the netlists and the analysis."""

import re
from pathlib import Path

NAME = "cells/qmix_sizes.spice"
TITLE = "* qmix sizes, written by make analysis (python -m henquad.analysis.report); change the analysis, not this file"

# name, unit suffix in the file, scale from SI, meaning
FIELDS = (
    ("m_l", "u", 1e6, "length of M1 and M3"),
    ("m1_w", "u", 1e6, "M1 width, each side"),
    ("m1_ng", "", 1, "M1 fingers"),
    ("m3_w", "u", 1e6, "M3 width, each side"),
    ("m3_ng", "", 1, "M3 fingers"),
    ("i_m1", "u", 1e6, "M1 current at tt, A"),
    ("i_m3", "u", 1e6, "M3 current at tt, A"),
    ("vgm_tt", "", 1, "VGM at tt, V"),
    ("vaux_tt", "", 1, "VAUX at tt, V"),
    ("rl_w", "u", 1e6, "rppd load width"),
    ("rl_l", "u", 1e6, "rppd load length"),
    ("sw_instances", "", 1, "npn13G2 instances of Nx = 2 in each switch"),
    ("vlocm_drop", "", 1, "rppd drop above Vbe for VLOCM at tt, V"),
    ("rbase_l", "u", 1e6, "rhigh length of the 20 kohm LO and gate bias resistors, w 0.5 um"),
    ("rwake_l", "u", 1e6, "rhigh length of the VGM filter resistor, w 0.5 um"),
    ("cwake_side", "u", 1e6, "C_WAKE cap_cmim side"),
    ("crf1_side", "u", 1e6, "cap_cmim side from RFP or RFN to the M1 gate, 1 pF"),
    ("crf3_side", "u", 1e6, "cap_cmim side from RFP or RFN to the M3 gate, 0.5 pF"),
    ("ref_ratio", "", 1, "width ratio of the reference's two nmos"),
    ("ref_w", "u", 1e6, "reference nmos width, the smaller one"),
    ("ref_rs_l", "u", 1e6, "reference rppd source resistor length, w 2 um"),
    ("vdiv_top_l", "u", 1e6, "rhigh length from RC to VAUX, w 0.5 um"),
    ("vdiv_bottom_l", "u", 1e6, "rhigh length from VAUX to VSS, w 0.5 um"),
)


class SizesError(Exception):
    pass


def write(values, path):
    missing = [name for name, *_ in FIELDS if name not in values]
    if missing:
        raise SizesError(f"no value for {', '.join(missing)}")
    lines = [TITLE]
    for name, suffix, scale, meaning in FIELDS:
        value = values[name] * scale
        text = f"{int(round(value))}" if suffix == "" and name.endswith(("_ng", "instances", "ratio")) else f"{value:.6g}{suffix}"
        lines.append(f".param {name}={text}")
        lines.append(f"* {meaning}")
    Path(path).write_text("\n".join(lines) + "\n")


PARAM = re.compile(r"^\.param\s+(\w+)=([-+0-9.eE]+)(u?)\s*$")


def read(path):
    """The values of a sizes file, in SI units; an unknown, missing or unparsed line is refused."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizesError(f"cannot read {path}: {error}") from error
    known = {name: (suffix, scale) for name, suffix, scale, _ in FIELDS}
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        match = PARAM.match(line)
        if not match:
            raise SizesError(f"{path}:{number}: cannot read {line!r}")
        name, number_text, suffix = match.groups()
        if name not in known:
            raise SizesError(f"{path}:{number}: unknown size {name}")
        if suffix != known[name][0]:
            raise SizesError(f"{path}:{number}: {name} should end in {known[name][0]!r}")
        values[name] = float(number_text) / known[name][1]
    missing = [name for name in known if name not in values]
    if missing:
        raise SizesError(f"{path} lacks {', '.join(missing)}")
    return values
