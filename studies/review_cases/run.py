"""Runs one review deck in its own folder under /tmp and prints its measurements."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
QUAD = HERE.parents[1] / "cells" / "switch_quad.spice"
RUNS = Path("/tmp/review_cases")


def apply_sets(text, sets):
    for item in sets:
        name, value = item.split("=", 1)
        pattern = re.compile(rf"^(\.param\b.*?\b{re.escape(name)}=)\S+", re.MULTILINE)
        text, count = pattern.subn(rf"\g<1>{value}", text)
        if count == 0:
            sys.exit(f"{name} is not on a .param line of the deck")
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--set", action="append", default=[], dest="sets")
    args = parser.parse_args()

    deck = HERE / args.deck
    label = deck.stem + "".join("_" + item.replace("=", "") for item in args.sets)
    folder = RUNS / label
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(kit / ".spiceinit", folder)
    shutil.copy(QUAD, folder)
    (folder / deck.name).write_text(apply_sets(deck.read_text(), args.sets))

    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "log.txt", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                              stdout=log, stderr=subprocess.STDOUT, timeout=600)
    text = (folder / "log.txt").read_text()

    # ngspice returns 0 even when a transient stops early
    trouble = [line for line in text.splitlines() if "too small" in line or "failed" in line]
    print(f"run folder {folder}")
    for line in text.splitlines():
        if re.match(r"^\w+\s+=\s+[-+0-9.e]+", line):
            print(line.strip())
    for line in trouble:
        print("trouble:", line.strip())
    if done.returncode != 0 or trouble:
        sys.exit(1)

    if (folder / "case3_wave.txt").exists():
        subprocess.run([sys.executable, str(HERE / "post_case3.py"), str(folder / "case3_wave.txt")], check=True)


if __name__ == "__main__":
    main()
