"""Tables of doc/crossings.rst from the values.csv that a signoff spec run leaves.

python studies/crossings/table.py VALUES.csv [LIMITS.toml ...] prints, for every row of the limits
files that the run judged at the corners, its figure at each corner, its limit, and its least margin
with the corner where it falls; and, for the rows judged on mismatch samples, the least margin over
the samples with the sample where it falls. The margin is the figure less a minimum, or a maximum
less the figure, the smaller of the two where a row has both; a negative margin is a miss.
"""
import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from henquad.analysis import corners as corner_list
from henquad.analysis.report import table

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ("signoff/qmix.limits.toml", "signoff/qmix_rows.toml")


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    low: float | None
    high: float | None
    unit: str

    def margin(self, value):
        margins = [value - self.low] if self.low is not None else []
        margins += [self.high - value] if self.high is not None else []
        return min(margins)

    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g} {self.unit}".strip()
        return f"at least {self.low:g} {self.unit}".strip() if self.high is None else f"at most {self.high:g} {self.unit}".strip()


def rows(paths):
    found = {}
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"cannot read {path}: {error}") from error
        for entry in data.get("spec", []):
            if "min" not in entry and "max" not in entry:
                raise TableError(f"row {entry.get('name')} of {path} has no limit")
            found[entry["name"]] = Row(entry.get("min"), entry.get("max"), entry.get("unit", ""))
    return found


def values(path):
    """(row, where, value) of each line, in file order."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    if not lines:
        raise TableError(f"{path} holds no values")
    read = []
    for number, line in enumerate(lines, start=2):
        try:
            value = float(line["value"])
            row, where = line["row"], line["where"]
        except (KeyError, TypeError, ValueError) as error:
            raise TableError(f"{path}, line {number}: cannot read {line}") from error
        if not (row and where and math.isfinite(value)):
            raise TableError(f"{path}, line {number}: cannot read {line}")
        read.append((row, where, value))
    return read


def least(items):
    """The (margin, where) of least margin, the first where two are equal."""
    return min(items, key=lambda item: item[0])


def tables(read, limits, names):
    """The corner table's lines and the sample table's lines, as lists of cells."""
    at_corners, at_samples = {}, {}
    for row, where, value in read:
        if row not in limits:
            raise TableError(f"values.csv holds row {row}, which no limits file names")
        if where in names:
            at_corners.setdefault(row, {})
            if where in at_corners[row]:
                raise TableError(f"row {row} has two values at {where}")
            at_corners[row][where] = value
        else:
            at_samples.setdefault(row, []).append((where, value))
    corner_lines = []
    for row, figures in at_corners.items():
        margin, where = least([(limits[row].margin(value), corner) for corner, value in figures.items()])
        corner_lines.append([row, *(f"{figures[name]:.4g}" if name in figures else "" for name in names),
                             limits[row].limit(), f"{margin:+.3g}", where])
    sample_lines = []
    for row, samples in at_samples.items():
        margin, where = least([(limits[row].margin(value), place) for place, value in samples])
        sample_lines.append([row, str(len(samples)), limits[row].limit(), f"{margin:+.3g}", where])
    return corner_lines, sample_lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values")
    parser.add_argument("limits", nargs="*", default=[str(ROOT / path) for path in LIMITS])
    arguments = parser.parse_args(argv)
    try:
        names = [corner.name for corner in corner_list.load()]
        corner_lines, sample_lines = tables(values(arguments.values), rows(arguments.limits), names)
    except (TableError, corner_list.CornerError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    header = ["row", *names, "limit", "least margin", "at"]
    print(table(header, corner_lines, [""] * len(header)), end="")
    if sample_lines:
        print()
        header = ["row", "values", "limit", "least margin", "at"]
        print(table(header, sample_lines, [""] * len(header)), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
