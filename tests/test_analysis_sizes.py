import math

import pytest

from henquad.analysis import corners, mgtr, sizes
from conftest import ROOT


def values():
    return {name: 1.0 for name, *_ in sizes.FIELDS} | {"m1_w": 24e-6, "m1_ng": 12, "i_m1": 0.946e-3, "vgm_tt": 0.6894, "ref_w": 1e-6}


def test_sizes_survive_a_round_trip(tmp_path):
    path = tmp_path / "sizes.spice"
    sizes.write(values(), path)
    read = sizes.read(path)
    assert read["m1_w"] == pytest.approx(24e-6)
    assert read["m1_ng"] == 12
    assert read["i_m1"] == pytest.approx(0.946e-3)
    assert read["vgm_tt"] == pytest.approx(0.6894)
    assert ".param m1_w=24u" in path.read_text()


def test_committed_sizes_file_reads():
    read = sizes.read(ROOT / sizes.NAME)
    assert read["m1_ng"] * 2e-6 == pytest.approx(read["m1_w"])
    assert 0 < read["i_m3"] < read["i_m1"]
    assert read["sw_instances"] == 4


@pytest.mark.parametrize("line, message", [
    (".param m1_w=24", "should end in 'u'"),
    (".param m1_x=24u", "unknown size"),
    (".param m1_w=twenty", "cannot read"),
    ("m1_w=24u", "cannot read"),
])
def test_garbled_sizes_are_refused(tmp_path, line, message):
    path = tmp_path / "sizes.spice"
    sizes.write(values(), path)
    text = path.read_text().replace(".param m1_w=24u", line)
    path.write_text(text)
    with pytest.raises(sizes.SizesError, match=message):
        sizes.read(path)


def test_missing_size_and_file_are_refused(tmp_path):
    with pytest.raises(sizes.SizesError, match="cannot read"):
        sizes.read(tmp_path / "none.spice")
    short = values()
    del short["ref_w"]
    with pytest.raises(sizes.SizesError, match="no value for ref_w"):
        sizes.write(short, tmp_path / "sizes.spice")
    path = tmp_path / "sizes.spice"
    sizes.write(values(), path)
    path.write_text(path.read_text().replace(".param ref_w=1u\n", ""))
    with pytest.raises(sizes.SizesError, match="lacks ref_w"):
        sizes.read(path)


def test_gate_coupling_follows_the_capacitive_divider(tmp_path):
    tt = corners.by_name(corners.load())["tt"]
    small, large = 0.25e-12, 1e-12
    side = lambda value: math.sqrt(value / 1.5e-3)
    networks = [("A", 24e-6, 12, 0.69, side(large), 6.1e-6), ("B", 24e-6, 12, 0.69, side(small), 6.1e-6)]
    result = mgtr.coupling(tt, networks, tmp_path / "coupling")

    # 1/coupling - 1 is the gate's capacitance over the coupling capacitor's, so a quarter of the capacitor gives
    # four times as much; the 20 kohm bias resistor and the cap's perimeter move it by a few percent
    excess = {name: 1 / value - 1 for name, value in result.items()}
    assert 0.9 < result["A"] < 1 and result["B"] < result["A"]
    assert excess["B"] / excess["A"] == pytest.approx(4.0, rel=0.15)
