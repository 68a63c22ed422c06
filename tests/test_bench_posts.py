import math
import os
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from conftest import ROOT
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


def run(script, folder):
    return subprocess.run([sys.executable, f"benches/{script}"], cwd=ROOT, capture_output=True, text=True,
                          timeout=120, env={**os.environ, "SIGNOFF_DIR": str(folder)})


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def refused(done, figure):
    assert done.returncode != 0
    assert any(line.startswith("Error:") for line in done.stderr.splitlines()), done.stderr
    assert f"{figure} =" not in done.stdout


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
def bias(folder, m1_p, m1_n, m3_p, m3_n):
    """Writes bias_op.txt with each M1 and M3 side off its design current by the given percentage."""
    values = sizes.read(ROOT / sizes.NAME)
    time = np.linspace(0.75e-6, 1e-6, 251)
    level = lambda value: np.full_like(time, value)

    # the reference settles from 60 uA to 40 uA at 0.78 us, before the window
    reference = np.where(time < 0.78e-6, 60e-6, 40e-6)
    m1 = 40e-6 * values["m1_w"] / values["ref_w"]
    m3 = m1 * values["i_m3"] / values["i_m1"]
    columns = {"i(vdd)": level(-2.3e-3), "v(vdd)": level(1.2), "v(xdut.vlocm)": level(0.9),
               "v(xdut.vgm)": level(0.55), "v(xdut.vaux)": level(0.5), "v(xdut.dp)": level(0.4),
               "v(xdut.dn)": level(0.4), "v(xdut.rd)": level(0.4),
               "i_m1p": level(m1 * (1 + m1_p / 100)), "i_m1n": level(m1 * (1 + m1_n / 100)),
               "i_m3p": level(m3 * (1 + m3_p / 100)), "i_m3n": level(m3 * (1 + m3_n / 100)), "i_ref": reference}
    for name in ("n1_mirror", "vlocm_amp", "vlocm_tail", "rc_mirror", "rc_cascode"):
        columns[f"{name}_margin"] = level(0.1)
    write(folder / "bias_op.txt", time, columns)
    return run("bias_op.py", folder)


@pytest.mark.parametrize("m1_p, m1_n, expected", [(5, -1, 5), (-5, 1, -5), (1, -5, -5), (-1, 5, 5)])
def test_bias_error_is_the_larger_side_signed(tmp_path, m1_p, m1_n, expected):
    result = figures(bias(tmp_path, m1_p, m1_n, m3_p=2, m3_n=-3))
    assert result["m1_error_pct"] == pytest.approx(expected, abs=0.01)
    assert result["m3_error_pct"] == pytest.approx(-3, abs=0.01)


def test_bias_refuses_a_missing_file(tmp_path):
    refused(run("bias_op.py", tmp_path), "m1_error_pct")


# wake.py
WAKE_TIME = np.concatenate((np.arange(0, 2.45e-6, 1e-9), np.arange(2.45e-6, 3e-6, STEP), [3e-6]))
WAKE_CASES = tomllib.loads((ROOT / "tests/cases/wake/cases.toml").read_text())


def wake_record(folder, wakes=True, pd_falls=True, asleep_db=-40.0, bump_db=0.0, bump_at_us=1.8, final=0.04,
                rf=0.0141, dc_fraction=0.0, refused=None, t_wake_us=None, miss=None):
    """Writes wake.txt; the envelope follows cases.toml, and I and Q are in quadrature at 500 kHz."""
    time = WAKE_TIME
    micro = time * 1e6
    asleep = time < 0.2e-6 + 0.5e-9
    ramp = np.clip(-10 + 10 * (micro - 0.2), -10, 0)
    bump = bump_db * np.clip(1 - abs(micro - bump_at_us) / 0.2, 0, None)
    level = np.where(asleep, asleep_db, ramp + bump) if wakes else np.full_like(time, asleep_db)
    envelope = final * 10 ** (level / 20)
    phase = 2 * np.pi * IF_FREQUENCY * time
    steady = lambda value: np.full_like(time, value)

    # a differential DC offset that grows with the gain, equal on I and Q
    in_phase = envelope * (np.cos(phase) + dc_fraction / 2 ** 0.5)
    quadrature = envelope * (np.sin(phase) + dc_fraction / 2 ** 0.5)
    columns = {"v(pd)": np.where(asleep, 1.2, 0.0) if pd_falls else steady(1.2),
               "v(ifip)": 0.6 + in_phase / 2, "v(ifin)": 0.6 - in_phase / 2,
               "v(ifqp)": 0.6 + quadrature / 2, "v(ifqn)": 0.6 - quadrature / 2,
               "v(rfp)": 0.3 + rf / 2 * np.cos(2 * np.pi * RF_FREQUENCY * time),
               "v(rfn)": 0.3 - rf / 2 * np.cos(2 * np.pi * RF_FREQUENCY * time),
               "v(xdut.dp)": steady(0.3), "v(xdut.dn)": steady(0.3), "v(xdut.rc)": steady(0.9),
               "v(xdut.rd)": steady(0.3)}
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


@pytest.mark.parametrize("collector, emitter", [("v(ifqn)", "v(xdut.dp)"), ("v(xdut.rc)", "v(xdut.rd)")])
def test_vce_max_is_the_worst_switch(tmp_path, collector, emitter):
    columns = wake_record(tmp_path)
    moment = np.argmin(abs(WAKE_TIME - 2.2e-6))
    columns[collector][moment] += 0.5
    columns[emitter][moment] -= 0.4
    write(tmp_path / "wake.txt", WAKE_TIME, columns)
    peak = 1.2 if collector == "v(ifqn)" else 1.5
    assert figures(run("wake.py", tmp_path))["vce_max_v"] == pytest.approx(peak, abs=0.03)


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
    keep = WAKE_TIME < 2.9e-6
    write(tmp_path / "wake.txt", WAKE_TIME[keep], {name: values[keep] for name, values in columns.items()})
    refused(run("wake.py", tmp_path), "t_wake_us")


def test_wake_refuses_a_missing_file(tmp_path):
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
