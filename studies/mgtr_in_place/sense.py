"""Second method for the gm_iip3 bench: the transconductor's current through 0 V sources.

python studies/mgtr_in_place/sense.py RUN_FOLDER [--out FOLDER]

RUN_FOLDER is a gm_iip3 run of signoff sim (its cells.spice and run.sp). The copy puts a 0 V source
between each quad's common emitter and its transconductor drain and hands the source currents to
the bench's post script under the columns it reads. The source current also carries the drains'
capacitive current, which the channel current leaves out.
"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def sensed_cells(text):
    replaced = {"XQP DP ": "XQP DPS ", "XQN DN ": "XQN DNS "}
    lines = []
    for line in text.splitlines():
        for old, new in replaced.items():
            if line.startswith(old):
                line = line.replace(old, new, 1)
                lines.append(f"VSEN{old[2]} {new.split()[1]} {old.split()[1]} 0")
        lines.append(line)
    if sum(line.startswith("VSEN") for line in lines) != 2:
        raise SystemExit("the two quads of qmix_core were not found in cells.spice")
    return "\n".join(lines) + "\n"


def sensed_deck(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("let ids_p ="):
            line = "let ids_p = i(v.xdut.xcore.vsenp)"
        elif line.startswith("let ids_n ="):
            line = "let ids_n = i(v.xdut.xcore.vsenn)"
        elif line.startswith("save v(rfp) v(rfn)"):
            line += " v.xdut.xcore.vsenp#branch v.xdut.xcore.vsenn#branch"
        lines.append(line)
    if sum(line.startswith("let ids_") for line in lines) != 2:
        raise SystemExit("the deck has no ids_p and ids_n lines to replace")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path)
    parser.add_argument("--out", type=Path, default=Path("/tmp/mgtr_sense"))
    args = parser.parse_args()

    shutil.rmtree(args.out, ignore_errors=True)
    args.out.mkdir(parents=True)
    (args.out / "cells.spice").write_text(sensed_cells((args.run / "cells.spice").read_text()))
    (args.out / "run.sp").write_text(sensed_deck((args.run / "run.sp").read_text()))
    shutil.copy(args.run.parents[2] / "spice" / ".spiceinit", args.out)
    with open(args.out / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=args.out, stdout=log, stderr=subprocess.STDOUT, check=True)
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "gm_iip3.py")], cwd=ROOT,
                          env={**os.environ, "SIGNOFF_DIR": str(args.out)}, capture_output=True, text=True)
    print(post.stdout + post.stderr, end="")
    sys.exit(post.returncode)


if __name__ == "__main__":
    main()
