import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "studies/crossings/table.py"
LIMITS = ROOT / "tests/cases/crossings/limits.toml"
HEADER = "row,where,value,unit,netlist\n"


def run(tmp_path, lines):
    (tmp_path / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    return subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "values.csv"), str(LIMITS)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def line_of(done, row):
    assert done.returncode == 0, done.stderr
    return next(line.split() for line in done.stdout.splitlines() if line.startswith(row + " "))


# by hand: gain 7.1 and 6.4 dB against at least 6 dB leave 1.1 and 0.4 dB, the least at the second;
# given in both orders of the corners
@pytest.mark.parametrize("first, second, at", [("tt", "ss_cold", "ss_cold"), ("ss_cold", "tt", "tt")])
def test_least_margin_of_a_minimum_in_both_orders(tmp_path, first, second, at):
    done = run(tmp_path, [f"gain,{first},7.1,dB,schematic", f"gain,{second},6.4,dB,schematic"])
    assert line_of(done, "gain")[-2:] == ["+0.4", at]


# a maximum: 2.85 mA against at most 3 mA leaves 0.15 mA; 3.05 mA is a miss of 0.05 mA
@pytest.mark.parametrize("value, margin", [(2.85, "+0.15"), (3.05, "-0.05")])
def test_margin_of_a_maximum(tmp_path, value, margin):
    done = run(tmp_path, [f"current,ff_hot,{value},mA,schematic"])
    assert line_of(done, "current")[-2:] == [margin, "ff_hot"]


# both limits: -4.5 % leaves 0.5 to the minimum, +4.8 % leaves 0.2 to the maximum
def test_margin_of_a_window_takes_the_nearer_limit(tmp_path):
    done = run(tmp_path, ["error,tt,-4.5,%,schematic", "error,sf,4.8,%,schematic"])
    assert line_of(done, "error")[-2:] == ["+0.2", "sf"]


def test_samples_go_to_their_own_table(tmp_path):
    done = run(tmp_path, ["current,ff_hot sample 1,2.9,mA,schematic", "current,ff_hot sample 2,3.2,mA,schematic"])
    assert line_of(done, "current")[1] == "2"
    assert line_of(done, "current")[-4:] == ["-0.2", "ff_hot", "sample", "2"]


@pytest.mark.parametrize("lines", [[], ["gain,tt,seven,dB,schematic"], ["gain,tt,nan,dB,schematic"],
                                   ["other,tt,1.0,dB,schematic"], ["gain,tt,7.0,dB,schematic", "gain,tt,7.1,dB,schematic"]])
def test_refuses_empty_garbled_or_unknown_values(tmp_path, lines):
    done = run(tmp_path, lines)
    assert done.returncode != 0 and done.stderr.startswith("Error:")


def test_refuses_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "values.csv"), str(LIMITS)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and done.stderr.startswith("Error:")
