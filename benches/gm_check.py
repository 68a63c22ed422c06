"""Fails when the transconductor's in-place IIP3 is under its limit at any CI corner.

Reads the run folders that 'signoff sim signoff/qmix.toml gm_iip3 --schematic --out OUT' leaves in
OUT/spec/gm_iip3/CORNER and takes each corner's figure with the bench's own post script.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import gm_iip3  # noqa: E402

from henquad import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
LIMIT_DBM = 20.0


def judge(figures, limit=LIMIT_DBM):
    """The corner with the lowest figure, that figure, and whether every corner meets the limit."""
    corner, lowest = measure.lowest(figures)
    return corner, lowest, lowest >= limit


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", type=Path, help="the sim's output folder (its --out)")
    options = parser.parse_args(arguments)

    figures = {}
    try:
        for corner in CORNERS:
            folder = options.runs / "spec" / "gm_iip3" / corner
            if not folder.is_dir():
                raise measure.MeasureError(f"{folder}: no run folder for corner {corner}")
            figures[corner] = gm_iip3.main(folder)["gm_iip3_dbm"]
        corner, lowest, met = judge(figures)
    except measure.MeasureError as error:
        print(f"gm_check: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"gm_iip3_dbm {name:8s} {value:7.2f}")
    if not met:
        print(f"gm_check: gm_iip3_dbm is {lowest:.2f} dBm at {corner}, under +{LIMIT_DBM:g} dBm")
        return 1
    print(f"gm_check: every CI corner at +{LIMIT_DBM:g} dBm or more, the least {lowest:.2f} dBm at {corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
