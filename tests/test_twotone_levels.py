import importlib.util
import math

import numpy as np
import pytest

from conftest import ROOT
from henquad import measure
from test_bench_posts import garble, leg, write

specification = importlib.util.spec_from_file_location("twotone_levels", ROOT / "studies" / "twotone_levels" / "read.py")
levels = importlib.util.module_from_spec(specification)
specification.loader.exec_module(levels)

TIME = np.linspace(0.45e-6, 20.8e-6, 101751)
STEP = 10.65e-6
RF = (915.5e6, 915.7e6)


def record(folder, im3=None, im5=None, fundamental=0.1):
    """A two-tone record at -25 and -15 dBm a tone, IM3 rising 3 dB a dB and IM5 5 dB a dB.

    im3 and im5 give (lower, upper) amplitudes of each path at the low level.
    """
    folder.mkdir(parents=True, exist_ok=True)
    high = TIME > STEP
    stepped = lambda amplitude, rise_db: amplitude * np.where(high, 10 ** (rise_db / 20), 1.0)
    wave = lambda frequency, shift=0.0: np.cos(2 * np.pi * frequency * TIME - shift)
    rf = stepped(leg(-25.0), 10) * (wave(RF[0]) + wave(RF[1]))
    columns = {"v(rfp)": rf / 2, "v(rfn)": -rf / 2}
    for path, (name_p, name_n, shift) in {"i": ("v(ifip)", "v(ifin)", 0.0),
                                           "q": ("v(ifqp)", "v(ifqn)", np.pi / 2)}.items():
        third = {"i": (1e-4, 1e-4), "q": (1e-4, 1e-4), **(im3 or {})}[path]
        fifth = {"i": (1e-6, 1e-6), "q": (1e-6, 1e-6), **(im5 or {})}[path]
        output = (stepped(fundamental, 10) * (wave(500e3, shift) + wave(700e3, shift))
                  + stepped(third[0], 30) * wave(300e3, shift) + stepped(third[1], 30) * wave(900e3, shift)
                  + stepped(fifth[0], 50) * wave(100e3, shift) + stepped(fifth[1], 50) * wave(1.1e6, shift))
        columns[name_p] = 0.7 + output / 2
        columns[name_n] = 0.7 - output / 2
    write(folder / "twotone.txt", TIME, columns)
    return folder


def test_both_levels_and_im5_by_hand(tmp_path):
    bench, alone, im5_under = levels.figures(record(tmp_path / "tt"))
    # IIP3 = Pin + (Pfund - Pim3) / 2: -25 + (-20 + 80) / 2 at the low level, -15 + (-10 + 50) / 2 at the high
    assert bench == pytest.approx(5.0, abs=0.1)
    assert alone == pytest.approx(5.0, abs=0.1)
    # at the high level IM3 is 1e-4 raised 30 dB and IM5 1e-6 raised 50 dB, 20 dB apart
    assert im5_under == pytest.approx(20.0, abs=0.1)


@pytest.mark.parametrize("worse", ["i", "q"])
def test_the_worse_path_sets_each_figure(tmp_path, worse):
    bench, alone, im5_under = levels.figures(record(tmp_path / "tt", im3={worse: (1e-4, 2e-4)},
                                                    im5={worse: (4e-6, 1e-6)}))
    assert bench == pytest.approx(5.0 - 20 * math.log10(2) / 2, abs=0.1)
    assert alone == pytest.approx(5.0 - 20 * math.log10(2) / 2, abs=0.1)
    assert im5_under == pytest.approx(20.0 - 20 * math.log10(4), abs=0.1)


def test_a_sample_is_read_with_its_products_solved(tmp_path):
    # the solve takes the bins beyond each product and its neighbour as empty, and IM5 at 1.1 MHz is one
    quiet = {"i": (1e-9, 1e-9), "q": (1e-9, 1e-9)}
    nominal = levels.figures(record(tmp_path / "tt", im5=quiet))
    sample = levels.figures(record(tmp_path / "tt_sample_3", im5=quiet))
    assert sample[:2] == pytest.approx(nominal[:2], abs=0.01)


def test_a_missing_record_is_refused(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(measure.MeasureError):
        levels.figures(tmp_path / "tt")


def test_a_garbled_record_is_refused(tmp_path):
    folder = record(tmp_path / "tt")
    garble(folder / "twotone.txt", 500)
    with pytest.raises(measure.MeasureError):
        levels.figures(folder)
