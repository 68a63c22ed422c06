"""ngspice runs through spicelib, each in its own folder with the kit's .spiceinit."""

import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
TIMEOUT = 900
# gmin and source stepping print singular-matrix warnings on the way to an operating point that
# converges, so only what ends or cuts short an analysis counts as trouble
TROUBLE = re.compile(
    r"^\s*(error\b|.*\berror:|.*timestep too small|.*no convergence|.*doanalyses|.*too many iterations"
    r"|.*simulation\(s\) aborted|.*could not find|.*unknown (subckt|model|parameter))",
    re.IGNORECASE,
)


class SimulationError(Exception):
    pass


def spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SimulationError(f"the kit's .spiceinit is missing: {path}")
    return path


def jobs():
    """Workers for a batch of runs: HENQUAD_JOBS, else the cores this process may use."""
    value = os.environ.get("HENQUAD_JOBS")
    if value:
        return max(1, int(value))
    return max(1, len(os.sched_getaffinity(0)))


def read_raw(path, points=None):
    """Every vector of every plot of an ngspice raw file, as numpy arrays keyed by lower-case name.

    With points given (one count a plot), a plot of another length is refused, because a sweep
    that stops at a point that does not converge leaves a short plot.
    """
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no result file {path}")
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        plots = []
        for plot in raw.plots:
            names = plot.get_trace_names()
            plots.append({name.lower(): np.asarray(plot.get_wave(name)) for name in names})
    except Exception as error:
        raise SimulationError(f"cannot read {path}: {error}") from error
    if not plots:
        raise SimulationError(f"{path} holds no plot")
    for plot in plots:
        for name, values in plot.items():
            if not np.all(np.isfinite(values)):
                raise SimulationError(f"{path}: {name} holds a value that is not finite")
    if points is not None:
        if len(points) != len(plots):
            raise SimulationError(f"{path} holds {len(plots)} plots, not {len(points)}")
        for number, (plot, count) in enumerate(zip(plots, points)):
            length = len(next(iter(plot.values())))
            if length != count:
                raise SimulationError(f"{path}: plot {number + 1} has {length} points, not {count}")
    return plots


def check_log(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no log {path}")
    trouble = [line.strip() for line in path.read_text(errors="replace").splitlines() if TROUBLE.match(line)]
    if trouble:
        raise SimulationError(f"{path}: " + "; ".join(trouble[:5]))


def run(deck, folder, name="run", points=None):
    """Runs one deck in batch mode in an empty folder and returns its plots (see read_raw)."""
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    init = spiceinit().read_text()
    (folder / ".spiceinit").write_text(init.rstrip("\n") + "\nset num_threads=1\n")
    netlist = folder / f"{name}.sp"
    netlist.write_text(deck)

    # the kit's .spiceinit finds its models through PDK; spicelib passes this environment on
    os.environ["PDK"] = KIT
    os.environ["OMP_NUM_THREADS"] = "1"
    NGspiceSimulator.set_compatibility_mode(None)
    if not NGspiceSimulator.is_available():
        raise SimulationError("ngspice is not on PATH")
    try:
        code = NGspiceSimulator.run(netlist.resolve(), timeout=TIMEOUT, exe_log=True, cwd=folder)
    except Exception as error:
        raise SimulationError(f"{netlist}: ngspice did not finish: {error}") from error
    if code != 0:
        raise SimulationError(f"{netlist}: ngspice exited with {code}; see {netlist.with_suffix('.exe.log')}")
    check_log(netlist.with_suffix(".log"))
    check_log(netlist.with_suffix(".exe.log"))
    return read_raw(netlist.with_suffix(".raw"), points)


def run_all(tasks, workers=None):
    """Runs (deck, folder, name, points) tasks on a pool of workers, one folder each, in order."""
    tasks = list(tasks)
    folders = [str(Path(task[1]).resolve()) for task in tasks]
    if len(set(folders)) != len(folders):
        raise SimulationError("two runs share a folder")
    with ThreadPoolExecutor(max_workers=workers or jobs()) as pool:
        return list(pool.map(lambda task: run(*task), tasks))
