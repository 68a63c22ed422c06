import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from conftest import ROOT
from henquad import measure
from henquad.analysis import sizes

IF_FREQUENCY = 500e3
RF_FREQUENCY = 915.5e6
STEP = 45.53e-12
TIME = np.append(np.arange(0.45e-6, 2.5e-6, STEP), 2.5e-6)
SWITCHES = ("p1", "p2", "p3", "p4", "n1", "n2", "n3", "n4")

# the tone is taken from the linear interpolant of the samples, which holds sinc^2 of the sampled cosine


def write(path, time, columns):
    names = ["time", *columns]
    header = " " + " ".join(name.ljust(15) for name in names)
    np.savetxt(path, np.column_stack([time, *columns.values()]), fmt="% .8e", header=header, comments="")


def run(script, folder, corner=None):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder)}
    if corner is not None:
        environment["SIGNOFF_CORNER"] = corner
    return subprocess.run([sys.executable, f"benches/{script}"], cwd=ROOT, capture_output=True, text=True,
                          timeout=120, env=environment)


def bench(name):
    specification = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def leg(dbm):
    """Differential amplitude at the pins for a power a tone into the 100 ohm termination."""
    return math.sqrt(200e-3 * 10 ** (dbm / 10))


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def refused(done, figure):
    assert done.returncode != 0
    assert any(line.startswith("Error:") for line in done.stderr.splitlines()), done.stderr
    assert f"{figure} =" not in done.stdout


def garble(path, row):
    lines = path.read_text().splitlines()
    fields = lines[row].split()
    fields[2] = "overflow"
    lines[row] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


# conversion.py
def mixer(if_i=0.05, if_q=0.03, rf=0.02):
    """Columns of conversion.txt and switches.txt, amplitudes differential and in volts."""
    intermediate = np.cos(2 * np.pi * IF_FREQUENCY * TIME)
    radio = np.cos(2 * np.pi * RF_FREQUENCY * TIME)
    level = lambda value: np.full_like(TIME, value)
    conversion = {"v(ifip)": 0.6 + if_i / 2 * intermediate, "v(ifin)": 0.6 - if_i / 2 * intermediate,
                  "v(ifqp)": 0.6 + if_q / 2 * intermediate, "v(ifqn)": 0.6 - if_q / 2 * intermediate,
                  "v(rfp)": 0.3 + rf / 2 * radio, "v(rfn)": 0.3 - rf / 2 * radio,
                  "i(vdd)": level(-2.3e-3), "v(xdut.dp)": level(0.4), "v(xdut.dn)": level(0.4)}
    switches = {f"v(xdut.b{base})": level(0.9) for base in ("ip", "qp", "in", "qn")}
    for switch in SWITCHES:
        switches[f"ic_{switch}"] = level(1e-3)
        switches[f"ie_{switch}"] = level(-1.01e-3)
    return conversion, switches


def convert(folder, conversion, switches):
    write(folder / "conversion.txt", TIME, conversion)
    write(folder / "switches.txt", TIME, switches)
    return run("conversion.py", folder)


@pytest.fixture(scope="module")
def known_gains(tmp_path_factory):
    return figures(convert(tmp_path_factory.mktemp("conversion"), *mixer(if_i=0.05, if_q=0.03, rf=0.02)))


def test_gains_of_the_sampled_amplitudes(known_gains):
    assert known_gains["cg_i_db"] == pytest.approx(20 * math.log10(0.05 / 0.02), abs=0.01)
    assert known_gains["cg_q_db"] == pytest.approx(20 * math.log10(0.03 / 0.02), abs=0.01)


@pytest.mark.parametrize("if_i, if_q", [(0.03, 0.05), (0.05, 0.03)])
def test_cg_db_is_the_lower_of_i_and_q(tmp_path, if_i, if_q):
    result = figures(convert(tmp_path, *mixer(if_i=if_i, if_q=if_q)))
    assert result["cg_q_db"] - result["cg_i_db"] == pytest.approx(20 * math.log10(if_q / if_i), abs=0.01)
    assert result["cg_db"] == min(result["cg_i_db"], result["cg_q_db"])


def test_supply_current_is_positive_into_the_chip(known_gains):
    assert known_gains["idd_ma"] == pytest.approx(2.3, abs=1e-6)


@pytest.mark.parametrize("low", ["dp", "dn"])
def test_vd_min_is_the_lower_drain(tmp_path, low):
    conversion, switches = mixer()
    conversion[f"v(xdut.{low})"] -= 0.05
    assert figures(convert(tmp_path, conversion, switches))["vd_min_v"] == pytest.approx(0.35, abs=1e-6)


# the base pulse and the collector dip meet only in the chosen switch, at 1.5 us where the IF crosses zero
@pytest.mark.parametrize("base, collector", [("v(xdut.bqp)", "v(ifqp)"), ("v(xdut.bqn)", "v(ifqp)")],
                         ids=["p2", "n4"])
def test_vbc_max_is_the_worst_switch(tmp_path, base, collector):
    conversion, switches = mixer()
    moment = np.argmin(abs(TIME - 1.5e-6))
    switches[base][moment] += 0.3
    conversion[collector][moment] -= 0.3
    assert figures(convert(tmp_path, conversion, switches))["vbc_max_v"] == pytest.approx(0.9, abs=1e-4)


@pytest.mark.parametrize("switch", ["p3", "n2"])
def test_icie_min_is_the_worst_switch(tmp_path, switch):
    conversion, switches = mixer()
    switches[f"ic_{switch}"][:] = 0.95e-3
    assert figures(convert(tmp_path, conversion, switches))["icie_min"] == pytest.approx(0.95 / 1.01, rel=1e-5)


# refusals
def no_switches(folder):
    (folder / "switches.txt").unlink()


def garbled(folder):
    lines = (folder / "conversion.txt").read_text().splitlines()
    fields = lines[100].split()
    fields[3] = "overflow"
    lines[100] = " ".join(fields)
    (folder / "conversion.txt").write_text("\n".join(lines) + "\n")


def short(folder):
    conversion, switches = mixer()
    write(folder / "conversion.txt", TIME[:-1], {name: values[:-1] for name, values in conversion.items()})
    write(folder / "switches.txt", TIME[:-1], {name: values[:-1] for name, values in switches.items()})


def skewed(folder):
    write(folder / "switches.txt", TIME + STEP / 2, mixer()[1])


def silent_rf(folder):
    write(folder / "conversion.txt", TIME, mixer(rf=0)[0])


@pytest.mark.parametrize("spoil", [
    no_switches,
    garbled,
    short,
    skewed,
    silent_rf,
], ids=lambda spoil: spoil.__name__)
def test_conversion_refuses(tmp_path, spoil):
    conversion, switches = mixer()
    write(tmp_path / "conversion.txt", TIME, conversion)
    write(tmp_path / "switches.txt", TIME, switches)
    spoil(tmp_path)
    refused(run("conversion.py", tmp_path), "cg_db")


# bias_op.py
def bias(folder, m1_p, m1_n, law_pct=0.0, columns_left_out=()):
    """Writes bias_op.txt with each M1 side off its design current and VAUX off its fraction of VGM by percentages."""
    values = sizes.read(ROOT / sizes.NAME)
    time = np.linspace(0.75e-6, 1e-6, 251)
    level = lambda value: np.full_like(time, value)

    # the reference settles from 60 uA to 40 uA at 0.78 us, before the window
    reference = np.where(time < 0.78e-6, 60e-6, 40e-6)
    m1 = 40e-6 * values["m1_w"] / values["ref_w"]
    vaux = 0.7 * values["vaux_tt"] / values["vgm_tt"] * (1 + law_pct / 100)
    columns = {"i(vdd)": level(-2.3e-3), "v(vdd)": level(1.2), "v(xdut.vlocm)": level(0.9),
               "v(xdut.vgm)": level(0.7), "v(xdut.vaux)": level(vaux),
               "v(xdut.dp)": level(0.4), "v(xdut.dn)": level(0.4), "v(xdut.rd)": level(0.4),
               "i_m1p": level(m1 * (1 + m1_p / 100)), "i_m1n": level(m1 * (1 + m1_n / 100)),
               "i_m3p": level(5e-6), "i_m3n": level(5e-6), "i_ref": reference}
    for name in ("n1_mirror", "vlocm_amp", "vlocm_tail", "rc_mirror"):
        columns[f"{name}_margin"] = level(0.1)
    for name in columns_left_out:
        del columns[name]
    write(folder / "bias_op.txt", time, columns)
    return run("bias_op.py", folder)


@pytest.mark.parametrize("m1_p, m1_n, expected", [(5, -1, 5), (-5, 1, -5), (1, -5, -5), (-1, 5, 5)])
def test_bias_error_is_the_larger_side_signed(tmp_path, m1_p, m1_n, expected):
    result = figures(bias(tmp_path, m1_p, m1_n))
    assert result["m1_error_pct"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("law_pct", [-0.6, 0.4])
def test_bias_vaux_law_error(tmp_path, law_pct):
    assert figures(bias(tmp_path, 0, 0, law_pct=law_pct))["vaux_law_error_pct"] == pytest.approx(law_pct, abs=1e-6)


def test_bias_refuses_a_record_without_vaux(tmp_path):
    refused(bias(tmp_path, 0, 0, columns_left_out=["v(xdut.vaux)"]), "m1_error_pct")


def test_bias_refuses_a_missing_file(tmp_path):
    refused(run("bias_op.py", tmp_path), "m1_error_pct")


# wake.py
WAKE_TIME = np.concatenate((np.arange(0, 2.45e-6, 1e-9), np.arange(2.45e-6, 3e-6, STEP), np.arange(3e-6, 4e-6, 1e-9),
                            [4e-6]))
WAKE_CASES = tomllib.loads((ROOT / "tests/cases/wake/cases.toml").read_text())


def wake_record(folder, wakes=True, pd_falls=True, pd_rises=True, asleep_db=-40.0, bump_db=0.0, bump_at_us=1.8,
                final=0.04, after_db=-40.0, rf=0.0141, dc_fraction=0.0, refused=None, t_wake_us=None, miss=None):
    """Writes wake.txt; the envelope follows cases.toml, and I and Q are in quadrature at 500 kHz."""
    time = WAKE_TIME
    micro = time * 1e6
    asleep = time < 0.2e-6 + 0.5e-9
    again = (time > 3e-6 + 0.5e-9) if pd_rises else np.zeros_like(asleep)
    ramp = np.clip(-10 + 10 * (micro - 0.2), -10, 0)
    bump = bump_db * np.clip(1 - abs(micro - bump_at_us) / 0.2, 0, None)
    level = np.where(asleep, asleep_db, ramp + bump) if wakes else np.full_like(time, asleep_db)
    level = np.where(time > 3e-6 + 0.5e-9, after_db, level)
    envelope = final * 10 ** (level / 20)
    phase = 2 * np.pi * IF_FREQUENCY * time
    steady = lambda value: np.full_like(time, value)

    # a differential DC offset that grows with the gain, equal on I and Q
    in_phase = envelope * (np.cos(phase) + dc_fraction / 2 ** 0.5)
    quadrature = envelope * (np.sin(phase) + dc_fraction / 2 ** 0.5)
    columns = {"v(pd)": np.where(asleep | again, 1.2, 0.0) if pd_falls else steady(1.2),
               "v(ifip)": 0.6 + in_phase / 2, "v(ifin)": 0.6 - in_phase / 2,
               "v(ifqp)": 0.6 + quadrature / 2, "v(ifqn)": 0.6 - quadrature / 2,
               "v(rfp)": 0.3 + rf / 2 * np.cos(2 * np.pi * RF_FREQUENCY * time),
               "v(rfn)": 0.3 - rf / 2 * np.cos(2 * np.pi * RF_FREQUENCY * time),
               "v(xdut.dp)": steady(0.3), "v(xdut.dn)": steady(0.3), "v(xdut.rc)": steady(0.9),
               "v(xdut.rd)": steady(0.3), "i(vdd)": np.where(asleep | again, -0.4e-6, -2e-3)}
    write(folder / "wake.txt", time, columns)
    return columns


def wake_case(name):
    miss = WAKE_CASES[name].get("miss")
    marks = [pytest.mark.xfail(strict=True, reason=f"miss: {miss}")] if miss else []
    return pytest.param(name, marks=marks, id=name)


@pytest.mark.parametrize("case", [wake_case(name) for name in WAKE_CASES])
def test_wake_case(tmp_path, case):
    settings = WAKE_CASES[case]
    wake_record(tmp_path, **settings)
    done = run("wake.py", tmp_path)
    if "refused" in settings:
        refused(done, "t_wake_us")
        assert settings["refused"] in done.stderr
    else:
        result = figures(done)
        assert result["t_wake_us"] == pytest.approx(settings["t_wake_us"], abs=1e-4)
        assert result["final_cg_db"] == pytest.approx(20 * math.log10(0.04 / 0.0141), abs=0.01)
        assert result["vce_max_v"] == pytest.approx(0.6, abs=1e-3)


@pytest.mark.parametrize("collector, emitter, at", [("v(ifqn)", "v(xdut.dp)", 2.2e-6), ("v(xdut.rc)", "v(xdut.rd)", 2.2e-6),
                                                    ("v(ifip)", "v(xdut.dn)", 3.1e-6)])
def test_vce_max_is_the_worst_switch(tmp_path, collector, emitter, at):
    columns = wake_record(tmp_path)
    moment = np.argmin(abs(WAKE_TIME - at))
    columns[collector][moment] += 0.5
    columns[emitter][moment] -= 0.4
    write(tmp_path / "wake.txt", WAKE_TIME, columns)
    peak = 1.5 if collector == "v(xdut.rc)" else 1.2
    assert figures(run("wake.py", tmp_path))["vce_max_v"] == pytest.approx(peak, abs=0.03)


# the lowest drain after the second edge, the lower of the two in either order; a dip before the edge
# is not counted
@pytest.mark.parametrize("dp, dn, lowest", [(-0.19, -0.05, -0.19), (-0.05, -0.19, -0.19)])
def test_drain_min_is_the_lower_drain_after_the_edge(tmp_path, dp, dn, lowest):
    columns = wake_record(tmp_path)
    after = np.argmin(abs(WAKE_TIME - 3.2e-6))
    columns["v(xdut.dp)"][after] = dp
    columns["v(xdut.dn)"][after + 1] = dn
    columns["v(xdut.dp)"][np.argmin(abs(WAKE_TIME - 2.0e-6))] = -0.5
    write(tmp_path / "wake.txt", WAKE_TIME, columns)
    assert figures(run("wake.py", tmp_path))["drain_min_v"] == pytest.approx(lowest, abs=1e-6)


# the current in power-down after operation is the mean over 3.8 to 4 us: 0.4 uA there, by hand; a
# pulse of 10 uA for 20 ns inside the window adds 10 * 20 / 200 = 1.0 uA, and one before it nothing
@pytest.mark.parametrize("pulse_at, expected", [(None, 0.4), (3.9e-6, 1.4), (3.5e-6, 0.4)])
def test_current_after_the_edge_by_hand(tmp_path, pulse_at, expected):
    columns = wake_record(tmp_path)
    if pulse_at is not None:
        inside = (WAKE_TIME >= pulse_at) & (WAKE_TIME < pulse_at + 20e-9)
        columns["i(vdd)"] = np.where(inside, columns["i(vdd)"] - 10e-6, columns["i(vdd)"])
    write(tmp_path / "wake.txt", WAKE_TIME, columns)
    assert figures(run("wake.py", tmp_path))["ipd_after_ua"] == pytest.approx(expected, abs=0.01)


# a drain falling 0.9 mV or 1.1 mV per 0.1 us after the second edge, on either side: the means of two
# 0.1 us windows of a ramp differ by its fall over 0.1 us
@pytest.mark.parametrize("name", ["v(xdut.dp)", "v(xdut.dn)"])
@pytest.mark.parametrize("fall_mv, accepted", [(0.9, True), (1.1, False)])
def test_wake_refuses_a_drain_still_moving(tmp_path, name, fall_mv, accepted):
    columns = wake_record(tmp_path)
    after = WAKE_TIME > 3e-6
    columns[name] = np.where(after, 0.3 - fall_mv * 1e-3 * (WAKE_TIME - 3e-6) / 0.1e-6, columns[name])
    write(tmp_path / "wake.txt", WAKE_TIME, columns)
    done = run("wake.py", tmp_path)
    if accepted:
        assert figures(done)["drain_min_v"] == pytest.approx(0.3 - fall_mv * 1e-3 * 10, abs=1e-5)
    else:
        refused(done, "t_wake_us")
        assert "not settled" in done.stderr


@pytest.mark.parametrize("rf, accepted", [(1.1e-3, True), (0.9e-3, False)])
def test_wake_needs_an_rf_tone_at_the_pins(tmp_path, rf, accepted):
    wake_record(tmp_path, rf=rf)
    done = run("wake.py", tmp_path)
    if accepted:
        assert figures(done)["final_cg_db"] == pytest.approx(20 * math.log10(0.04 / rf), abs=0.01)
    else:
        refused(done, "t_wake_us")


def test_wake_refuses_a_short_record(tmp_path):
    columns = wake_record(tmp_path)
    keep = WAKE_TIME < 3.9e-6
    write(tmp_path / "wake.txt", WAKE_TIME[keep], {name: values[keep] for name, values in columns.items()})
    refused(run("wake.py", tmp_path), "t_wake_us")


def test_wake_refuses_a_missing_file(tmp_path):
    refused(run("wake.py", tmp_path), "t_wake_us")


def test_wake_refuses_a_record_without_the_current(tmp_path):
    columns = wake_record(tmp_path)
    del columns["i(vdd)"]
    write(tmp_path / "wake.txt", WAKE_TIME, columns)
    refused(run("wake.py", tmp_path), "t_wake_us")


def test_wake_refuses_a_garbled_file(tmp_path):
    wake_record(tmp_path)
    lines = (tmp_path / "wake.txt").read_text().splitlines()
    lines[2000] = lines[2000].replace(" ", " #", 3)
    (tmp_path / "wake.txt").write_text("\n".join(lines) + "\n")
    refused(run("wake.py", tmp_path), "t_wake_us")


# imbalance.py
IMBALANCE_TIME = np.append(np.arange(0.25e-6, 1.3e-6, STEP), 1.3e-6)


def imbalance(folder, i_amplitude=0.04, q_amplitude=0.04, lead_deg=90.0, rf=0.0141):
    time = IMBALANCE_TIME
    phase = 2 * np.pi * 2e6 * time
    radio = rf / 2 * np.cos(2 * np.pi * 917e6 * time)
    in_phase = i_amplitude / 2 * np.cos(phase)
    quadrature = q_amplitude / 2 * np.cos(phase - np.radians(lead_deg))
    write(folder / "imbalance.txt", time, {"v(ifip)": 0.6 + in_phase, "v(ifin)": 0.6 - in_phase,
                                           "v(ifqp)": 0.6 + quadrature, "v(ifqn)": 0.6 - quadrature,
                                           "v(rfp)": 0.3 + radio, "v(rfn)": 0.3 - radio})
    return run("imbalance.py", folder)


def test_imbalance_of_known_tones(tmp_path):
    result = figures(imbalance(tmp_path, i_amplitude=0.042, q_amplitude=0.040, lead_deg=91.5))
    assert result["amplitude_db"] == pytest.approx(20 * math.log10(0.042 / 0.040), abs=1e-3)
    assert result["phase_error_deg"] == pytest.approx(1.5, abs=1e-3)


def test_imbalance_signs_flip_with_i_and_q_swapped(tmp_path):
    straight = figures(imbalance(tmp_path, i_amplitude=0.042, q_amplitude=0.040, lead_deg=91.5))
    swapped = figures(imbalance(tmp_path, i_amplitude=0.040, q_amplitude=0.042, lead_deg=-91.5))
    assert swapped["amplitude_db"] == pytest.approx(-straight["amplitude_db"], abs=1e-6)
    assert swapped["phase_error_deg"] == pytest.approx(-straight["phase_error_deg"], abs=1e-6)


@pytest.mark.parametrize("lead_deg, accepted", [(90 + 44.5, True), (90 + 45.5, False), (-90 - 44.5, True),
                                                 (-90 + 45.5, False)])
def test_imbalance_refuses_what_is_not_near_quadrature(tmp_path, lead_deg, accepted):
    done = imbalance(tmp_path, lead_deg=lead_deg)
    if accepted:
        assert abs(figures(done)["phase_error_deg"]) == pytest.approx(44.5, abs=1e-3)
    else:
        refused(done, "phase_error_deg")


@pytest.mark.parametrize("q_amplitude, rf, accepted", [(1.1e-3, 0.0141, True), (0.9e-3, 0.0141, False),
                                                        (0.04, 1.1e-3, True), (0.04, 0.9e-3, False)])
def test_imbalance_needs_both_outputs_and_the_rf(tmp_path, q_amplitude, rf, accepted):
    done = imbalance(tmp_path, q_amplitude=q_amplitude, rf=rf)
    if accepted:
        assert figures(done)["amplitude_db"] == pytest.approx(20 * math.log10(0.04 / q_amplitude), abs=1e-3)
    else:
        refused(done, "amplitude_db")


def test_imbalance_refuses_a_missing_file(tmp_path):
    refused(run("imbalance.py", tmp_path), "amplitude_db")


def test_imbalance_refuses_a_garbled_file(tmp_path):
    imbalance(tmp_path)
    lines = (tmp_path / "imbalance.txt").read_text().splitlines()
    lines[500] = lines[500].rsplit(" ", 1)[0]
    (tmp_path / "imbalance.txt").write_text("\n".join(lines) + "\n")
    refused(run("imbalance.py", tmp_path), "amplitude_db")


# twotone.py
twotone_bench = bench("twotone")
TWOTONE_TIME = np.linspace(0.45e-6, 20.8e-6, 101751)
TWOTONE_STEP = (twotone_bench.WINDOWS["low"][1] + twotone_bench.WINDOWS["high"][0]) / 2
IF_PATHS = {"i": ("v(ifip)", "v(ifin)", 0.0), "q": ("v(ifqp)", "v(ifqn)", np.pi / 2)}


def record_columns(rf, outputs):
    """Columns of a two-tone or compression record from the differential pins and outputs, which sit at 0.7 V."""
    columns = {"v(rfp)": rf / 2, "v(rfn)": -rf / 2}
    for path, (name_p, name_n, _) in IF_PATHS.items():
        columns[name_p] = 0.7 + outputs[path] / 2
        columns[name_n] = 0.7 - outputs[path] / 2
    return columns


def twotone_run(folder, seed="", corner="tt"):
    """Runs the post as signoff does, which leaves SIGNOFF_SEED empty for a nominal run; None leaves it unset."""
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner}
    environment.pop("SIGNOFF_SEED", None)
    if seed is not None:
        environment["SIGNOFF_SEED"] = seed
    return subprocess.run([sys.executable, "benches/twotone.py"], cwd=ROOT, capture_output=True, text=True,
                          timeout=120, env=environment)


def twotone_record(folder, pin_dbm=-25.0, fundamental=0.1, products=None, slope=3.0, tones_db=0.0, floor=0.0,
                   second_order=0.0, stop=20.8e-6, seed="", corner="tt"):
    """Writes twotone.txt, the high level 10 dB above the low from between the windows on.

    products gives the IM3 amplitudes (lower, upper) of each path at the low level, 1e-4 V unless named,
    floor the amplitude of a tone in the even-order bin at 2.4 MHz, and second_order that of the IM2
    at 200 kHz and 1.0 MHz at the low level.
    """
    time = TWOTONE_TIME[TWOTONE_TIME <= stop]
    high = time > TWOTONE_STEP
    stepped = lambda amplitude, rise_db: amplitude * np.where(high, 10 ** (rise_db / 20), 1.0)
    wave = lambda frequency, shift=0.0: np.cos(2 * np.pi * frequency * time - shift)

    first, second = twotone_bench.RF_FREQUENCIES
    rf = stepped(leg(pin_dbm), 10) * (wave(first) + 10 ** (tones_db / 20) * wave(second))
    outputs = {}
    for path, (_, _, shift) in IF_PATHS.items():
        lower, upper = {"i": (1e-4, 1e-4), "q": (1e-4, 1e-4), **(products or {})}[path]
        outputs[path] = (stepped(fundamental, 10) * (wave(500e3, shift) + wave(700e3, shift))
                         + stepped(lower, 10 * slope) * wave(300e3, shift)
                         + stepped(upper, 10 * slope) * wave(900e3, shift) + floor * wave(2.4e6)
                         + stepped(second_order, 20) * (wave(200e3, 1.0) + wave(1.0e6, 2.0)))
    write(folder / "twotone.txt", time, record_columns(rf, outputs))
    return twotone_run(folder, seed, corner)


def iip3_by_hand(pin_dbm, fundamental, product):
    return pin_dbm + (20 * math.log10(fundamental) - 20 * math.log10(product)) / 2


@pytest.fixture(scope="module")
def known_im3(tmp_path_factory):
    return figures(twotone_record(tmp_path_factory.mktemp("twotone"), products={"q": (2e-4, 1e-4)}))


def test_iip3_of_a_known_im3(known_im3):
    assert known_im3["iip3_i_lower_dbm"] == pytest.approx(iip3_by_hand(-25.0, 0.1, 1e-4), abs=0.1)
    assert known_im3["iip3_q_lower_dbm"] == pytest.approx(iip3_by_hand(-25.0, 0.1, 2e-4), abs=0.1)
    assert known_im3["pin_low_dbm"] == pytest.approx(-25.0, abs=1e-6)
    assert known_im3["pin_high_dbm"] == pytest.approx(-15.0, abs=1e-6)
    assert known_im3["im3_slope_i_upper"] == pytest.approx(3.0, abs=1e-6)


def test_iip3_of_a_cubic_is_the_textbook_intercept(tmp_path):
    # y = a1 x + a3 x^3 on a two-tone x as large as each pin tone; the intercept lies at +5 dBm
    a1 = 4.0
    a3 = -a1 / (0.75 * leg(5.0) ** 2)
    time = TWOTONE_TIME
    level = np.where(time > TWOTONE_STEP, leg(-15.0), leg(-25.0))
    first, second = twotone_bench.RF_FREQUENCIES
    rf = level * (np.cos(2 * np.pi * first * time) + np.cos(2 * np.pi * second * time))
    outputs = {}
    for path, (_, _, shift) in IF_PATHS.items():
        x = level * (np.cos(2 * np.pi * 500e3 * time - shift) + np.cos(2 * np.pi * 700e3 * time - shift))
        outputs[path] = a1 * x + a3 * x**3
    write(tmp_path / "twotone.txt", time, record_columns(rf, outputs))

    textbook = 10 * math.log10((4 / 3) * abs(a1 / a3) / 200 / 1e-3)
    assert textbook == pytest.approx(5.0, abs=1e-9)
    assert figures(twotone_run(tmp_path))["iip3_dbm"] == pytest.approx(textbook, abs=0.1)


@pytest.mark.parametrize("slope, accepted", [(1.9, False), (2.1, True), (3.9, True), (4.1, False)])
def test_twotone_refuses_a_slope_far_from_three(tmp_path, slope, accepted):
    done = twotone_record(tmp_path, slope=slope)
    if accepted:
        result = figures(done)
        assert result["im3_slope_q_lower"] == pytest.approx(slope, abs=1e-6)
        assert result["iip3_dbm"] == pytest.approx(iip3_by_hand(-25.0, 0.1, 1e-4), abs=0.1)
    else:
        refused(done, "iip3_dbm")
        assert "rises" in done.stderr


@pytest.mark.parametrize("path", ["i", "q"])
@pytest.mark.parametrize("product", ["lower", "upper"])
def test_iip3_dbm_is_the_worst_product(tmp_path, path, product):
    worst = {"lower": (3e-4, 1e-4), "upper": (1e-4, 3e-4)}[product]
    result = figures(twotone_record(tmp_path, products={path: worst}))
    assert result["iip3_dbm"] == pytest.approx(iip3_by_hand(-25.0, 0.1, 3e-4), abs=0.1)
    assert result["iip3_dbm"] == result[f"iip3_{path}_{product}_dbm"]


@pytest.mark.parametrize("floor, accepted", [(5e-6, True), (2e-5, False)])
def test_twotone_refuses_a_product_near_the_numerical_floor(tmp_path, floor, accepted):
    done = twotone_record(tmp_path, floor=floor)
    if accepted:
        assert figures(done)["iip3_dbm"] == pytest.approx(iip3_by_hand(-25.0, 0.1, 1e-4), abs=0.1)
    else:
        refused(done, "iip3_dbm")
        assert "numerical floor" in done.stderr


@pytest.mark.parametrize("tones_db, accepted", [(0.4, True), (-0.4, True), (0.6, False), (-0.6, False)])
def test_twotone_refuses_unequal_rf_tones(tmp_path, tones_db, accepted):
    done = twotone_record(tmp_path, tones_db=tones_db)
    if accepted:
        assert figures(done)["pin_low_dbm"] == pytest.approx(-25.0 + tones_db / 2, abs=1e-6)
    else:
        refused(done, "iip3_dbm")
        assert "two RF tones" in done.stderr


# the low level's product in dB under the fundamentals, at the floor of tt's nominal runs plus the margin
TWOTONE_SAMPLE_DBC = twotone_bench.FLOOR_DBC_SEEN["tt"]["low"] + twotone_bench.FLOOR_MARGIN_DB


# a sample's even-order bins hold real products, here as large as the IM3, and must not be read as its floor
@pytest.mark.parametrize("margin_db, accepted", [(0.5, True), (-0.5, False)])
def test_twotone_judges_a_sample_by_its_corners_nominal_floor(tmp_path, margin_db, accepted):
    product = 0.1 * 10 ** ((TWOTONE_SAMPLE_DBC + margin_db) / 20)
    done = twotone_record(tmp_path, products={"i": (product, product), "q": (product, product)}, floor=product,
                          seed="8")
    if accepted:
        assert figures(done)["iip3_dbm"] == pytest.approx(iip3_by_hand(-25.0, 0.1, product), abs=0.1)
    else:
        refused(done, "iip3_dbm")
        assert "tt's nominal numerical floor" in done.stderr


def test_twotone_judges_a_nominal_run_by_its_own_floor(tmp_path):
    product = 0.1 * 10 ** ((TWOTONE_SAMPLE_DBC + 0.5) / 20)
    done = twotone_record(tmp_path, products={"i": (product, product), "q": (product, product)}, floor=product)
    refused(done, "iip3_dbm")
    assert "the run's numerical floor" in done.stderr


@pytest.mark.parametrize("corner", ["nokit_corner", ""])
def test_twotone_refuses_a_sample_at_a_corner_without_a_known_floor(tmp_path, corner):
    done = twotone_record(tmp_path, seed="3", corner=corner)
    refused(done, "iip3_dbm")
    assert f"no numerical floor is known for corner {corner!r}" in done.stderr


def test_twotone_takes_a_nominal_run_at_any_corner(tmp_path):
    assert figures(twotone_record(tmp_path, corner="nokit_corner"))["iip3_dbm"] == pytest.approx(
        iip3_by_hand(-25.0, 0.1, 1e-4), abs=0.1)


@pytest.mark.parametrize("seed", [None, "0", "sample", " 3"])
def test_twotone_refuses_a_run_that_is_neither_nominal_nor_a_sample(tmp_path, seed):
    done = twotone_record(tmp_path, seed=seed)
    refused(done, "iip3_dbm")
    assert "SIGNOFF_SEED" in done.stderr


# the taper adds half of each IM2 into the IM3 bin beside it, which a sample's post must take out again
def test_twotone_takes_the_im2_beside_each_product_out_of_a_sample(tmp_path):
    result = figures(twotone_record(tmp_path, second_order=2e-4, seed="5"))
    for name in ("i_lower", "i_upper", "q_lower", "q_upper"):
        assert result[f"iip3_{name}_dbm"] == pytest.approx(iip3_by_hand(-25.0, 0.1, 1e-4), abs=0.05)
        assert result[f"im3_slope_{name}"] == pytest.approx(3.0, abs=0.01)
    assert "floor_low_dbc" not in result


def test_twotone_nominal_run_prints_its_floor(tmp_path):
    result = figures(twotone_record(tmp_path, floor=5e-6))
    assert result["floor_low_dbc"] == pytest.approx(20 * math.log10(5e-6 / 0.1), abs=0.1)
    assert result["floor_high_dbc"] == pytest.approx(20 * math.log10(5e-6 / 0.1) - 10, abs=0.1)


# a symmetric run holds the IM2 at zero, so what the solve finds beside a product is the floor of a sample
def test_twotone_nominal_floor_holds_half_the_im2_beside_a_product(tmp_path):
    result = figures(twotone_record(tmp_path, second_order=1e-5))
    assert result["floor_low_dbc"] == pytest.approx(20 * math.log10(0.5e-5 / 0.1), abs=0.1)
    assert result["floor_high_dbc"] == pytest.approx(20 * math.log10(0.5e-4 / 0.1) - 10, abs=0.1)


def test_twotone_refuses_a_short_record(tmp_path):
    done = twotone_record(tmp_path, stop=20.7e-6)
    refused(done, "iip3_dbm")
    assert "not inside the data" in done.stderr


@pytest.mark.parametrize("seed", ["", "2"])
def test_twotone_refuses_a_missing_file(tmp_path, seed):
    refused(twotone_run(tmp_path, seed), "iip3_dbm")


@pytest.mark.parametrize("seed", ["", "2"])
def test_twotone_refuses_a_garbled_file(tmp_path, seed):
    twotone_record(tmp_path)
    garble(tmp_path / "twotone.txt", 30000)
    refused(twotone_run(tmp_path, seed), "iip3_dbm")


# iip2.py
iip2_bench = bench("iip2")
IIP2_TIME = np.linspace(0.95e-6, 3.0e-6, 10251)
IIP2_FLOOR_DBC = iip2_bench.FLOOR_DBC_SEEN["tt"] + iip2_bench.FLOOR_MARGIN_DB


def iip2_record(folder, i_dbc=-60.0, q_dbc=-60.0, corner="tt", pin_dbm=-15.0, fundamental=0.1):
    """Writes iip2.txt with each path's IM2 at 2 MHz this far under its fundamentals."""
    time = IIP2_TIME
    wave = lambda frequency, shift=0.0: np.cos(2 * np.pi * frequency * time - shift)
    first, second = iip2_bench.RF_FREQUENCIES
    rf = leg(pin_dbm) * (wave(first) + wave(second))
    outputs = {}
    for path, dbc in {"i": i_dbc, "q": q_dbc}.items():
        shift = IF_PATHS[path][2]
        outputs[path] = (fundamental * (wave(500e3, shift) + wave(2.5e6, shift))
                         + fundamental * 10 ** (dbc / 20) * wave(2e6))
    write(folder / "iip2.txt", time, record_columns(rf, outputs))
    return run("iip2.py", folder, corner)


def test_iip2_of_a_known_im2(tmp_path):
    result = figures(iip2_record(tmp_path, i_dbc=-60.0, q_dbc=-55.0))
    assert result["iip2_i_dbm"] == pytest.approx(-15.0 + 60.0, abs=0.1)
    assert result["iip2_q_dbm"] == pytest.approx(-15.0 + 55.0, abs=0.1)
    assert result["pin_dbm"] == pytest.approx(-15.0, abs=1e-6)


@pytest.mark.parametrize("path", ["i", "q"])
def test_iip2_dbm_is_the_lower_path(tmp_path, path):
    result = figures(iip2_record(tmp_path, **{"i_dbc": -60.0, "q_dbc": -60.0, f"{path}_dbc": -50.0}))
    assert result["iip2_dbm"] == pytest.approx(-15.0 + 50.0, abs=0.1)
    assert result["iip2_dbm"] == result[f"iip2_{path}_dbm"]


def test_iip2_refuses_both_products_under_the_floor(tmp_path):
    done = iip2_record(tmp_path, i_dbc=IIP2_FLOOR_DBC - 5, q_dbc=IIP2_FLOOR_DBC - 5)
    refused(done, "iip2_dbm")
    assert "numerical floor" in done.stderr


# a measured product stands over the floor, so its IIP2 lies under the other path's bound, at most on it
@pytest.mark.parametrize("q_dbc", [-60.0, IIP2_FLOOR_DBC + 0.5])
def test_iip2_takes_the_measured_path_when_the_other_is_under_the_floor(tmp_path, q_dbc):
    result = figures(iip2_record(tmp_path, i_dbc=IIP2_FLOOR_DBC - 5, q_dbc=q_dbc))
    assert result["iip2_dbm"] == pytest.approx(-15.0 - q_dbc, abs=0.1)
    assert result["iip2_dbm"] == result["iip2_q_dbm"]
    assert "iip2_i_dbm" not in result


@pytest.mark.parametrize("margin_db, accepted", [(0.5, True), (-0.5, False)])
def test_iip2_takes_a_product_only_over_the_floor(tmp_path, margin_db, accepted):
    dbc = IIP2_FLOOR_DBC + margin_db
    done = iip2_record(tmp_path, i_dbc=dbc, q_dbc=dbc)
    if accepted:
        assert figures(done)["iip2_dbm"] == pytest.approx(-15.0 - dbc, abs=0.1)
    else:
        refused(done, "iip2_dbm")


@pytest.mark.parametrize("corner", ["nokit_corner", ""])
def test_iip2_refuses_a_corner_without_a_known_floor(tmp_path, corner):
    done = iip2_record(tmp_path, corner=corner)
    refused(done, "iip2_dbm")
    assert f"no numerical floor is known for corner {corner!r}" in done.stderr


def test_iip2_refuses_a_missing_file(tmp_path):
    refused(run("iip2.py", tmp_path, "tt"), "iip2_dbm")


def test_iip2_refuses_a_garbled_file(tmp_path):
    iip2_record(tmp_path)
    garble(tmp_path / "iip2.txt", 5000)
    refused(run("iip2.py", tmp_path, "tt"), "iip2_dbm")


# compression.py
compression_bench = bench("compression")
COMPRESSION_TIME = np.linspace(0.45e-6, 4.91e-6, 22301)
LEVELS_DBM = (-30.0, -10.0, -6.0, -4.0, -2.0, 0.0, 2.0)

# the early gain falls 1 dB at -4/3 dBm, a third of the way from -2 to 0 dBm, the late one at 1.5 dBm
EARLY_DB = (12.0, 12.0, 11.9, 11.7, 11.3, 10.4, 9.5)
LATE_DB = (12.0, 12.0, 11.95, 11.8, 11.6, 11.3, 10.9)
FLAT_DB = (12.0, 12.0, 11.9, 11.8, 11.6, 11.4, 11.2)


def compression_record(folder, i_db=EARLY_DB, q_db=LATE_DB, levels_dbm=LEVELS_DBM):
    """Writes compression.txt, each level from the middle of the settling before its window."""
    time = COMPRESSION_TIME
    windows = compression_bench.windows()
    steps = [(stop + start) / 2 for (_, stop), (start, _) in zip(windows, windows[1:])]
    step = np.searchsorted(steps, time)
    pins = np.array([leg(level) for level in levels_dbm])[step]
    columns = {"v(rfp)": pins / 2 * np.cos(2 * np.pi * 917e6 * time),
               "v(rfn)": -pins / 2 * np.cos(2 * np.pi * 917e6 * time)}
    for (name_p, name_n, shift), gains_db in ((IF_PATHS["i"], i_db), (IF_PATHS["q"], q_db)):
        output = pins * 10 ** (np.array(gains_db)[step] / 20) * np.cos(2 * np.pi * 2e6 * time - shift)
        columns[name_p] = 0.7 + output / 2
        columns[name_n] = 0.7 - output / 2
    write(folder / "compression.txt", time, columns)
    return run("compression.py", folder)


@pytest.mark.parametrize("i_db, q_db", [(EARLY_DB, LATE_DB), (LATE_DB, EARLY_DB)], ids=["i_first", "q_first"])
def test_p1db_is_the_path_that_compresses_first(tmp_path, i_db, q_db):
    result = figures(compression_record(tmp_path, i_db=i_db, q_db=q_db))
    early, late = ("i", "q") if i_db == EARLY_DB else ("q", "i")
    assert result[f"p1db_{early}_dbm"] == pytest.approx(-4 / 3, abs=0.05)
    assert result[f"p1db_{late}_dbm"] == pytest.approx(1.5, abs=0.05)
    assert result["p1db_dbm"] == result[f"p1db_{early}_dbm"]
    assert result["cg_first_db"] == pytest.approx(12.0, abs=0.01)


def test_compression_refuses_a_gain_that_never_falls_a_db(tmp_path):
    done = compression_record(tmp_path, q_db=FLAT_DB)
    refused(done, "p1db_dbm")
    assert "falls_by" in done.stderr


@pytest.mark.parametrize("offset_db, accepted", [(0.4, True), (-0.4, True), (0.6, False), (-0.6, False)])
def test_compression_refuses_a_level_off_the_deck(tmp_path, offset_db, accepted):
    levels = list(LEVELS_DBM)
    levels[3] += offset_db
    done = compression_record(tmp_path, levels_dbm=levels)
    if accepted:
        figures(done)
    else:
        refused(done, "p1db_dbm")
        assert "not the deck's -4 dBm" in done.stderr


def test_compression_refuses_a_missing_file(tmp_path):
    refused(run("compression.py", tmp_path), "p1db_dbm")


def test_compression_refuses_a_garbled_file(tmp_path):
    compression_record(tmp_path)
    garble(tmp_path / "compression.txt", 12000)
    refused(run("compression.py", tmp_path), "p1db_dbm")


# gilbert.py
def gilbert_record(folder, qmix=(0.05, 0.045), gilbert=(0.03, 0.034), idd_ma=(2.24, 2.24), rf=0.02):
    """Writes gilbert.txt with the (I, Q) differential IF amplitudes and the supply current of each design."""
    intermediate = np.cos(2 * np.pi * IF_FREQUENCY * TIME)
    radio = np.cos(2 * np.pi * RF_FREQUENCY * TIME)
    columns = {}
    for design, (if_i, if_q), current in (("qmix", qmix, idd_ma[0]), ("gilbert", gilbert, idd_ma[1])):
        columns.update({f"v({design}_ifip)": 0.6 + if_i / 2 * intermediate,
                        f"v({design}_ifin)": 0.6 - if_i / 2 * intermediate,
                        f"v({design}_ifqp)": 0.6 + if_q / 2 * intermediate,
                        f"v({design}_ifqn)": 0.6 - if_q / 2 * intermediate,
                        f"v({design}_rfp)": 0.3 + rf / 2 * radio, f"v({design}_rfn)": 0.3 - rf / 2 * radio,
                        f"i(vdd{design})": np.full_like(TIME, -1e-3 * current)})
    write(folder / "gilbert.txt", TIME, columns)
    return run("gilbert.py", folder)


# qmix is lower in Q and gilbert_ref in I, so the lower path is picked in both orders
def test_gilbert_advantage_of_known_amplitudes(tmp_path):
    result = figures(gilbert_record(tmp_path, qmix=(0.05, 0.045), gilbert=(0.03, 0.034)))
    assert result["qmix_cg_i_db"] == pytest.approx(20 * math.log10(0.05 / 0.02), abs=0.01)
    assert result["qmix_cg_q_db"] == pytest.approx(20 * math.log10(0.045 / 0.02), abs=0.01)
    assert result["gilbert_cg_i_db"] == pytest.approx(20 * math.log10(0.03 / 0.02), abs=0.01)
    assert result["gilbert_cg_q_db"] == pytest.approx(20 * math.log10(0.034 / 0.02), abs=0.01)
    assert result["qmix_cg_db"] == result["qmix_cg_q_db"]
    assert result["gilbert_cg_db"] == result["gilbert_cg_i_db"]
    assert result["cg_advantage_db"] == pytest.approx(20 * math.log10(0.045 / 0.03), abs=0.01)
    assert result["qmix_idd_ma"] == pytest.approx(2.24, abs=1e-6)
    assert result["gilbert_idd_ma"] == pytest.approx(2.24, abs=1e-6)


@pytest.mark.parametrize("idd_ma, accepted", [((2.24 * 1.021, 2.24), False), ((2.24, 2.24 * 1.021), False),
                                              ((2.24 * 1.019, 2.24), True), ((2.24, 2.24 * 1.019), True)],
                         ids=["qmix_over", "gilbert_over", "qmix_within", "gilbert_within"])
def test_gilbert_compares_only_at_equal_current(tmp_path, idd_ma, accepted):
    done = gilbert_record(tmp_path, idd_ma=idd_ma)
    if accepted:
        result = figures(done)
        assert (result["qmix_idd_ma"], result["gilbert_idd_ma"]) == pytest.approx(idd_ma, abs=1e-6)
    else:
        refused(done, "cg_advantage_db")
        assert "qmix_idd_ma" in done.stderr and "gilbert_idd_ma" in done.stderr
        assert "2.10 %" in done.stderr


def test_gilbert_refuses_a_missing_file(tmp_path):
    refused(run("gilbert.py", tmp_path), "cg_advantage_db")


def test_gilbert_refuses_a_garbled_file(tmp_path):
    gilbert_record(tmp_path)
    garble(tmp_path / "gilbert.txt", 20000)
    refused(run("gilbert.py", tmp_path), "cg_advantage_db")


# noise.py
noise_bench = bench("noise")
KT0 = 4 * 1.380649e-23 * 290
STATIC_STEP, RUNNING_STEP = 4e-9, 0.25e-9
NOISE_FREQUENCIES = np.arange(1, 21) * 0.5e6


def bins_of(frequencies, amplitudes, time):
    """A sum of cosines on the record's bins, at phases that differ from bin to bin."""
    return sum(amplitude * np.cos(2 * np.pi * frequency * time + 0.7 * index)
               for index, (frequency, amplitude) in enumerate(zip(frequencies, amplitudes)))


def noise_case(folder, static_db=None, output=None, gain=1.2, segments=2):
    """Files of a noise run whose static records hold densities, on the .noise frequencies, that agree with
    .noise but for static_db {group: dB}, and whose running I and Q outputs hold output (V^2/Hz) on every
    bin from 0.5 to 10 MHz besides the tones, with the upper and lower sidebands' gains gain and gain/2."""
    static_db = static_db or {}
    output = 2 * gain**2 * KT0 * 100 if output is None else output
    shaping = np.sinc(NOISE_FREQUENCIES * STATIC_STEP) ** 4
    density = 1e-16 * np.linspace(1, 2, len(NOISE_FREQUENCIES))
    columns = {"onoise_spectrum": np.sqrt(5 * density)}
    for group, column in noise_bench.GROUPS.items():
        columns[column] = density * 10 ** (-static_db.get(group, 0.0) / 10)
        time = np.arange(8001) * STATIC_STEP
        half = bins_of(NOISE_FREQUENCIES, np.sqrt(density * shaping / (2 * noise_bench.SEGMENT)), time)
        write(folder / f"static_{group}.txt", time, {"v(ifip)": 0.4 + half, "v(ifin)": 0.4 - half})
    names = ["frequency", *columns]
    header = " " + " ".join(name.ljust(15) for name in names)
    np.savetxt(folder / "noise_static.txt", np.column_stack([NOISE_FREQUENCIES, *columns.values()]),
               fmt="% .8e", header=header, comments="")
    np.savetxt(folder / "noise_flicker.txt", [[1e6, output / 100], [2e6, output / 200]], fmt="% .8e",
               header=" frequency       nflicker", comments="")

    time = np.arange(round((0.3e-6 + segments * noise_bench.SEGMENT) / RUNNING_STEP) + 1) * RUNNING_STEP
    emf = 1e-3
    source = emf / 2 * (np.cos(2 * np.pi * noise_bench.USB * time) + np.cos(2 * np.pi * noise_bench.LSB * time))
    noise = [frequency for frequency in np.arange(1, 21) * 0.5e6 if frequency not in (1e6, 5.5e6)]
    waves = {"v(rfsp)": source, "v(rfsn)": -source}
    for path, turn_ in (("i", 0.0), ("q", 1.1)):
        tones = gain * emf * np.cos(2 * np.pi * 1e6 * time + turn_) + gain / 2 * emf * np.cos(2 * np.pi * 5.5e6 * time)
        half = (tones + bins_of(noise, np.full(len(noise), np.sqrt(2 * output / noise_bench.SEGMENT)), time + turn_)) / 2
        waves[f"v(if{path}p)"] = 0.6 + half
        waves[f"v(if{path}n)"] = 0.6 - half
    write(folder / "noise_running.txt", time, waves)


def test_noise_figure_of_a_noiseless_mixer_that_folds_both_sidebands(tmp_path):
    noise_case(tmp_path)
    found = figures(run("noise.py", tmp_path))
    assert found["nf_ssb_db"] == pytest.approx(10 * math.log10(2), abs=0.1)
    assert found["nf_ssb_q_db"] == pytest.approx(10 * math.log10(2), abs=0.1)
    assert found["nf_dsb_db"] == pytest.approx(10 * math.log10(2 / 1.25), abs=0.1)
    assert found["gain_usb_db"] == pytest.approx(20 * math.log10(1.2), abs=1e-3)
    assert found["gain_lsb_db"] == pytest.approx(20 * math.log10(0.6), abs=1e-3)
    assert found["load_flicker_db"] == pytest.approx(10 * math.log10(1.01), abs=1e-3)
    for figure in noise_bench.GROUP_FIGURES.values():
        assert found[f"static_{figure}_db"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("group", ["gsource", "gswitch"])
@pytest.mark.parametrize("apart_db, accepted", [(1.02, False), (-1.02, False), (0.98, True), (-0.98, True)])
def test_noise_stops_when_a_static_group_disagrees_with_noise(tmp_path, group, apart_db, accepted):
    noise_case(tmp_path, static_db={group: apart_db})
    done = run("noise.py", tmp_path)
    if accepted:
        assert figures(done)[f"static_{noise_bench.GROUP_FIGURES[group]}_db"] == pytest.approx(apart_db, abs=0.01)
    else:
        refused(done, "nf_ssb_db")
        assert group in done.stderr


def test_noise_refuses_a_record_one_segment_short(tmp_path):
    noise_case(tmp_path, segments=noise_bench.RUNNING_SEGMENTS - 1)
    done = run("noise.py", tmp_path)
    refused(done, "nf_ssb_db")
    assert "fewer than 2" in done.stderr


@pytest.mark.parametrize("name", ["noise_static.txt", "static_gbias.txt", "noise_running.txt", "noise_flicker.txt"])
def test_noise_refuses_a_missing_file(tmp_path, name):
    noise_case(tmp_path)
    (tmp_path / name).unlink()
    refused(run("noise.py", tmp_path), "nf_ssb_db")


@pytest.mark.parametrize("name", ["noise_static.txt", "static_gload.txt", "noise_running.txt"])
def test_noise_refuses_a_garbled_file(tmp_path, name):
    noise_case(tmp_path)
    garble(tmp_path / name, 5)
    refused(run("noise.py", tmp_path), "nf_ssb_db")


# decks against their scripts
SUFFIXES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
SOURCE = re.compile(r"^(VRF[PN]\d)\s+\S+\s+\S+\s+sin\(0\s+\{(.+?)\}\s+\{(\w+)\}\s+(\S+)\s+0\s+(\S+)\)\s*$",
                    re.MULTILINE)


def spice_number(text):
    number = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[kmunp])?", text.lower())
    assert number, text
    return float(number[1]) * SUFFIXES.get(number[2], 1.0)


def read_deck(name):
    """The numeric parameters, the RF sources as (amplitude, frequency name, delay, phase) and the tran's start
    and stop of a bench deck. A delay tstep(k) is the compression deck's step k."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    parameters = {key: spice_number(value)
                  for line in re.findall(r"^\.param (.*)$", text, re.MULTILINE)
                  for key, value in re.findall(r"(\w+)=([\w.+-]+)(?:\s|$)", line)}

    def delay(text):
        step = re.fullmatch(r"\{tstep\((\d+)\)\}", text)
        if step:
            assert ".param tstep(k)={1u + k*596.5/frf}" in (ROOT / "benches" / f"{name}.sp").read_text()
            return 1e-6 + int(step[1]) * 596.5 / parameters["frf"]
        return spice_number(text)

    sources = {match[1]: (match[2], match[3], delay(match[4]), float(match[5]))
               for match in SOURCE.finditer(text)}
    tran = re.search(r"^tran\s+\S+\s+(\S+)\s+(\S+)", text, re.MULTILINE)
    return parameters, sources, (spice_number(tran[2]), spice_number(tran[1]))


def turn(degrees):
    return (degrees + 180) % 360 - 180


def test_compression_deck_steps_in_phase_between_the_windows():
    parameters, sources, _ = read_deck("compression")
    frequency = parameters["frf"]
    assert frequency == compression_bench.RF_FREQUENCY
    windows = compression_bench.windows()
    for k in range(1, len(windows)):
        _, _, delay, phase = sources[f"VRFP{k}"]
        assert windows[k - 1][1] <= delay + 1e-15
        assert delay + compression_bench.SETTLE == pytest.approx(windows[k][0], abs=1e-15)
        assert turn(phase - 360 * frequency * delay) == pytest.approx(0, abs=0.01)

        # a whole or half period, where the source's held value is zero
        assert turn(2 * phase) == pytest.approx(0, abs=1e-6)
        _, _, delay_n, phase_n = sources[f"VRFN{k}"]
        assert delay_n == delay
        assert turn(phase_n - phase - 180) == pytest.approx(0, abs=0.01)


def test_compression_deck_steps_through_the_scripts_levels():
    _, sources, _ = read_deck("compression")
    levels = []
    for k in range(len(compression_bench.LEVELS_DBM)):
        amplitude = sources[f"VRFP{k}"][0]
        assert sources[f"VRFN{k}"][0] == amplitude
        named = [float(level) for level in re.findall(r"vleg\(([-+\d.]+)\)", amplitude)]
        assert named[1:] == levels[-1:]
        levels.append(named[0])
    assert tuple(levels) == compression_bench.LEVELS_DBM


def test_twotone_deck_steps_in_phase_after_the_low_window():
    parameters, sources, _ = read_deck("twotone")
    step = twotone_bench.WINDOWS["low"][1]
    assert (parameters["f1"], parameters["f2"]) == twotone_bench.RF_FREQUENCIES
    for k, name in ((3, "f1"), (4, "f2")):
        _, frequency_name, delay, phase = sources[f"VRFP{k}"]
        assert frequency_name == name
        assert delay == pytest.approx(step, abs=1e-15)
        assert turn(phase - 360 * parameters[name] * delay) == pytest.approx(0, abs=0.01)
        assert sources[f"VRFN{k}"][1:3] == (name, delay)
        assert turn(sources[f"VRFN{k}"][3] - phase - 180) == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("name, first, last", [
    ("twotone", twotone_bench.WINDOWS["low"][0], twotone_bench.WINDOWS["high"][1]),
    ("iip2", iip2_bench.START, iip2_bench.STOP),
    ("compression", compression_bench.windows()[0][0], compression_bench.windows()[-1][1]),
])
def test_deck_records_every_window(name, first, last):
    start, stop = read_deck(name)[2]
    assert last - 1e-15 <= stop < last + 10e-9
    assert start <= first


# the rf network alone
@pytest.mark.parametrize("name", ["iip2", "twotone", "compression"])
def test_rf_sources_put_no_offset_across_the_pins(tmp_path, name):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    stop = read_deck(name)[2][1]
    network = [line for line in text.splitlines() if re.match(r"\.param |VRF|RS[PN] |RTRF ", line)]
    (tmp_path / "pins.cir").write_text("\n".join([f"rf sources of {name}.sp", *network, ".control",
                                                  "set wr_singlescale", "set wr_vecnames",
                                                  f"tran 0.1n {stop:g} 0 0.1n", "wrdata pins.txt v(rfp) v(rfn)",
                                                  ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", "pins.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr

    # the tones average to well under a millivolt over each microsecond
    waves = measure.read(tmp_path / "pins.txt")
    for start in np.arange(0, stop - 1e-6, 1e-6):
        offset = measure.mean(waves.time, waves["v(rfp)"] - waves["v(rfn)"], start, start + 1e-6)
        assert abs(offset) < 1e-3, f"{offset * 1e3:.1f} mV across the pins from {start * 1e6:g} us"
