import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]


# the layout scripts find the PCells through KLAYOUT_PATH, which make sets; a bare pytest sets it here
if not os.environ.get("KLAYOUT_PATH") and os.environ.get("PDK_ROOT"):
    os.environ["KLAYOUT_PATH"] = str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout")


def run_klayout(script, *definitions, env=None):
    """Runs a script in 'klayout -zz -r' with -rd definitions; returns the finished process."""
    command = ["klayout", "-zz", "-r", str(script)]
    for definition in definitions:
        command += ["-rd", definition]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300,
                          env=env or os.environ.copy())


def build_switch_quad(folder, *definitions):
    output = Path(folder) / "switch_quad.gds"
    done = run_klayout(ROOT / "layout" / "switch_quad.py", f"output={output}", *definitions)
    return done, output


@pytest.fixture(scope="session")
def switch_quad_gds(tmp_path_factory):
    done, output = build_switch_quad(tmp_path_factory.mktemp("switch_quad"))
    assert done.returncode == 0, done.stderr
    layout = db.Layout()
    layout.read(str(output))
    return layout
