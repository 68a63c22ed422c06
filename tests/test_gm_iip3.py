import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from test_bench_posts import STEP, bench, figures, garble, leg, refused, run, write

gm_iip3 = bench("gm_iip3")
gm_check = bench("gm_check")
STOP = gm_iip3.WINDOWS["raised"][1]
TIME = np.append(np.arange(0.95e-6, STOP, STEP), STOP)
# the level rises 3 dB between the windows
RISE_AT = (gm_iip3.WINDOWS["judged"][1] + gm_iip3.WINDOWS["raised"][0]) / 2
G1 = 10e-3


def cubic(iip3_dbm):
    """g3 of a channel current g1 v + g3 v^3 whose textbook intercept lies at iip3_dbm a tone."""
    return -G1 / (0.75 * leg(iip3_dbm) ** 2)


def gm_record(folder, iip3_dbm=20.0, pin_dbm=-15.0, tones_db=0.0, floor=0.0, stop=STOP):
    """Writes gm_iip3.txt for two tones at the pins and the channel current of a known cubic."""
    time = TIME[TIME <= stop]
    level = leg(pin_dbm) * np.where(time > RISE_AT, 10 ** (3 / 20), 1.0)
    wave = lambda frequency: np.cos(2 * np.pi * frequency * time)

    first, second = gm_iip3.RF_FREQUENCIES
    rf = level * (wave(first) + 10 ** (tones_db / 20) * wave(second))
    current = G1 * rf + cubic(iip3_dbm) * rf**3 + floor * wave(930e6)
    columns = {"ids_p": 1e-3 + current / 2, "ids_n": 1e-3 - current / 2,
               "ids_m1p": 0.8e-3 + current / 2, "ids_m1n": 0.8e-3 - current / 2,
               "v(rfp)": rf / 2, "v(rfn)": -rf / 2}
    write(folder / "gm_iip3.txt", time, columns)
    return folder


@pytest.fixture(scope="module")
def known_cubic(tmp_path_factory):
    return figures(run("gm_iip3.py", gm_record(tmp_path_factory.mktemp("gm_iip3"))))


def test_gm_iip3_of_a_cubic_is_the_textbook_intercept(known_cubic):
    textbook = 10 * math.log10((4 / 3) * abs(G1 / cubic(20.0)) / 200 / 1e-3)
    assert known_cubic["gm_iip3_dbm"] == pytest.approx(textbook, abs=0.1)
    for product in gm_iip3.PRODUCTS:
        assert known_cubic[f"gm_iip3_{product}_dbm"] == pytest.approx(textbook, abs=0.1)
        assert known_cubic[f"gm_im3_slope_{product}"] == pytest.approx(3.0, abs=0.01)
    assert known_cubic["pin_dbm"] == pytest.approx(-15.0, abs=0.1)
    assert known_cubic["pin_raised_dbm"] - known_cubic["pin_dbm"] == pytest.approx(3.0, abs=1e-3)


# refusals of the post
def short(folder):
    gm_record(folder, stop=STOP - 0.3e-6)


def missing(folder):
    pass


def garbled(folder):
    garble(gm_record(folder) / "gm_iip3.txt", 20000)


def unequal_tones(folder):
    gm_record(folder, tones_db=0.6)


def near_the_floor(folder):
    gm_record(folder, floor=1e-7)


@pytest.mark.parametrize("spoil", [short, missing, garbled, unequal_tones, near_the_floor],
                         ids=lambda spoil: spoil.__name__)
def test_gm_iip3_refuses(tmp_path, spoil):
    spoil(tmp_path)
    refused(run("gm_iip3.py", tmp_path), "gm_iip3_dbm")


@pytest.mark.parametrize("floor, accepted", [(1e-8, True), (5e-8, False)])
def test_gm_iip3_takes_a_product_only_over_the_floor(tmp_path, floor, accepted):
    done = run("gm_iip3.py", gm_record(tmp_path, floor=floor))
    if accepted:
        assert figures(done)["gm_iip3_dbm"] == pytest.approx(20.0, abs=0.1)
    else:
        refused(done, "gm_iip3_dbm")
        assert "numerical floor" in done.stderr


# gm_check.py
@pytest.mark.parametrize("lowest, met", [(19.99, False), (20.0, True), (20.01, True)])
def test_gm_check_limit(lowest, met):
    assert gm_check.judge({"tt": 25.0, "ss_cold": lowest, "ff_hot": 30.0}) == ("ss_cold", lowest, met)


@pytest.mark.parametrize("values, worst", [((25.0, 21.0, 30.0), "ss_cold"), ((30.0, 21.0, 25.0), "ss_cold"),
                                           ((21.0, 25.0, 30.0), "tt"), ((30.0, 25.0, 21.0), "ff_hot")])
def test_gm_check_names_the_worst_corner(values, worst):
    corner, lowest, met = gm_check.judge(dict(zip(gm_check.CORNERS, values)))
    assert (corner, lowest, met) == (worst, 21.0, True)


def check(runs, figures_dbm):
    for corner, iip3_dbm in figures_dbm.items():
        folder = runs / "spec" / "gm_iip3" / corner
        folder.mkdir(parents=True)
        gm_record(folder, iip3_dbm=iip3_dbm)
    return subprocess.run([sys.executable, "benches/gm_check.py", str(runs)], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)


@pytest.mark.parametrize("ff_hot, passed", [(20.1, True), (19.9, False)])
def test_gm_check_of_three_corners(tmp_path, ff_hot, passed):
    done = check(tmp_path, {"tt": 24.0, "ss_cold": 22.0, "ff_hot": ff_hot})
    assert done.returncode == (0 if passed else 1), done.stderr
    assert ("under +20 dBm" in done.stdout) != passed
    assert "ff_hot" in done.stdout.splitlines()[-1]


def test_gm_check_refuses_a_missing_corner(tmp_path):
    done = check(tmp_path, {"tt": 24.0, "ff_hot": 22.0})
    assert done.returncode == 1
    assert "ss_cold" in done.stderr
    assert "gm_iip3_dbm" not in done.stdout


# the deck
def test_gm_iip3_deck_steps_in_phase_between_the_windows():
    from test_bench_posts import read_deck, turn

    parameters, sources, (start, stop) = read_deck("gm_iip3")
    assert (parameters["f1"], parameters["f2"]) == gm_iip3.RF_FREQUENCIES
    assert start <= gm_iip3.WINDOWS["judged"][0] and stop >= gm_iip3.WINDOWS["raised"][1] - 1e-15
    for k, name in ((3, "f1"), (4, "f2")):
        _, frequency_name, delay, phase = sources[f"VRFP{k}"]
        assert frequency_name == name
        assert gm_iip3.WINDOWS["judged"][1] <= delay + 1e-15 <= gm_iip3.WINDOWS["raised"][0]
        assert turn(phase - 360 * parameters[name] * delay) == pytest.approx(0, abs=0.01)
        assert turn(sources[f"VRFN{k}"][3] - phase - 180) == pytest.approx(0, abs=0.01)
