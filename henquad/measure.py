import math
import numbers
import os
import re
import sys
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?|[+-]?(nan|inf|infinity)", re.IGNORECASE)
IDENTIFIER = re.compile(r"[a-z_][a-z0-9_]*")
PERIOD_TOLERANCE = 1e-6

# the specification refers dBm to the 100 ohm differential termination at the RF pins
TERMINATION = 100.0

BOLTZMANN = 1.380649e-23
# the reference temperature of the noise figure
NOISE_TEMPERATURE = 290.0
GRID_TOLERANCE = 1e-6


class MeasureError(ValueError):
    pass


class Waves:
    """Columns of one wrdata file, looked up by header name in any case."""

    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self._columns = {name.lower(): data[:, index] for index, name in enumerate(names)}
        self.scale = data[:, 0]
        self.time = self.scale

    def __getitem__(self, name):
        if name.lower() not in self._columns:
            raise MeasureError(f"{self.path}: no column {name!r}; the columns are {', '.join(self.names)}")
        return self._columns[name.lower()]


def read(path, scale="time"):
    """Reads a file written by wrdata with wr_singlescale and wr_vecnames set, whose first column is scale."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from error
    if not text.strip():
        raise MeasureError(f"{path}: empty file")

    # header
    lines = text.rstrip().splitlines()
    names = lines[0].split()
    if not names or NUMBER.fullmatch(names[0]):
        raise MeasureError(f"{path}: no header line of vector names (the deck must set wr_vecnames)")
    if names[0].lower() != scale:
        raise MeasureError(f"{path}: the first column is {names[0]!r}, not {scale}")
    folded = [name.lower() for name in names]
    if len(set(folded)) != len(folded):
        raise MeasureError(f"{path}: repeated column names in {' '.join(names)}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: at least two rows of data are needed, the file has {len(lines) - 1}")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, the header names {len(names)}"
                               f" ({' '.join(names)})")
        try:
            if "_" in line:
                raise ValueError
            rows.append([float(field) for field in fields])
        except ValueError:
            bad = next(field for field in fields if not NUMBER.fullmatch(field))
            raise MeasureError(f"{path} line {number}: {bad!r} is not a number") from None
    data = np.array(rows)

    # values and time order
    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        row, column = bad[0]
        raise MeasureError(f"{path} line {row + 2}: {names[column]} is {data[row, column]}")
    back = np.flatnonzero(np.diff(data[:, 0]) < 0)
    if len(back):
        row = back[0]
        raise MeasureError(f"{path} line {row + 3}: {scale} goes back from {data[row, 0]:.9g}"
                           f" to {data[row + 1, 0]:.9g}")
    return Waves(path, names, data)


def periods(start, stop, frequency):
    """Number of whole periods of frequency from start to stop."""
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"periods: frequency {frequency} Hz is not positive")
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise MeasureError(f"periods: window {start:.9g} s to {stop:.9g} s is empty or reversed")
    count = (stop - start) * frequency
    whole = round(count)
    if whole < 1 or abs(count - whole) > PERIOD_TOLERANCE:
        raise MeasureError(f"periods: window {start:.9g} s to {stop:.9g} s holds {count:.9g} periods"
                           f" of {frequency:.9g} Hz, not a whole number")
    return whole


def _window(time, values, start, stop, measure):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError(f"{measure}: time and values must be equal 1-D arrays of two points or more")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise MeasureError(f"{measure}: time or values hold a non-finite number")
    if (np.diff(time) < 0).any():
        raise MeasureError(f"{measure}: time goes back")
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise MeasureError(f"{measure}: window {start:.9g} s to {stop:.9g} s is empty or reversed")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"{measure}: window {start:.9g} s to {stop:.9g} s is not inside the data,"
                           f" {time[0]:.9g} s to {time[-1]:.9g} s")

    # ends by linear interpolation, each on a segment of nonzero length
    first = np.searchsorted(time, start, side="right")
    last = np.searchsorted(time, stop, side="left")

    def at(moment, index):
        fraction = (moment - time[index - 1]) / (time[index] - time[index - 1])
        return values[index - 1] + fraction * (values[index] - values[index - 1])

    return (np.concatenate(([start], time[first:last], [stop])),
            np.concatenate(([at(start, first)], values[first:last], [at(stop, last)])))


def tone(time, values, frequency, start, stop):
    """Phasor P of the component |P| cos(2 pi f t + angle(P)) over whole periods from start to stop."""
    periods(start, stop, frequency)
    moments, samples = _window(time, values, start, stop, "tone")

    # trapezoids on the product, not the exact integral of straight lines between the samples:
    # lines would lose sinc^2 of a tone near the step (0.05 dB at 24 steps a period), while the
    # trapezoid sum is exact for a tone on an even grid
    product = samples * np.exp(-2j * math.pi * frequency * moments)
    return complex(2 * _trapezoids(moments, product) / (stop - start))


def hann_tone(time, values, frequency, start, stop):
    """Phasor as tone() gives it, under a Hann taper over the window.

    The window must hold whole periods of its own base frequency 1 / (stop - start), and the tone a
    whole number of those. A tone on the next bin either side then adds half its amplitude, one
    further off nothing, and a slow drift through the window leaks into bin k as 1 / (k (k^2 - 1))
    of what it leaks without the taper, 1 / k.
    """
    periods(start, stop, frequency)
    moments, samples = _window(time, values, start, stop, "hann_tone")
    taper = 1 - np.cos(2 * math.pi * (moments - start) / (stop - start))
    product = taper * samples * np.exp(-2j * math.pi * frequency * moments)
    return complex(2 * _trapezoids(moments, product) / (stop - start))


def spectrum(time, values, start, segment, count):
    """One-sided density of values (unit^2/Hz) at the multiples of 1/segment, averaged over count
    untapered segments laid end to end from start. The samples must lie on an even grid."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 3:
        raise MeasureError("spectrum: time and values must be equal 1-D arrays of three points or more")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise MeasureError("spectrum: time or values hold a non-finite number")
    if not (isinstance(count, numbers.Integral) and count >= 1):
        raise MeasureError(f"spectrum: {count} segments is not a whole number of one or more")
    if not (_real(segment) and segment > 0 and _real(start)):
        raise MeasureError(f"spectrum: segment {segment} s from {start} s is not a positive length")

    # even grid, and whole samples in a segment
    step = (time[-1] - time[0]) / (len(time) - 1)
    if np.abs(np.diff(time) - step).max() > GRID_TOLERANCE * step:
        raise MeasureError("spectrum: the samples are not on an even grid (the deck must linearize)")
    samples = segment / step
    if abs(samples - round(samples)) > GRID_TOLERANCE * samples:
        raise MeasureError(f"spectrum: a segment of {segment:.9g} s is {samples:.9g} steps, not a whole number")
    samples = round(samples)
    first = (start - time[0]) / step
    if first < -GRID_TOLERANCE or abs(first - round(first)) > GRID_TOLERANCE * max(first, 1):
        raise MeasureError(f"spectrum: start {start:.9g} s is not a sample of the record")
    first = round(first)
    held = (len(time) - 1 - first) // samples
    if held < count:
        raise MeasureError(f"spectrum: the record holds {held} segments of {segment:.9g} s from"
                           f" {start:.9g} s, fewer than {count}")

    blocks = values[first:first + count * samples].reshape(count, samples)
    densities = 2 * step * np.abs(np.fft.rfft(blocks, axis=1)) ** 2 / samples
    return np.fft.rfftfreq(samples, step), densities.mean(axis=0)


def band(frequencies, densities, low, high, exclude=()):
    """Mean density over the bins from low to high, both included, leaving out the bins of exclude."""
    frequencies = np.asarray(frequencies, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != densities.shape or len(frequencies) < 2:
        raise MeasureError("band: frequencies and densities must be equal 1-D arrays")
    spacing = frequencies[1] - frequencies[0]
    if not (_real(low) and _real(high) and 0 < low <= high <= frequencies[-1]):
        raise MeasureError(f"band: {low} to {high} Hz is not a band inside 0 to {frequencies[-1]:.6g} Hz")
    for frequency in exclude:
        if not (_real(frequency) and low <= frequency <= high):
            raise MeasureError(f"band: {frequency} Hz to leave out is not inside the band")
        if abs(frequency / spacing - round(frequency / spacing)) > GRID_TOLERANCE * frequency / spacing:
            raise MeasureError(f"band: {frequency:.9g} Hz to leave out is not a bin")
    tolerance = GRID_TOLERANCE * spacing
    chosen = (frequencies >= low - tolerance) & (frequencies <= high + tolerance)
    for frequency in exclude:
        chosen &= np.abs(frequencies - frequency) > tolerance
    if not chosen.any():
        raise MeasureError(f"band: no bin lies from {low:.6g} to {high:.6g} Hz")
    return float(densities[chosen].mean()), int(chosen.sum())


def noise_figure(density, gain, resistance, temperature=NOISE_TEMPERATURE):
    """10 log10 of an output density (V^2/Hz) over the source's 4kTR carried by a voltage gain."""
    for name, value in (("density", density), ("gain", gain), ("resistance", resistance),
                        ("temperature", temperature)):
        if not (_real(value) and value > 0):
            raise MeasureError(f"noise_figure: {name} {value} is not a positive finite number")
    return db10(density / (gain**2 * 4 * BOLTZMANN * temperature * resistance))


def agree_db(measured, expected, within_db, what):
    """10 log10(measured / expected), which must lie within within_db of zero."""
    for name, value in (("measured", measured), ("expected", expected)):
        if not (_real(value) and value > 0):
            raise MeasureError(f"{what}: the {name} value {value} is not a positive finite number")
    ratio = db10(measured / expected)
    if abs(ratio) > within_db:
        raise MeasureError(f"{what}: {ratio:+.2f} dB apart, more than {within_db} dB")
    return ratio


def mean(time, values, start, stop):
    moments, samples = _window(time, values, start, stop, "mean")
    return float(_trapezoids(moments, samples) / (stop - start))


def _trapezoids(moments, samples):
    return np.sum(np.diff(moments) * (samples[:-1] + samples[1:])) / 2


def minimum(time, values, start, stop):
    return float(_window(time, values, start, stop, "minimum")[1].min())


def maximum(time, values, start, stop):
    return float(_window(time, values, start, stop, "maximum")[1].max())


def ratio_of_means(time, numerator, denominator, start, stop):
    below = mean(time, denominator, start, stop)
    if not below > 0:
        raise MeasureError(f"ratio_of_means: the denominator's mean is {below:.6g}, not positive")
    return mean(time, numerator, start, stop) / below


def moving_mean(time, values, width):
    """Mean over the width before each sample, from the first sample a whole width into the data."""
    moments, samples = _window(time, values, float(time[0]), float(time[-1]), "moving_mean")
    if not (_real(width) and 0 < width <= moments[-1] - moments[0]):
        raise MeasureError(f"moving_mean: width {width} s is not positive or is longer than the data")
    area = np.concatenate(([0.0], np.cumsum(np.diff(moments) * (samples[:-1] + samples[1:]) / 2)))
    keep = moments >= moments[0] + width
    ends = moments[keep]
    return ends, (area[keep] - np.interp(ends - width, moments, area)) / width


def last_outside(time, values, low, high, start):
    """Last moment from start on at which values lie outside low to high, on straight lines between
    samples. None when none does; the last sample's time when the values end outside."""
    moments, samples = _window(time, values, start, float(time[-1]), "last_outside")
    if not (_real(low) and _real(high) and low < high):
        raise MeasureError(f"last_outside: the band {low} to {high} is empty or not finite")
    outside = np.flatnonzero((samples < low) | (samples > high))
    if not len(outside):
        return None
    last = outside[-1]
    if last == len(samples) - 1:
        return float(moments[-1])

    # where the line to the next sample enters the band
    edge = low if samples[last] < low else high
    fraction = (edge - samples[last]) / (samples[last + 1] - samples[last])
    return float(moments[last] + fraction * (moments[last + 1] - moments[last]))


def _real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def db20(x):
    if not (_real(x) and x > 0):
        raise MeasureError(f"db20: {x} is not a positive finite number")
    return 20 * math.log10(x)


def db10(x):
    if not (_real(x) and x > 0):
        raise MeasureError(f"db10: {x} is not a positive finite number")
    return 10 * math.log10(x)


def dbm(amplitude, resistance=TERMINATION):
    """Power in dBm of a tone of peak amplitude (V) across a resistance (ohm)."""
    if not (_real(resistance) and resistance > 0):
        raise MeasureError(f"dbm: resistance {resistance} is not positive")
    if not (_real(amplitude) and amplitude > 0):
        raise MeasureError(f"dbm: amplitude {amplitude} is not a positive finite number")
    return db10(amplitude**2 / (2 * resistance) / 1e-3)


def two_tone_dbm(amplitudes, floor, within_db):
    """Mean power a tone in dBm of the two equal tones at the pins, given as {frequency: amplitude}.

    A tone under floor (V) or tones further apart than within_db say that the drive is broken.
    """
    if len(amplitudes) != 2:
        raise MeasureError(f"two_tone_dbm: {len(amplitudes)} tones, not two")
    for frequency, amplitude in amplitudes.items():
        if not amplitude >= floor:
            raise MeasureError(f"the RF tone at {frequency / 1e6:g} MHz at the pins is {amplitude:.3g} V,"
                               f" below {floor:g} V")
    levels = [dbm(amplitude) for amplitude in amplitudes.values()]
    if max(levels) - min(levels) > within_db:
        raise MeasureError(f"the two RF tones at the pins differ by {max(levels) - min(levels):.2f} dB,"
                           f" more than {within_db} dB")
    return sum(levels) / len(levels)


def intercept_dbm(input_dbm, fundamental, product, order):
    """Input power at which a product of the given order, rising order dB a dB, would meet the fundamental.

    fundamental and product are output amplitudes at one input power per tone, input_dbm. For a third-order
    product this is IIP3 = Pin + (Pfund - Pim3) / 2, and for a second-order one IIP2 = Pin + Pfund - Pim2.
    """
    if order not in (2, 3):
        raise MeasureError(f"intercept_dbm: order {order} is not 2 or 3")
    if not _real(input_dbm):
        raise MeasureError(f"intercept_dbm: input power {input_dbm} is not finite")
    return input_dbm + (db20(fundamental) - db20(product)) / (order - 1)


def slope(input_low, input_high, output_low, output_high):
    """Rise of an output amplitude in dB a dB of input power, between two input powers in dBm."""
    if not (_real(input_low) and _real(input_high)) or input_high - input_low < 1.0:
        raise MeasureError(f"slope: input powers {input_low} and {input_high} dBm do not rise by 1 dB or more")
    return (db20(output_high) - db20(output_low)) / (input_high - input_low)


def falls_by(levels, gains, drop):
    """The level at which a gain (dB) has fallen by drop from its value at the first, lowest level.

    The levels must rise; between two levels the gain is taken on a straight line. Where the gain never
    falls that far, there is no such level, and that is an error.
    """
    levels = np.asarray(levels, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if levels.ndim != 1 or levels.shape != gains.shape or len(levels) < 2:
        raise MeasureError("falls_by: levels and gains must be equal lists of two or more")
    if not (np.isfinite(levels).all() and np.isfinite(gains).all()):
        raise MeasureError("falls_by: a level or a gain is not finite")
    if (np.diff(levels) <= 0).any():
        raise MeasureError("falls_by: the levels do not rise")
    if not (_real(drop) and drop > 0):
        raise MeasureError(f"falls_by: drop {drop} is not positive")
    target = gains[0] - drop
    below = np.flatnonzero(gains <= target)
    if not len(below):
        raise MeasureError(f"falls_by: the gain falls at most {gains[0] - gains.min():.3f} dB from"
                           f" {gains[0]:.3f} dB up to {levels[-1]:.3f}, not {drop:g} dB")
    last = below[0]
    share = (gains[last - 1] - target) / (gains[last - 1] - gains[last])
    return float(levels[last - 1] + share * (levels[last] - levels[last - 1]))


def _pick(named, measure, choose):
    if not named:
        raise MeasureError(f"{measure}: nothing to choose from")
    for name, value in named.items():
        if not _real(value):
            raise MeasureError(f"{measure}: {name} is {value}")
    return choose(named.items(), key=lambda item: item[1])


def lowest(named):
    return _pick(named, "lowest", min)


def highest(named):
    return _pick(named, "highest", max)


def matched(named, tolerance):
    """Spread of positive values, (highest - lowest) / lowest, which may not exceed tolerance."""
    low_name, low = lowest(named)
    high_name, high = highest(named)
    if not low > 0:
        raise MeasureError(f"matched: {low_name} is {low:.6g}, not positive")
    spread = (high - low) / low
    if spread > tolerance:
        raise MeasureError(f"{high_name} = {high:.6g} lies {100 * spread:.2f} % above {low_name} = {low:.6g},"
                           f" more than {100 * tolerance:g} %")
    return spread


def emit(name, value):
    if not isinstance(name, str) or not IDENTIFIER.fullmatch(name):
        raise MeasureError(f"emit: {name!r} is not a plain lower-case identifier")
    if not _real(value):
        raise MeasureError(f"emit: {name} is {value}")
    print(f"{name} = {value:.6g}")


def post(figures, *errors):
    """Runs a bench's post script. figures(folder) gives every figure, and none is printed unless all are good."""
    try:
        found = figures(Path(os.environ.get("SIGNOFF_DIR", ".")))
        for name, value in found.items():
            if not (isinstance(name, str) and IDENTIFIER.fullmatch(name) and _real(value)):
                raise MeasureError(f"post: {name!r} is {value}")
    except (MeasureError, *errors) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in found.items():
        emit(name, value)
