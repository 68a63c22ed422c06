"""The twotone bench's IIP3 at -25 dBm, as its post script takes it, and at -15 dBm alone, with IM5 against IM3.

python studies/twotone_levels/read.py RUN_FOLDER...

Each folder is one twotone run written by signoff sim. A folder whose name holds "_sample_" is read as
a mismatch sample, with its products solved out beside their second-order neighbours, as the bench's
post script does; the others as nominal runs. No floor or slope rule is applied, so that refused
samples can be read. IM5 (100 kHz and 1.1 MHz) is compared with IM3 in the settled second window
without the taper, which would add half of the second-order bins beside IM5 under mismatch.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import twotone  # noqa: E402
from henquad import measure  # noqa: E402

IM5 = {"lower": 100e3, "upper": 1.1e6}


def figures(folder):
    waves = measure.read(folder / "twotone.txt")
    sample = "_sample_" in folder.name
    kind = "solved" if sample else "tapered"
    levels = {name: twotone.window_tones(waves.time, waves, *window) for name, window in twotone.WINDOWS.items()}
    start, stop = twotone.WINDOWS["high"]

    bench, alone, im5_under = {}, {}, {}
    for path, (name_p, name_n) in {"i": ("v(ifip)", "v(ifin)"), "q": ("v(ifqp)", "v(ifqn)")}.items():
        output = waves[name_p] - waves[name_n]
        for product, frequency in twotone.PRODUCTS.items():
            key = f"{path}_{product}"
            for level, result in (("low", bench), ("high", alone)):
                input_dbm, outputs = levels[level]
                tones = outputs[path]
                result[key] = measure.intercept_dbm(input_dbm, tones["fundamental"], tones[kind][product], 3)
            im3 = abs(measure.tone(waves.time, output, frequency, start, stop))
            im5 = abs(measure.tone(waves.time, output, IM5[product], start, stop))
            im5_under[key] = measure.db20(im3 / im5)
    return measure.lowest(bench)[1], measure.lowest(alone)[1], measure.lowest(im5_under)[1]


def main(folders):
    if not folders:
        raise SystemExit(__doc__)
    print("run,iip3_at_minus_25_dbm,iip3_at_minus_15_dbm,im5_under_im3_db")
    for folder in map(Path, folders):
        bench, alone, im5_under = figures(folder)
        print(f"{folder.name},{bench:.2f},{alone:.2f},{im5_under:.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
