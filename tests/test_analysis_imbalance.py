import os
from pathlib import Path

import numpy as np
import pytest

from henquad.analysis import imbalance

QAREA = ".param qarea='agauss(1, 0.1, (mm_ok != 1 ? 0 : 1))'"
LOAD_SIGMA = 0.005


def test_area_sigma_is_read_from_the_kit():
    assert imbalance.area_sigma() == pytest.approx(0.1)


def test_missing_mismatch_file_is_refused(tmp_path):
    with pytest.raises(ValueError, match="is missing"):
        imbalance.area_sigma(tmp_path / imbalance.HBT_MISMATCH)


@pytest.mark.parametrize("line, message", [
    ("", "no agauss"),
    (".param qarea='agauss(1, 0.1)'", "2 arguments"),
    (".param qarea='agauss(1, ten, 1)'", "as a number"),
    (".param qarea='agauss(1, 0.1, (mm_ok != 1 ? 0 : x))'", "as a number"),
])
def test_garbled_qarea_line_is_refused(tmp_path, line, message):
    kit_file = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models" / imbalance.HBT_MISMATCH
    text = kit_file.read_text(errors="replace")
    assert QAREA in text
    path = tmp_path / imbalance.HBT_MISMATCH
    path.write_text(text.replace(QAREA, line))
    with pytest.raises(ValueError, match=message):
        imbalance.area_sigma(path)


def test_simulated_area_spread_agrees_with_the_kit(tmp_path):
    sample = imbalance.measure_area(tmp_path)
    error = 0.1 / np.sqrt(2 * sample.count)
    assert abs(sample.sigma - imbalance.area_sigma()) < 3 * error


def test_load_spread_follows_the_seed(tmp_path):
    first = imbalance.measure_load(tmp_path / "first", count=50, seed=1)
    again = imbalance.measure_load(tmp_path / "again", count=50, seed=1)
    other = imbalance.measure_load(tmp_path / "other", count=50, seed=2)
    assert first == again
    assert first.sigma != other.sigma
    assert 0.001 < first.sigma < 0.02


def test_sigma_falls_as_the_root_of_the_instances():
    one = imbalance.monte_carlo(1, 0.1, 0, count=5000)
    four = imbalance.monte_carlo(4, 0.1, 0, count=5000)
    assert one.amplitude_db.sigma / four.amplitude_db.sigma == pytest.approx(2, rel=0.15)


def test_propagation_agrees_with_monte_carlo():
    sampled = imbalance.monte_carlo(4, imbalance.area_sigma(), LOAD_SIGMA)
    amplitude, phase = imbalance.propagate(4, imbalance.area_sigma(), LOAD_SIGMA)
    assert amplitude == pytest.approx(sampled.amplitude_db.sigma, rel=0.1)

    # the phase error is second order in the areas, so its first-order sigma vanishes
    assert phase < 1e-6
    assert sampled.phase_error_deg.sigma < 0.01


def test_load_spread_matches_a_hand_calculation():
    load = 700.0
    sampled = imbalance.monte_carlo(4, 0, LOAD_SIGMA, load=load)

    # each output sees (R+ + R-) in parallel with the 10 kohm IF load
    share = imbalance.IF_LOAD / (2 * load + imbalance.IF_LOAD)
    assert sampled.amplitude_db.sigma == pytest.approx(20 / np.log(10) * share * LOAD_SIGMA, rel=0.03)


def test_outputs_agree_with_time_domain_mixing():
    random = np.random.default_rng(3)
    areas = 1 + 0.3 * random.standard_normal(8)
    loads = 700 * (1 + 0.05 * random.standard_normal(4))
    i, q = imbalance.outputs(areas, loads)

    # RF one IF cycle below the LO over the window, so the IF phasors keep the LO's I to Q phase
    periods, steps = 16, 64
    time = np.arange(periods * steps) / steps
    drive = imbalance.RATIO * np.cos(2 * np.pi * time[None, :] - np.pi / 2 * np.arange(4)[:, None])
    weight = np.exp(drive)
    share_p = areas[:4, None] * weight / (areas[:4, None] * weight).sum(axis=0)
    share_n = areas[4:, None] * weight / (areas[4:, None] * weight).sum(axis=0)
    rf = np.cos(2 * np.pi * time * (periods - 1) / periods)
    drain_p, drain_n = 1 + rf, 1 - rf
    collector = {
        "IFIP": drain_p * share_p[0] + drain_n * share_n[2],
        "IFQP": drain_p * share_p[1] + drain_n * share_n[3],
        "IFIN": drain_p * share_p[2] + drain_n * share_n[0],
        "IFQN": drain_p * share_p[3] + drain_n * share_n[1],
    }

    def phasor(plus, minus, load_plus, load_minus):
        bridge = 1 / imbalance.IF_LOAD
        conductance = np.array([[1 / load_plus + bridge, -bridge], [-bridge, 1 / load_minus + bridge]])
        voltage = np.linalg.solve(conductance, -np.vstack([collector[plus], collector[minus]]))
        return np.fft.fft(voltage[0] - voltage[1])[1]

    i_time = phasor("IFIP", "IFIN", loads[0], loads[1])
    q_time = phasor("IFQP", "IFQN", loads[2], loads[3])
    assert abs(imbalance.phase_error_deg(i, q)) > 0.05
    assert imbalance.amplitude_db(i, q) == pytest.approx(imbalance.amplitude_db(i_time, q_time), abs=1e-6)
    assert imbalance.phase_error_deg(i, q) == pytest.approx(imbalance.phase_error_deg(i_time, q_time), abs=1e-6)


def test_zero_sigma_gives_zero_imbalance():
    result = imbalance.monte_carlo(4, 0, 0, count=100)
    for spread in (result.amplitude_db, result.phase_error_deg):
        assert abs(spread.mean) < 1e-9
        assert spread.sigma < 1e-9
        assert spread.worst < 1e-9


@pytest.mark.parametrize("mean, sigma, expected", [
    (0.2, 0.01, 0.23),
    (-0.2, 0.01, 0.23),
    (0.01, 0.2, 0.61),
    (-0.01, 0.2, 0.61),
])
def test_worst_takes_the_larger_end(mean, sigma, expected):
    assert imbalance.worst(mean, sigma) == pytest.approx(expected)
    assert imbalance.Spread(mean, sigma).worst == pytest.approx(expected)


@pytest.mark.parametrize("arguments, message", [
    ((0, 0.1, 0.005), "positive whole number"),
    ((1.5, 0.1, 0.005), "positive whole number"),
    ((4, -0.1, 0.005), "area sigma"),
    ((4, 0.1, np.nan), "load sigma"),
])
def test_bad_monte_carlo_inputs_are_refused(arguments, message):
    with pytest.raises(ValueError, match=message):
        imbalance.monte_carlo(*arguments, count=10)
