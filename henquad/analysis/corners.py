"""The specification's corners, read from the locked limits files."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ("signoff/qmix.limits.toml", "signoff/qmix_crossings.limits.toml")
CI = ("tt", "ss_cold", "ff_hot")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "wcs", "bcs")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    cap: str
    hbt: str
    vdd: float
    temp: float

    @property
    def ci(self):
        return self.name in CI

    def libraries(self, mismatch=False):
        """The kit's .lib lines for this corner."""
        tail = "_mismatch" if mismatch else ""
        return [
            f".lib cornerMOSlv.lib mos_{self.process}{tail}",
            f".lib cornerRES.lib res_{self.res}{tail}",
            f".lib cornerCAP.lib cap_{self.cap}{tail}",
            f".lib cornerHBT.lib hbt_{self.hbt}{tail}",
        ]

    def header(self, mismatch=False):
        return "\n".join(self.libraries(mismatch) + [f".temp {self.temp:g}"]) + "\n"


def _corner(entry, source):
    try:
        corner = Corner(
            name=entry["name"],
            process=entry["process"],
            res=entry.get("res", "typ"),
            cap=entry.get("cap", "typ"),
            hbt=entry.get("hbt", "typ"),
            vdd=float(entry["vdd"]),
            temp=float(entry["temp"]),
        )
    except (KeyError, TypeError, ValueError) as error:
        raise CornerError(f"{source}: a corner lacks {error}") from error
    if corner.process not in PROCESSES:
        raise CornerError(f"{source}: corner {corner.name} has process {corner.process!r}")
    for kind in ("res", "cap", "hbt"):
        if getattr(corner, kind) not in PASSIVES:
            raise CornerError(f"{source}: corner {corner.name} has {kind} {getattr(corner, kind)!r}")
    return corner


def load(root=ROOT, files=LIMITS):
    """Every corner of the limits files, the CI corners first, in file order."""
    corners = []
    for name in files:
        path = Path(root) / name
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CornerError(f"cannot read {path}: {error}") from error
        corners += [_corner(entry, path) for entry in data.get("corner", [])]
    names = [corner.name for corner in corners]
    missing = [name for name in CI if name not in names]
    if missing:
        raise CornerError(f"the limits files have no corner {', '.join(missing)}")
    if len(set(names)) != len(names):
        raise CornerError("a corner name appears twice in the limits files")
    return sorted(corners, key=lambda corner: (not corner.ci, names.index(corner.name)))


def by_name(corners):
    return {corner.name: corner for corner in corners}
