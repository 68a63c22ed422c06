import dataclasses
import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from henquad.analysis import corners, devices, spice
from henquad.analysis.devices import DeviceError

STEP = 5e-3
SWITCH_SHARE = 0.25e-3
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def models():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def between(text, start, end):
    match = re.search(rf"^{start}\s*$(.*?)^{end}\s*$", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    assert match, f"no block from {start!r} to {end!r} in the kit"
    return match.group(1)


def number(text, pattern):
    match = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
    assert match, f"the kit has no line matching {pattern!r}"
    return float(match.group(1).replace(" ", ""))


def sheet(kind):
    section = between((models() / "cornerRES.lib").read_text(), r"\.LIB res_typ", r"\.ENDL res_typ")
    return number(section, rf"^\s*\.param\s+rsh_{kind}\s*=\s*([0-9.eE+-]+)\s*$")


def resistor_card(kind):
    return between((models() / "resistors_mod.lib").read_text(), rf"\.subckt {kind} 1 2 bn", rf"\.ends {kind}")


def drawn_square(kind, width):
    # the kit moves the width in its subcircuit (in metres) and again by xw (in micrometres) in its card
    card = resistor_card(kind)
    offset = number(card, r"^\+weff\s*=\s*w\s*([+-]\s*[0-9.eE+-]+)")
    xw = number(card, r"^\+xw\s*=\s*([+-]?[0-9.eE+-]+)") * 1e-6
    return sheet(kind) * width / (width + offset + xw)


def cmim_card():
    text = (models() / "capacitors_mod.lib").read_text()
    line = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*)\)", text, re.IGNORECASE | re.MULTILINE)
    assert line, "no cmim_core card in capacitors_mod.lib"
    area = re.search(r"\bCJ\s*=\s*(\w+)", line.group(1), re.IGNORECASE)
    perimeter = re.search(r"\bCJSW\s*=\s*([0-9.eE+-]+)", line.group(1), re.IGNORECASE)
    assert area and perimeter, f"cmim_core lacks CJ or CJSW: {line.group(1)}"
    section = between((models() / "cornerCAP.lib").read_text(), r"\.LIB cap_typ", r"\.ENDL cap_typ")
    per_square_micron = number(section, rf"^\s*\.param\s+{area.group(1)}\s*=\s*([0-9.eE+-]+)\s*$")
    return per_square_micron * 1e12, float(perimeter.group(1)) * 1e6


def resistor_corner(res):
    return corners.Corner(f"tt_res_{res}", "tt", res, "typ", "typ", 1.2, 27.0)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("devices")
    chosen = [corner for corner in corners.load() if corner.ci] + [resistor_corner("wcs"), resistor_corner("bcs")]
    return folder, chosen, devices.characterise(chosen, folder, step=STEP)


def corner_named(measured, name):
    _, chosen, _ = measured
    return next(corner for corner in chosen if corner.name == name)


def plots_of(measured, name):
    folder, _, _ = measured
    return [spice.read_raw(Path(task[1]) / f"{task[2]}.raw", task[3])
            for task in devices.tasks(corner_named(measured, name), folder, STEP)]


# npn13G2

def test_vbe_per_decade_is_near_one_thermal_voltage(measured):
    tt = measured[2]["tt"]
    thermal = BOLTZMANN * (27 + 273.15) / CHARGE
    ideality = (tt.vbe(1e-4) - tt.vbe(1e-5)) / (thermal * math.log(10))
    assert 0.9 < ideality < 1.15


def test_vbe_is_lower_when_hot(measured):
    result = measured[2]
    assert result["ff_hot"].vbe(SWITCH_SHARE) < result["tt"].vbe(SWITCH_SHARE) < result["ss_cold"].vbe(SWITCH_SHARE)


def test_beta_agrees_with_alpha_of_the_grid(measured):
    tt = measured[2]["tt"]
    beta = tt.beta(SWITCH_SHARE)
    emitter = SWITCH_SHARE * (1 + 1 / beta)
    alpha = tt.alpha(emitter, tt.vbe(emitter) - devices.VCE)
    assert beta > 1
    assert alpha / (1 - alpha) == pytest.approx(beta, rel=0.01)


def test_alpha_of_a_conducting_switch(measured):
    tt = measured[2]["tt"]
    assert tt.alpha(SWITCH_SHARE, 0.5) > 0.99


def test_alpha_falls_as_the_collector_saturates(measured):
    tt = measured[2]["tt"]
    values = [tt.alpha(SWITCH_SHARE, vbc) for vbc in (0.5, 0.6, 0.7)]
    assert values[0] > values[1] > values[2]


def test_alpha_between_grid_lines_lies_between_them(measured):
    tt = measured[2]["tt"]
    low, high = tt.alpha(SWITCH_SHARE, 0.6), tt.alpha(SWITCH_SHARE, 0.65)
    assert high < tt.alpha(SWITCH_SHARE, 0.625) < low


def test_currents_outside_the_sweep_are_refused(measured):
    hbt = measured[2]["tt"].hbt
    top, bottom = hbt.ie[-1], hbt.ie[0]
    hbt.vbe(top)
    hbt.vbe(bottom)
    for current in (top * 1.001, bottom * 0.999, 0.0, -SWITCH_SHARE):
        with pytest.raises(DeviceError, match="outside the swept"):
            hbt.vbe(current)
    hbt.beta(hbt.ic[-1])
    with pytest.raises(DeviceError, match="outside the swept"):
        hbt.beta(hbt.ic[-1] * 1.001)
    with pytest.raises(DeviceError, match="outside the swept"):
        hbt.alpha(hbt.grid_ie[-1, -1] * 1.001, devices.VBC_RANGE[1])


def test_vbc_outside_the_sweep_is_refused(measured):
    tt = measured[2]["tt"]
    low, high = devices.VBC_RANGE
    tt.alpha(SWITCH_SHARE, low)
    tt.alpha(SWITCH_SHARE, high)
    for vbc in (low - 1e-6, high + 1e-6):
        with pytest.raises(DeviceError, match="Vbc .* outside"):
            tt.alpha(SWITCH_SHARE, vbc)


def test_beta_below_one_is_refused(measured):
    hbt = measured[2]["tt"].hbt
    weak = dataclasses.replace(hbt, ib=hbt.ic * 2)
    with pytest.raises(DeviceError, match="not physical"):
        weak.beta(SWITCH_SHARE)
    plots = plots_of(measured, "tt")
    plots[0][0]["i(vb)"] = plots[0][0]["i(vb)"] * 2000
    with pytest.raises(DeviceError, match="beta above 1"):
        devices.parse(corner_named(measured, "tt"), plots, STEP)


def test_swapped_current_sign_is_refused(measured):
    plots = plots_of(measured, "tt")
    plots[0][0]["i(ve)"] = -plots[0][0]["i(ve)"]
    with pytest.raises(DeviceError, match="never reaches"):
        devices.parse(corner_named(measured, "tt"), plots, STEP)
    plots = plots_of(measured, "tt")
    plots[1][0]["i(vbc)"] = -plots[1][0]["i(vbc)"]
    with pytest.raises(DeviceError, match="not between 0 and 1"):
        devices.parse(corner_named(measured, "tt"), plots, STEP)


# rppd and rhigh

def test_rppd_sheet_resistance_at_tt(measured):
    rppd = measured[2]["tt"].resistors["rppd"]
    assert rppd.rsquare == pytest.approx(sheet("rppd"), rel=0.10)
    assert rppd.rsquare == pytest.approx(drawn_square("rppd", 2e-6), rel=0.01)


def test_rhigh_sheet_resistance_at_tt(measured):
    # the kit's rhigh is 0.08 um narrower than drawn, so a drawn square at 0.5 um is 19 % above rsh_rhigh
    rhigh = measured[2]["tt"].resistors["rhigh"]
    assert rhigh.rsquare == pytest.approx(drawn_square("rhigh", 0.5e-6), rel=0.01)


def test_end_resistance_at_tt(measured):
    for kind, (width, _) in devices.RESISTORS.items():
        ends = 2 * number(resistor_card(kind), r"^\+rzspec\s*=\s*([0-9.eE+-]+)") / width
        assert measured[2]["tt"].resistors[kind].rend == pytest.approx(ends, rel=0.02)


def test_resistance_of_a_load(measured):
    tt = measured[2]["tt"]
    rppd = tt.resistors["rppd"]
    assert tt.rppd(5e-6) == pytest.approx(rppd.rsquare * 2.5 + rppd.rend)
    assert tt.rppd(4e-6) == pytest.approx(rppd.resistances[1], rel=1e-3)
    assert tt.rhigh(8e-6) == pytest.approx(tt.resistors["rhigh"].resistances[2], rel=1e-3)


def test_resistor_corners_order(measured):
    result = measured[2]
    for kind in devices.RESISTORS:
        wcs = result["tt_res_wcs"].resistors[kind].rsquare
        typ = result["tt"].resistors[kind].rsquare
        bcs = result["tt_res_bcs"].resistors[kind].rsquare
        assert wcs > typ > bcs
        assert not bcs > typ
        assert not typ > wcs
    assert result["ss_cold"].rppd(4e-6) > result["ff_hot"].rppd(4e-6)
    assert not result["ff_hot"].rppd(4e-6) > result["ss_cold"].rppd(4e-6)


def test_resistor_width_and_length_are_checked(measured):
    tt = measured[2]["tt"]
    tt.rppd(4e-6, w=2e-6)
    with pytest.raises(DeviceError, match="w = 2 um only"):
        tt.rppd(4e-6, w=1e-6)
    with pytest.raises(DeviceError, match="w = 0.5 um only"):
        tt.rhigh(4e-6, w=1e-6)
    with pytest.raises(DeviceError, match="not positive"):
        tt.rppd(0.0)


def test_unphysical_resistance_is_refused(measured):
    plots = plots_of(measured, "tt")
    plots[2][0]["i(vrppd0)"] = -plots[2][0]["i(vrppd0)"]
    with pytest.raises(DeviceError, match="not positive"):
        devices.parse(corner_named(measured, "tt"), plots, STEP)
    plots = plots_of(measured, "tt")
    plots[2][0]["i(vrhigh3)"] = plots[2][0]["i(vrhigh3)"] * 1.05
    with pytest.raises(DeviceError, match="not a line"):
        devices.parse(corner_named(measured, "tt"), plots, STEP)


# cap_cmim

def test_cmim_area_and_perimeter_at_tt(measured):
    carea, cperim = cmim_card()
    cmim = measured[2]["tt"].capacitor
    assert cmim.carea == pytest.approx(carea, rel=0.10)
    assert cmim.cperim == pytest.approx(cperim, rel=0.10)
    assert measured[2]["tt"].cmim(10e-6, 20e-6) == pytest.approx(carea * 200e-12 + cperim * 60e-6, rel=0.01)


def test_cmim_follows_the_cap_corner(measured):
    result = measured[2]
    assert result["ss_cold"].capacitor.carea > result["tt"].capacitor.carea > result["ff_hot"].capacitor.carea


def test_swapped_capacitor_current_is_refused(measured):
    plots = plots_of(measured, "tt")
    plots[3][0]["i(vc2)"] = np.conj(plots[3][0]["i(vc2)"])
    with pytest.raises(DeviceError, match="capacitance is not positive"):
        devices.parse(corner_named(measured, "tt"), plots, STEP)
    with pytest.raises(DeviceError, match="not a plate"):
        measured[2]["tt"].cmim(0.0, 10e-6)


# result files

def fake_run(write):
    def run(deck, folder, name, points):
        Path(folder).mkdir(parents=True, exist_ok=True)
        path = Path(folder) / f"{name}.raw"
        write(path)
        return spice.read_raw(path, points)
    return run


def test_missing_result_file_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(lambda path: None))
    with pytest.raises(spice.SimulationError, match="no result file"):
        devices.characterise(corners.load()[:1], tmp_path, step=STEP)


def test_garbled_result_file_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(lambda path: path.write_bytes(b"Title: x\nNo. Variables: two\n\x00\x17\x99")))
    with pytest.raises(spice.SimulationError):
        devices.characterise(corners.load()[:1], tmp_path, step=STEP)


def shorten(source, target, count):
    data = source.read_bytes()
    head, body = data.split(b"Binary:\n", 1)
    total = int(re.search(rb"No\. Points:\s*(\d+)", head).group(1))
    variables = int(re.search(rb"No\. Variables:\s*(\d+)", head).group(1))
    assert len(body) == total * variables * 8
    head = re.sub(rb"No\. Points:\s*\d+", b"No. Points: %d" % count, head)
    target.write_bytes(head + b"Binary:\n" + body[:count * variables * 8])


def test_sweep_cut_short_is_refused(measured, tmp_path):
    folder, _, _ = measured
    task = devices.tasks(corner_named(measured, "tt"), folder, STEP)[0]
    short = tmp_path / "vbe.raw"
    shorten(Path(task[1]) / "vbe.raw", short, task[3][0] // 2)
    assert len(spice.read_raw(short)[0]["v(b)"]) == task[3][0] // 2
    with pytest.raises(spice.SimulationError, match="points, not"):
        spice.read_raw(short, task[3])

    plots = plots_of(measured, "tt")
    plots[1][0] = {name: values[:-1] for name, values in plots[1][0].items()}
    with pytest.raises(DeviceError, match="points, not"):
        devices.parse(corner_named(measured, "tt"), plots, STEP)


def test_missing_vector_and_moved_sweep_are_refused(measured):
    plots = plots_of(measured, "tt")
    del plots[1][0]["i(ve)"]
    with pytest.raises(DeviceError, match="no vector i\\(ve\\)"):
        devices.parse(corner_named(measured, "tt"), plots, STEP)
    plots = plots_of(measured, "tt")
    plots[1][0]["v(c)"] = plots[1][0]["v(c)"] + 0.01
    with pytest.raises(DeviceError, match="Vbc of the grid"):
        devices.parse(corner_named(measured, "tt"), plots, STEP)


def test_step_must_divide_the_sweep():
    assert devices.sweep_points(1e-3) == (601, 131)
    assert devices.sweep_points(STEP) == (121, 27)
    with pytest.raises(DeviceError, match="does not divide"):
        devices.sweep_points(7e-3)
    with pytest.raises(DeviceError, match="does not divide"):
        devices.sweep_points(0.0)
