import klayout.db as db
import pytest

from henquad.primitives.hbt import check_size
from conftest import build_switch_quad
from layout_geometry import measures, net, texts

QUADRANTS = {1: (-1, 1), 2: (1, 1), 3: (1, -1), 4: (-1, -1)}


@pytest.mark.parametrize("nx", [1, 10])
def test_nx_at_the_limits_is_accepted(nx):
    check_size(nx, 4)


@pytest.mark.parametrize("nx", [0, 11, 2.0, "2"])
def test_nx_past_the_limits_is_refused(nx):
    with pytest.raises(ValueError, match="Nx must be an integer from 1 to 10"):
        check_size(nx, 4)


def test_a_switch_without_instances_is_refused():
    check_size(2, 1)
    with pytest.raises(ValueError, match="at least one npn13G2 instance"):
        check_size(2, 0)


@pytest.mark.parametrize("definition,accepted", [("nx=10", True), ("nx=11", False),
                                                 ("nx=1", True), ("nx=0", False), ("instances=0", False)])
def test_layout_script_checks_its_sizes(tmp_path, definition, accepted):
    done, output = build_switch_quad(tmp_path, definition)
    assert (done.returncode == 0) == accepted, done.stderr
    assert output.exists() == accepted
    if not accepted:
        assert "switch_quad:" in done.stderr


def test_every_port_is_labelled_on_metal(switch_quad_gds):
    labelled = set(texts(switch_quad_gds, "Metal2.pin")) | set(texts(switch_quad_gds, "Metal1.pin"))
    assert labelled == {"E", "B1", "B2", "B3", "B4", "C1", "C2", "C3", "C4", "VSS", "VDD"}


def test_collector_and_base_paths_are_equal(switch_quad_gds):
    pins = texts(switch_quad_gds, "Metal2.pin")
    for terminal in ("C", "B"):
        paths = [measures(net(switch_quad_gds, pins[f"{terminal}{number}"])) for number in QUADRANTS]
        assert paths[0][4] > 0
        assert all(path == paths[0] for path in paths), paths


def test_emitter_paths_are_equal(switch_quad_gds):
    emitter = net(switch_quad_gds, texts(switch_quad_gds, "Metal2.pin")["E"])
    big = 10 ** 9
    paths = []
    for sx, sy in QUADRANTS.values():
        quadrant = db.Region(db.Box(min(0, sx * big), min(0, sy * big), max(0, sx * big), max(0, sy * big)))
        paths.append(measures({layer: shapes & quadrant for layer, shapes in emitter.items()}))
    assert paths[0][4] > 0
    assert all(path == paths[0] for path in paths), paths


def test_collector_nets_are_apart(switch_quad_gds):
    pins = texts(switch_quad_gds, "Metal2.pin")
    nets = [net(switch_quad_gds, pins[f"C{number}"])["Metal1"] for number in QUADRANTS]
    for first in range(4):
        for second in range(first + 1, 4):
            assert (nets[first] & nets[second]).is_empty()
