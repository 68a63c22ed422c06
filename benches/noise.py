"""SSB noise figure of the noise bench, after the static case has checked its noise sources against .noise."""

import math

import numpy as np

from henquad import measure

# the deck's tones: the upper sideband at a 1 MHz IF, the lower at 5.5 MHz
USB, LSB = 916e6, 909.5e6
USB_IF, LSB_IF = 1e6, 5.5e6

# 100 ohm differential source
SOURCE = 100.0

# Both records are cut into 2 us segments, so every tone and .noise frequency lies on a bin. The
# running record settles for 0.3 us, and the bias still drifts through the 0.5 MHz bin, so the band
# starts at 1.5 MHz. Every noise source is white and the IF pole lies near 60 MHz, so the figure is
# flat over the band, and the band's 28 bins give it with about 0.8 dB of scatter.
SEGMENT = 2e-6
RUNNING_START, RUNNING_SEGMENTS = 0.3e-6, 2
NOISE_BAND = (1.5e6, 8.5e6)

# the static case: 16 segments from 0, checked from 0.5 to 10 MHz, the .noise run's frequencies
STATIC_START, STATIC_SEGMENTS = 0.0, 16
STATIC_BAND = (0.5e6, 10e6)
STATIC_WITHIN_DB = 1.0

# the deck's noise source groups, and the columns of their .noise density in the static case
GROUPS = {"gsource": "nsource", "ggm": "ngm", "gload": "nload", "gbias": "nbias", "gswitch": "nswitch"}
GROUP_FIGURES = {"gsource": "source", "ggm": "gm", "gload": "load", "gbias": "bias", "gswitch": "switch"}


def static_group(folder, noise, group):
    """Transient over .noise density of one group in the static case, in dB over the check's band."""
    expected = noise[GROUPS[group]]
    frequencies = noise.scale

    record = measure.read(folder / f"static_{group}.txt")
    output = record["v(ifip)"] - record["v(ifin)"]
    bins, densities = measure.spectrum(record.time, output, STATIC_START, SEGMENT, STATIC_SEGMENTS)

    # the unit noise is joined linearly between samples one grid step apart, which shapes it by sinc^4
    step = (record.time[-1] - record.time[0]) / (len(record.time) - 1)
    shaped = densities / np.sinc(bins * step) ** 4

    inside = (frequencies >= STATIC_BAND[0]) & (frequencies <= STATIC_BAND[1])
    if not inside.any():
        raise measure.MeasureError(f"{noise.path}: no .noise frequency from {STATIC_BAND[0]:g} to {STATIC_BAND[1]:g} Hz")
    measured = 0.0
    for frequency in frequencies[inside]:
        index = int(round(frequency * SEGMENT))
        if index >= len(bins) or abs(bins[index] - frequency) > 1e-6 * frequency:
            raise measure.MeasureError(f"{noise.path}: .noise frequency {frequency:g} Hz is not a bin of the record")
        measured += shaped[index]
    return measure.agree_db(measured, float(expected[inside].sum()), STATIC_WITHIN_DB,
                            f"static case, group {group}, transient against .noise")


def main(folder):
    figures = {}
    noise = measure.read(folder / "noise_static.txt", scale="frequency")
    for group, figure in GROUP_FIGURES.items():
        figures[f"static_{figure}_db"] = static_group(folder, noise, group)

    running = measure.read(folder / "noise_running.txt")
    time = running.time
    paths = {"i": running["v(ifip)"] - running["v(ifin)"], "q": running["v(ifqp)"] - running["v(ifqn)"]}
    densities = {}
    for path, output in paths.items():
        bins, spectrum = measure.spectrum(time, output, RUNNING_START, SEGMENT, RUNNING_SEGMENTS)
        densities[path], _ = measure.band(bins, spectrum, *NOISE_BAND, exclude=(LSB_IF,))

    # gains from the source's EMF over the same segments
    stop = RUNNING_START + RUNNING_SEGMENTS * SEGMENT
    source = running["v(rfsp)"] - running["v(rfsn)"]

    def gain(output, frequency, intermediate):
        return (abs(measure.tone(time, output, intermediate, RUNNING_START, stop))
                / abs(measure.tone(time, source, frequency, RUNNING_START, stop)))

    for path, output in paths.items():
        upper, lower = gain(output, USB, USB_IF), gain(output, LSB, LSB_IF)
        suffix = "" if path == "i" else "_q"
        figures[f"nf_ssb{suffix}_db"] = measure.noise_figure(densities[path], upper, SOURCE)
        figures[f"nf_dsb{suffix}_db"] = measure.noise_figure(densities[path], math.hypot(upper, lower), SOURCE)
        figures[f"gain_usb{suffix}_db"] = measure.db20(upper)
        figures[f"gain_lsb{suffix}_db"] = measure.db20(lower)

    # the loads' flicker noise at 1 MHz, from .noise at the running operating point, adds to the I output
    flicker = measure.read(folder / "noise_flicker.txt", scale="frequency")
    at = np.flatnonzero(np.abs(flicker.scale - USB_IF) <= 1e-6 * USB_IF)
    if len(at) != 1:
        raise measure.MeasureError(f"{flicker.path}: no row at {USB_IF:g} Hz")
    figures["load_flicker_db"] = measure.db10(1 + float(flicker["nflicker"][at[0]]) / densities["i"])
    return figures


if __name__ == "__main__":
    measure.post(main)
