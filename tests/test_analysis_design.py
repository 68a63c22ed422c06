import pytest

from henquad.analysis import budget, corners, devices, reference, sizes, theta
from henquad.analysis.report import design_from
from conftest import ROOT

STEP = 5e-3


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    folder = tmp_path_factory.mktemp("design")
    every = corners.load()
    curves = theta.sweep(every, folder / "theta", STEP)
    diodes = reference.sweep(every, folder / "reference", gate_step=2 * STEP)
    characterised = devices.characterise(every, folder / "devices", STEP)
    analysis = budget.Budget(every, curves, diodes, characterised)
    design = design_from(sizes.read(ROOT / sizes.NAME))
    return analysis.rows(design)


def test_committed_sizes_meet_the_supply_and_gain_budgets(rows):
    assert max(row.supply for row in rows.values()) <= 2.85e-3
    assert min(row.gain_db for row in rows.values()) >= 6.5


def test_committed_sizes_keep_the_drain_and_the_switches(rows):
    assert min(row.headroom.drain_low for row in rows.values()) >= 0.245
    assert min(row.headroom.alpha for row in rows.values()) >= 0.99
    assert max(row.headroom.vbc for row in rows.values()) <= 0.505


def test_committed_sizes_wake_in_time(rows):
    assert max(row.wake for row in rows.values()) <= 1.05e-6


@pytest.mark.xfail(strict=True, reason="miss: analysis_vlocm_room VLOCM sits 0.07 V under VDD at ss_low_passives "
                   "and 0.09 V at ss_cold, less than the 0.2 V that a PMOS source needs")
def test_committed_sizes_leave_room_for_the_vlocm_source(rows):
    assert min(row.headroom.vlocm_room for row in rows.values()) >= 0
