"""Sweeps VAUX about the drawn bias at the CI corners and tabulates the channel-current phasors of M1 and M3.

python studies/mgtr_in_place/run.py [--runs FOLDER] [--jobs N] [--table-only]

signoff writes the gm_iip3 deck of each corner; each copy here puts a DC offset between VAUX and
the gate resistors of M3 on both sides, so only the core's M3 moves while the replica and the rest
of the bias stay where they are. The table goes to in_place.csv beside this script.
"""

import argparse
import concurrent.futures
import csv
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import gm_iip3  # noqa: E402
from henquad import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
OFFSETS_MV = (-150, -100, -70, -40, -20, 0, 20, 40, 70, 100, 150)
TONES = {"f1": gm_iip3.RF_FREQUENCIES[0], "f2": gm_iip3.RF_FREQUENCIES[1], **gm_iip3.PRODUCTS}
WINDOW = gm_iip3.WINDOWS["judged"]
TABLE = HERE / "in_place.csv"


def offset_cells(text, millivolts):
    """The corner's cells with a source of millivolts between VAUX and M3's gate resistors."""
    lines = []
    for line in text.splitlines():
        if line.startswith(("XR3P VAUX ", "XR3N VAUX ")):
            line = line.replace(" VAUX ", " VAUXO ", 1)
        if line.startswith("XM3P "):
            lines.append(f"VOFS VAUXO VAUX {millivolts}m")
        lines.append(line)
    if sum("VAUXO" in line for line in lines) != 3:
        raise SystemExit("the core's M3 gate resistors were not found in cells.spice")
    return "\n".join(lines) + "\n"


def probe_deck(text):
    """The deck with VGM and VAUX and M1's own channel current written beside the bench's columns."""
    marker = "wrdata gm_iip3.txt ids_p ids_n"
    saved = "save v(rfp) v(rfn)"
    if marker not in text or saved not in text:
        raise SystemExit("the gm_iip3 deck has no save and wrdata lines to extend")
    extra = ("let ids_m1p = @n.xdut.xcore.xm1p.nsg13_lv_nmos[ids]\n"
             "let ids_m1n = @n.xdut.xcore.xm1n.nsg13_lv_nmos[ids]\n")
    text = text.replace(saved, saved + " v(xdut.vgm) v(xdut.vaux)", 1)
    return text.replace(marker, extra + marker + " ids_m1p ids_m1n v(xdut.vgm) v(xdut.vaux)", 1)


def run(folder):
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              timeout=3600)
    if done.returncode != 0 or not (folder / "gm_iip3.txt").exists():
        raise SystemExit(f"{folder}: ngspice failed, see run.log")
    return folder


def phasors(folder):
    waves = measure.read(folder / "gm_iip3.txt")
    time = waves.time
    main = waves["ids_m1p"] - waves["ids_m1n"]
    aux = waves["ids_p"] - waves["ids_n"] - main
    pins = {TONES[name]: abs(measure.hann_tone(time, waves["v(rfp)"] - waves["v(rfn)"], TONES[name], *WINDOW))
            for name in ("f1", "f2")}
    row = {"pin_dbm": measure.two_tone_dbm(pins, 1e-3, 0.5),
           "vgm_v": measure.mean(time, waves["v(xdut.vgm)"], *WINDOW),
           "vaux_v": measure.mean(time, waves["v(xdut.vaux)"], *WINDOW),
           "i_m3_ua": 1e6 * measure.mean(time, waves["ids_p"] - waves["ids_m1p"], *WINDOW)}
    for device, current in (("m1", main), ("m3", aux)):
        for name, frequency in TONES.items():
            value = measure.hann_tone(time, current, frequency, *WINDOW)
            row[f"{device}_{name}_re"] = value.real
            row[f"{device}_{name}_im"] = value.imag
    return row


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=Path("/tmp/mgtr_in_place"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--table-only", action="store_true", help="read the runs already in --runs")
    args = parser.parse_args()

    folders = {(corner, millivolts): args.runs / f"{corner}_{millivolts:+d}"
               for corner in CORNERS for millivolts in OFFSETS_MV}
    if not args.table_only:
        # the corner decks, from signoff, unless a run folder already holds them
        decks = args.runs / "decks"
        if not (decks / "spec" / "gm_iip3").is_dir():
            subprocess.run(["signoff", "sim", "signoff/qmix.toml", "gm_iip3", "--schematic", "--out", str(decks)],
                           cwd=ROOT, check=True)
        for (corner, millivolts), folder in folders.items():
            source = decks / "spec" / "gm_iip3" / corner
            shutil.rmtree(folder, ignore_errors=True)
            folder.mkdir(parents=True)
            shutil.copy(decks / "spice" / ".spiceinit", folder)
            (folder / "cells.spice").write_text(offset_cells((source / "cells.spice").read_text(), millivolts))
            (folder / "run.sp").write_text(probe_deck((source / "run.sp").read_text()))
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            list(pool.map(run, folders.values()))

    width = m3_width(next(iter(folders.values())) / "cells.spice")
    rows = [{"corner": corner, "offset_mv": millivolts, "m3_w_um": width * 1e6, **phasors(folder)}
            for (corner, millivolts), folder in folders.items()]
    with open(TABLE, "w", newline="") as handle:
        handle.write("# written by studies/mgtr_in_place/run.py\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{value:.8g}" if isinstance(value, float) else value for name, value in row.items()})
    print(f"wrote {TABLE.relative_to(ROOT)}")


def m3_width(cells):
    """M3's width in the deck's own sizes, which the runs were made with."""
    for line in Path(cells).read_text().splitlines():
        if line.startswith(".param m3_w="):
            return float(line.split("=", 1)[1].rstrip("u")) * 1e-6
    raise SystemExit(f"{cells} has no .param m3_w")


if __name__ == "__main__":
    main()
