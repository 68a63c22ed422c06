import importlib.util
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

POST = ROOT / "studies" / "review_cases" / "post_case3.py"
_spec = importlib.util.spec_from_file_location("post_case3", POST)
_post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_post)
NAMES = _post.NAMES


def waveform(path, bumped):
    """Collectors at 1.2 V, the drain dipping to -0.05 V at 500 ns, one collector rising to 1.4 V at 700 ns."""
    t = np.arange(0, 1e-6 + 1e-12, 1e-10)
    wave = {name: np.zeros_like(t) for name in NAMES}
    wave["d"] = np.full_like(t, 0.1)
    wave["d"][np.isclose(t, 500e-9, rtol=0, atol=1e-13)] = -0.05
    for number in range(1, 5):
        wave[f"c{number}"] = np.full_like(t, 1.2)
    wave[f"c{bumped}"][np.isclose(t, 700e-9, rtol=0, atol=1e-13)] = 1.4
    columns = []
    for name in NAMES:
        columns += [t, wave[name]]
    np.savetxt(path, np.column_stack(columns))


def run(path):
    return subprocess.run([sys.executable, str(POST), str(path)], capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("bumped", [3, 1])
def test_largest_vce_and_lowest_drain(tmp_path, bumped):
    waveform(tmp_path / "wave.txt", bumped)
    done = run(tmp_path / "wave.txt")
    assert done.returncode == 0, done.stderr
    # 1.4 - 0.1 beats 1.2 - (-0.05) by 0.05 V
    assert f"largest vce          1.3000 V, switch {bumped}, at 700.0 ns" in done.stdout
    assert "lowest drain         -0.0500 V at 500.0 ns" in done.stdout


def test_missing_and_garbled_waveforms_are_refused(tmp_path):
    assert run(tmp_path / "none.txt").returncode != 0
    (tmp_path / "garbled.txt").write_text("0 0.1 0 1.2\nnot a number\n")
    assert run(tmp_path / "garbled.txt").returncode != 0
    (tmp_path / "short.txt").write_text("0 0.1 0 1.2\n1e-9 0.1 1e-9 1.2\n")
    assert run(tmp_path / "short.txt").returncode != 0
