import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from henquad.measure import (MeasureError, agree_db, band, db10, db20, dbm, emit, falls_by, hann_tone,
                             highest, intercept_dbm, last_outside, lowest, matched, maximum, mean, minimum,
                             moving_mean, noise_figure, periods, ratio_of_means, read, slope, spectrum, tone,
                             two_tone_dbm)

CASES = Path(__file__).resolve().parent / "cases" / "measure"
PERIOD = 2e-6


# tone
def test_tone_finds_amplitude_and_phase_on_an_uneven_grid():
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(0.01e-9, 0.1e-9, size=150000))
    time = np.concatenate(([0], time[time < 2 * PERIOD], [2 * PERIOD], time[36000:36005]))
    time.sort()
    assert (np.diff(time) == 0).sum() == 5
    signal = (2e-3 + 0.37 * np.cos(2 * np.pi * 500e3 * time + np.radians(30))
              + 0.05 * np.cos(2 * np.pi * 915e6 * time))

    phasor = tone(time, signal, 500e3, 0.5 * PERIOD, 1.5 * PERIOD)
    assert abs(phasor) == pytest.approx(0.37, rel=1e-4)
    assert math.degrees(np.angle(phasor)) == pytest.approx(30, abs=0.01)
    assert mean(time, signal, 0, 2 * PERIOD) == pytest.approx(2e-3, rel=1e-3)


def test_tone_is_exact_for_a_tone_at_24_steps_a_period():
    # the benches take 24 steps a LO period; straight lines between them would read 0.050 dB low
    frequency = 915.5e6
    time = np.arange(0, 1831 * 24 + 1) / (24 * frequency)
    signal = 0.02 * np.cos(2 * np.pi * frequency * time + 0.3) + 0.5 * np.cos(2 * np.pi * 2 * frequency * time)
    phasor = tone(time, signal, frequency, 0, time[-1])
    assert abs(phasor) == pytest.approx(0.02, rel=1e-9)
    assert np.angle(phasor) == pytest.approx(0.3, abs=1e-9)


def test_tone_refuses_a_window_past_the_data():
    time = np.linspace(0, 2 * PERIOD, 4001)
    signal = np.cos(2 * np.pi * 500e3 * time)
    tone(time, signal, 500e3, 0, PERIOD)
    tone(time, signal, 500e3, PERIOD, 2 * PERIOD)
    for start in (-1e-15, PERIOD + 1e-15):
        with pytest.raises(MeasureError, match="tone: window .* not inside the data"):
            tone(time, signal, 500e3, start, start + PERIOD)


# hann taper
HANN_START, HANN_STOP = 0.5e-6, 2.5e-6
HANN_TIME = np.linspace(0, 3e-6, 3001)


def cosine(amplitude, frequency, degrees):
    return amplitude * np.cos(2 * np.pi * frequency * HANN_TIME + np.radians(degrees))


def test_hann_tone_finds_amplitude_and_phase():
    phasor = hann_tone(HANN_TIME, 0.01 + cosine(0.3, 2e6, 40), 2e6, HANN_START, HANN_STOP)
    assert phasor == pytest.approx(0.3 * np.exp(1j * np.radians(40)), rel=1e-9)


def test_hann_tone_takes_minus_half_of_the_next_bin():
    # the taper's cosine is timed from the window's start, which turns the neighbour by its offset there
    for frequency in (1.5e6, 2.5e6):
        neighbour = 0.2 * np.exp(1j * np.radians(-70))
        turn = np.exp(2j * np.pi * (frequency - 2e6) * HANN_START)
        added = hann_tone(HANN_TIME, cosine(0.2, frequency, -70), 2e6, HANN_START, HANN_STOP)
        assert added == pytest.approx(-neighbour / 2 * turn, rel=1e-9)


def test_hann_tone_takes_nothing_from_two_bins_away():
    for frequency in (1e6, 3e6):
        assert abs(hann_tone(HANN_TIME, cosine(0.2, frequency, 25), 2e6, HANN_START, HANN_STOP)) < 0.2e-9


# a ramp leaks 1 / bin into a bare window and 1 / (bin (bin^2 - 1)) under the taper
@pytest.mark.parametrize("k", [3, 9])
def test_hann_tone_holds_back_a_drift(k):
    frequency = k / (HANN_STOP - HANN_START)
    drift = 1e5 * HANN_TIME
    bare = abs(tone(HANN_TIME, drift, frequency, HANN_START, HANN_STOP))
    tapered = abs(hann_tone(HANN_TIME, drift, frequency, HANN_START, HANN_STOP))
    assert bare / tapered == pytest.approx(k**2 - 1, rel=1e-4)


def test_hann_tone_refuses_a_window_that_is_not_whole_periods():
    with pytest.raises(MeasureError, match="periods: window"):
        hann_tone(HANN_TIME, cosine(0.3, 2e6, 0), 2e6, HANN_START, HANN_STOP - 0.1e-6)


# powers, slopes and intercepts
def test_dbm_of_a_tone_across_the_termination():
    assert dbm(0.1) == pytest.approx(-13.0103, abs=1e-4)
    assert dbm(0.1, 50.0) == pytest.approx(-10.0000, abs=1e-4)


@pytest.mark.parametrize("amplitude, resistance", [(0.0, 100.0), (-0.1, 100.0), (math.nan, 100.0), (0.1, 0.0),
                                                   (0.1, -100.0)])
def test_dbm_refuses_what_has_no_power(amplitude, resistance):
    with pytest.raises(MeasureError, match="dbm:"):
        dbm(amplitude, resistance)


def test_intercepts_of_the_second_and_third_order():
    # the product stands 60 dB under the fundamental at -25 dBm a tone
    assert intercept_dbm(-25.0, 0.1, 1e-4, 3) == pytest.approx(5.0, abs=1e-9)
    assert intercept_dbm(-25.0, 0.1, 1e-4, 2) == pytest.approx(35.0, abs=1e-9)


@pytest.mark.parametrize("input_dbm, product, order", [(-25.0, 1e-4, 1), (-25.0, 1e-4, 4), (-25.0, 0.0, 3),
                                                       (math.nan, 1e-4, 3)])
def test_intercept_dbm_refuses(input_dbm, product, order):
    with pytest.raises(MeasureError, match="intercept_dbm|db20"):
        intercept_dbm(input_dbm, 0.1, product, order)


def test_slope_of_a_third_order_product():
    assert slope(-25.0, -15.0, 1e-4, 10 ** (30 / 20) * 1e-4) == pytest.approx(3.0, abs=1e-9)
    assert slope(-25.0, -24.0, 1e-4, 2e-4) == pytest.approx(20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("input_low, input_high", [(-25.0, -25.0), (-15.0, -25.0), (-25.0, -24.1),
                                                   (math.nan, -15.0)])
def test_slope_refuses_inputs_that_do_not_rise_a_db(input_low, input_high):
    with pytest.raises(MeasureError, match="slope:"):
        slope(input_low, input_high, 1e-4, 1e-3)


# falls_by
def test_falls_by_interpolates_between_levels():
    # 11.0 dB lies a third of the way from 11.3 dB at -2 dBm to 10.4 dB at 0 dBm
    levels = [-30.0, -10.0, -6.0, -4.0, -2.0, 0.0]
    assert falls_by(levels, [12.0, 12.0, 11.9, 11.7, 11.3, 10.4], 1.0) == pytest.approx(-4 / 3, abs=1e-9)
    assert falls_by(levels, [12.0, 12.0, 11.9, 11.7, 11.0, 10.4], 1.0) == pytest.approx(-2.0, abs=1e-9)


def test_falls_by_in_the_first_step():
    assert falls_by([-10.0, 0.0, 2.0], [12.0, 10.0, 9.0], 1.0) == pytest.approx(-5.0, abs=1e-9)


def test_falls_by_counts_from_the_first_level_through_expansion():
    # from the peak of 12.6 dB the gain would fall 1 dB at -6 dBm
    assert falls_by([-30.0, -10.0, -6.0, -4.0], [12.0, 12.6, 11.6, 10.6], 1.0) == pytest.approx(-4.8, abs=1e-9)


@pytest.mark.parametrize("levels, gains, drop, message", [
    ([-30.0, -10.0, -6.0], [12.0, 11.5, 11.1], 1.0, "falls at most 0.900 dB"),
    ([-30.0, -10.0, -10.0], [12.0, 11.5, 10.0], 1.0, "do not rise"),
    ([-30.0, -6.0, -10.0], [12.0, 11.5, 10.0], 1.0, "do not rise"),
    ([-30.0, -10.0, -6.0], [12.0, 11.5], 1.0, "equal lists"),
    ([-30.0], [12.0], 1.0, "equal lists"),
    ([-30.0, math.nan, -6.0], [12.0, 11.5, 10.0], 1.0, "not finite"),
    ([-30.0, -10.0, -6.0], [12.0, math.nan, 10.0], 1.0, "not finite"),
    ([-30.0, -10.0, -6.0], [12.0, 11.5, 10.0], 0.0, "not positive"),
    ([-30.0, -10.0, -6.0], [12.0, 11.5, 10.0], -1.0, "not positive"),
])
def test_falls_by_refuses(levels, gains, drop, message):
    with pytest.raises(MeasureError, match=f"falls_by: .*{message}"):
        falls_by(levels, gains, drop)


# window limits
def test_periods_accepts_a_window_just_short_of_whole():
    assert periods(0, 3 * PERIOD * (1 - 1e-7 / 3), 500e3) == 3
    assert periods(1e-6, 1e-6 + 2 / 915e6, 915e6) == 2


@pytest.mark.parametrize("start,stop,frequency", [(0, 3 * PERIOD * (1 - 1e-5 / 3), 500e3), (0, 0.5 * PERIOD, 500e3),
                                                  (PERIOD, PERIOD, 500e3), (PERIOD, 0, 500e3), (0, PERIOD, 0),
                                                  (0, PERIOD, -500e3), (0, PERIOD, math.nan)])
def test_periods_refuses_a_window_that_is_not_whole_periods(start, stop, frequency):
    with pytest.raises(MeasureError, match="periods:"):
        periods(start, stop, frequency)


@pytest.mark.parametrize("measure", [mean, minimum, maximum])
def test_window_measures_keep_inside_the_data(measure):
    time = np.array([1.0, 2.0, 3.0])
    values = np.array([4.0, -2.0, 6.0])
    measure(time, values, 1.0, 3.0)
    for start, stop in [(1.0 - 1e-12, 2.0), (2.0, 3.0 + 1e-12), (2.5, 2.5), (2.5, 1.5)]:
        with pytest.raises(MeasureError, match=measure.__name__):
            measure(time, values, start, stop)
    with pytest.raises(MeasureError, match="time goes back"):
        measure(time[::-1], values, 1.0, 3.0)
    with pytest.raises(MeasureError, match="non-finite"):
        measure(time, np.array([4.0, math.nan, 6.0]), 1.0, 3.0)


def test_window_ends_are_interpolated():
    time = np.array([1.0, 2.0, 2.0, 3.0])
    values = np.array([4.0, -2.0, 0.0, 6.0])
    assert minimum(time, values, 1.25, 1.5) == pytest.approx(1.0)
    assert maximum(time, values, 1.25, 1.5) == pytest.approx(2.5)
    assert mean(time, values, 1.0, 3.0) == pytest.approx((1.0 + 3.0) / 2)
    assert minimum(time, values, 1.0, 3.0) == -2.0


def test_ratio_of_means_needs_a_positive_denominator():
    time = np.array([0.0, 1.0])
    collector = np.array([0.99e-3, 0.99e-3])
    assert ratio_of_means(time, collector, np.array([1e-3, 1e-3]), 0, 1) == pytest.approx(0.99)
    assert ratio_of_means(time, collector, np.array([1e-300, 1e-300]), 0, 1) > 0
    for emitter in (np.array([0.0, 0.0]), np.array([-1e-300, -1e-300])):
        with pytest.raises(MeasureError, match="ratio_of_means: the denominator's mean"):
            ratio_of_means(time, collector, emitter, 0, 1)


def test_decibels_refuse_what_has_no_logarithm():
    assert db20(10.0) == pytest.approx(20)
    assert db10(1e-3) == pytest.approx(-30)
    for function in (db20, db10):
        for value in (0.0, -1e-30, math.nan, math.inf):
            with pytest.raises(MeasureError, match=function.__name__):
                function(value)


# least and greatest
def test_lowest_and_highest_name_the_right_value_in_either_order():
    assert lowest({"i": 7.1, "q": 6.9}) == ("q", 6.9)
    assert lowest({"i": 6.9, "q": 7.1}) == ("i", 6.9)
    assert highest({"i": 7.1, "q": 6.9}) == ("i", 7.1)
    assert highest({"i": 6.9, "q": 7.1}) == ("q", 7.1)
    assert lowest({"i": 7.0, "q": 7.0}) == ("i", 7.0)


@pytest.mark.parametrize("named", [{"i": math.nan, "q": 6.9}, {"i": 6.9, "q": math.nan}, {}])
def test_lowest_and_highest_refuse_nan_and_nothing(named):
    for pick in (lowest, highest):
        with pytest.raises(MeasureError, match=pick.__name__):
            pick(named)


@pytest.mark.parametrize("named", [{"qmix": 2.0 * 1.021, "gilbert": 2.0}, {"qmix": 2.0, "gilbert": 2.0 * 1.021}])
def test_matched_refuses_a_spread_past_the_tolerance_in_either_order(named):
    with pytest.raises(MeasureError, match=r"lies 2\.10 % above"):
        matched(named, 0.02)
    assert matched(named, 0.022) == pytest.approx(0.021)


@pytest.mark.parametrize("named", [{"qmix": 0.0, "gilbert": 2.0}, {"qmix": -2.0, "gilbert": -2.0},
                                   {"qmix": math.nan, "gilbert": 2.0}, {}])
def test_matched_refuses_what_is_not_positive(named):
    with pytest.raises(MeasureError):
        matched(named, 0.02)


# wrdata files
def test_read_keeps_the_rows_at_a_breakpoint():
    waves = read(CASES / "breakpoint.txt")
    assert waves.names == ["time", "v(out)", "v(pls)"]
    assert len(waves.time) == 10
    assert (np.diff(waves.time) == 0).sum() == 5
    assert waves["V(PLS)"][-1] == 1.0
    assert 0 < mean(waves.time, waves["v(pls)"], waves.time[0], waves.time[-1]) < 0.01
    with pytest.raises(MeasureError, match=r"no column 'v\(ifip\)'; the columns are time, v\(out\), v\(pls\)"):
        waves["v(ifip)"]


@pytest.mark.parametrize("case,message", [
    ("absent.txt", "cannot be read"),
    ("empty.txt", "empty file"),
    ("header_only.txt", "two rows of data are needed, the file has 0"),
    ("one_row.txt", "two rows of data are needed, the file has 1"),
    ("no_header.txt", "no header line"),
    ("time_not_first.txt", "first column is 'v\\(in\\)'"),
    ("missing_field.txt", "line 3: 2 fields, the header names 3"),
    ("word.txt", "line 3: 'overflow' is not a number"),
    ("underscore.txt", "line 3: '1.870_0402e-01' is not a number"),
    ("time_back.txt", "line 4: time goes back"),
    ("nan.txt", "line 3: v\\(out\\) is nan"),
])
def test_read_refuses_a_garbled_file(case, message):
    with pytest.raises(MeasureError, match=f"{case}.*{message}"):
        read(CASES / case)


# ngspice fourier
@pytest.fixture(scope="module")
def fourier_run(tmp_path_factory):
    """Waveform of an rc low pass over 8 us, with the magnitude and phase of ngspice's fourier at 500 kHz."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("fourier")
    (folder / "fourier.cir").write_text("""fourier of an rc low pass
v1 in mid dc 0 sin(0 1 500k 0 0 30)
v2 mid 0 dc 0 sin(0 0.2 1meg 0 0 0)
r1 in out 1k
c1 out 0 100p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 8u 0 10n
fourier 500k v(out)
wrdata out.txt v(out)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "fourier.cir"], cwd=folder, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    table = done.stdout.split("Fourier analysis for v(out):")[1]
    fundamental = re.search(r"^\s*1\s+500000\s+(\S+)\s+(\S+)", table, re.MULTILINE)
    assert fundamental, done.stdout
    return read(folder / "out.txt"), float(fundamental[1]), float(fundamental[2])


def test_tone_agrees_with_ngspice_fourier(fourier_run):
    waves, magnitude, phase = fourier_run

    # fourier takes the last period and gives the phase of a sine from that period's start, a whole number
    # of periods into the run here, so it leads the phase of the cosine phasor by 90 degrees
    phasor = tone(waves.time, waves["v(out)"], 500e3, 8e-6 - PERIOD, 8e-6)
    assert abs(phasor) == pytest.approx(magnitude, rel=1e-3)
    assert (math.degrees(np.angle(phasor)) + 90 - phase + 180) % 360 - 180 == pytest.approx(0, abs=0.01)


def test_hann_tone_power_agrees_with_ngspice_fourier(fourier_run):
    waves, magnitude, _ = fourier_run

    # a 4 us window puts 500 kHz in bin 2 and 1 MHz in bin 4, out of each other's reach under the taper
    phasor = hann_tone(waves.time, waves["v(out)"], 500e3, 4e-6, 8e-6)
    assert dbm(abs(phasor)) == pytest.approx(dbm(magnitude), abs=0.01)


# printed figures
def test_emit_prints_name_and_value(capsys):
    emit("gain_db", 12.3456789)
    emit("ic_over_ie", np.float64(0.98))
    assert capsys.readouterr().out == "gain_db = 12.3457\nic_over_ie = 0.98\n"


@pytest.mark.parametrize("name,value", [("gain_db", math.nan), ("gain_db", math.inf), ("Gain", 1.0),
                                        ("gain-db", 1.0), ("2gain", 1.0), ("", 1.0)])
def test_emit_refuses_nan_and_bad_names(name, value, capsys):
    with pytest.raises(MeasureError, match="emit:"):
        emit(name, value)
    assert capsys.readouterr().out == ""


def test_post_prints_nothing_unless_every_figure_is_good(tmp_path, monkeypatch, capsys):
    from henquad.measure import post
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post(lambda folder: {"gain_db": 7.0, "folder_seen": float(folder == tmp_path)})
    assert capsys.readouterr().out == "gain_db = 7\nfolder_seen = 1\n"

    with pytest.raises(SystemExit) as stop:
        post(lambda folder: {"gain_db": 7.0, "idd_ma": math.nan})
    captured = capsys.readouterr()
    assert stop.value.code == 1 and captured.out == "" and "Error: post: 'idd_ma' is nan" in captured.err


def test_moving_mean_of_a_tone_over_its_period_is_its_offset():
    time = np.linspace(0, 4e-9, 401)
    ends, averages = moving_mean(time, 0.3 + np.sin(2 * np.pi * 1e9 * time), 1e-9)
    assert ends[0] == pytest.approx(1e-9)
    assert averages == pytest.approx(0.3, abs=1e-4)


def test_moving_mean_of_a_ramp_lags_it_by_half_the_width():
    time = np.linspace(0, 10, 101)
    ends, averages = moving_mean(time, 2 * time, 4.0)
    assert averages == pytest.approx(2 * (ends - 2.0))


@pytest.mark.parametrize("width", [0.0, -1.0, 11.0, float("nan")])
def test_moving_mean_refuses_a_width_outside_the_data(width):
    time = np.linspace(0, 10, 101)
    with pytest.raises(MeasureError, match="width"):
        moving_mean(time, time, width)


def test_last_outside_finds_where_the_line_enters_the_band():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 0.5, 1.5, 0.9, 1.0])
    assert last_outside(time, values, 0.8, 1.2, 0.0) == pytest.approx(2.5)
    assert last_outside(time, -values, -1.2, -0.8, 0.0) == pytest.approx(2.5)


def test_last_outside_is_none_inside_and_the_end_when_still_outside():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert last_outside(time, np.array([0.0, 1.0, 1.1, 0.9]), 0.8, 1.2, 1.0) is None
    assert last_outside(time, np.array([1.0, 1.0, 1.0, 1.3]), 0.8, 1.2, 0.0) == 3.0


def test_last_outside_refuses_an_empty_band():
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasureError, match="band"):
        last_outside(time, time, 1.0, 1.0, 0.0)


def test_two_tone_dbm_is_the_mean_power_a_tone():
    assert two_tone_dbm({915.5e6: 0.1, 915.7e6: 0.1}, 1e-3, 0.5) == pytest.approx(-13.0103, abs=1e-4)


@pytest.mark.parametrize("amplitudes", [{915.5e6: 0.1}, {915.5e6: 0.1, 915.7e6: 0.1, 915.9e6: 0.1},
                                        {915.5e6: 0.1, 915.7e6: math.nan}, {915.5e6: 0.1, 915.7e6: 0.9e-3}])
def test_two_tone_dbm_refuses_a_broken_drive(amplitudes):
    with pytest.raises(MeasureError):
        two_tone_dbm(amplitudes, 1e-3, 0.5)


# spectrum, band, noise_figure, agree_db
def white(density, step, duration, seed):
    """A white record of one-sided density (V^2/Hz), sampled every step."""
    generator = np.random.default_rng(seed)
    count = round(duration / step) + 1
    return np.arange(count) * step, generator.normal(0, math.sqrt(density / (2 * step)), count)


def test_spectrum_finds_a_known_white_density():
    time, values = white(4e-16, 1e-9, 40e-6, 11)
    frequencies, densities = spectrum(time, values, 0.0, 2e-6, 20)
    density, bins = band(frequencies, densities, 0.5e6, 50e6)
    assert bins == 100
    assert abs(db10(density / 4e-16)) < 0.5


def test_spectrum_refuses_one_segment_fewer_than_asked():
    time, values = white(1e-16, 1e-9, 4.3e-6, 3)
    spectrum(time, values, 0.3e-6, 2e-6, 2)
    with pytest.raises(MeasureError, match="holds 1 segments"):
        spectrum(time[:-2], values[:-2], 0.3e-6, 2e-6, 2)


def test_spectrum_places_a_tone_in_its_bin():
    time = np.arange(8001) * 0.25e-9
    frequencies, densities = spectrum(time, 0.01 * np.cos(2 * np.pi * 1e6 * time), 0.0, 2e-6, 1)
    assert frequencies[2] == pytest.approx(1e6)
    assert densities[2] == pytest.approx(2 * (0.01 / 2) ** 2 * 8000 * 0.25e-9, rel=1e-9)
    assert densities[1] < 1e-20 and densities[3] < 1e-20


@pytest.mark.parametrize("time, message", [
    (np.append(np.arange(100) * 1e-9, 100.5e-9), "even grid"),
    (np.arange(101) * 1.5e-9, "not a whole number"),
])
def test_spectrum_refuses_an_uneven_or_odd_grid(time, message):
    with pytest.raises(MeasureError, match=message):
        spectrum(time, np.zeros_like(time), 0.0, 20e-9, 1)


def test_band_leaves_out_the_tone_bins():
    frequencies = np.arange(20) * 0.5e6
    densities = np.ones(20)
    densities[2] = 1e6
    assert band(frequencies, densities, 0.5e6, 5e6, exclude=(1e6,)) == (1.0, 9)


@pytest.mark.parametrize("low, high, exclude, message", [
    (5e6, 1e6, (), "not a band"),
    (1e6, 5e6, (1.2e6,), "not a bin"),
    (1e6, 5e6, (7e6,), "not inside"),
    (1e6, 1e6, (1e6,), "no bin"),
])
def test_band_refuses(low, high, exclude, message):
    with pytest.raises(MeasureError, match=message):
        band(np.arange(20) * 0.5e6, np.ones(20), low, high, exclude)


def test_noise_figure_of_a_noiseless_mixer_that_folds_both_sidebands():
    gain = 1.3
    source = gain**2 * 4 * 1.380649e-23 * 290 * 100
    assert noise_figure(2 * source, gain, 100) == pytest.approx(3.0103, abs=0.1)
    assert noise_figure(source, gain, 100) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("density, gain", [(0.0, 1.0), (1e-17, 0.0), (float("nan"), 1.0)])
def test_noise_figure_refuses_what_has_no_density_or_gain(density, gain):
    with pytest.raises(MeasureError):
        noise_figure(density, gain, 100)


@pytest.mark.parametrize("measured, expected", [(1.0, 1.26), (1.26, 1.0)])
def test_agree_db_refuses_just_past_a_db_in_both_senses(measured, expected):
    with pytest.raises(MeasureError, match="more than 1.0 dB"):
        agree_db(measured, expected, 1.0, "group")


@pytest.mark.parametrize("measured, expected", [(1.0, 1.25), (1.25, 1.0)])
def test_agree_db_accepts_just_inside_a_db(measured, expected):
    assert abs(agree_db(measured, expected, 1.0, "group")) < 1.0


@pytest.mark.parametrize("measured, expected", [(0.0, 1.0), (1.0, 0.0), (1.0, float("nan"))])
def test_agree_db_refuses_what_is_not_positive(measured, expected):
    with pytest.raises(MeasureError, match="not a positive"):
        agree_db(measured, expected, 1.0, "group")
