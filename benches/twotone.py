"""IIP3 from the two-tone bench: IM3 at 300 and 900 kHz under tones at 915.5 and 915.7 MHz."""

from henquad import measure

LO_FREQUENCY = 915e6
RF_FREQUENCIES = (915.5e6, 915.7e6)
IF_FREQUENCIES = (500e3, 700e3)
PRODUCTS = {"lower": 300e3, "upper": 900e3}
SPACING = 100e3

# the deck's two windows, each 10 us: the low level, then the level 10 dB higher
WINDOWS = {"low": (0.5e-6, 10.5e-6), "high": (10.8e-6, 20.8e-6)}

# third-order distortion rises 3 dB a dB; outside this band the products are a floor or compression
SLOPE_BAND = (2.0, 4.0)

# the deck drives -25 and -15 dBm a tone, 25 and 79 mV peak at the pins
RF_FLOOR = 1e-3
# the two tones at the pins are one source's and differ only by the pins' load over 200 kHz
TONES_WITHIN_DB = 0.5

# Every tone is taken under a Hann taper, which stops the slow settling of the bias through the first
# window from leaking into the products' bins (without the taper it stood within 4 dB of the IM3 at
# tt), and adds to each bin half of each bin next to it, 100 kHz either side. The IF tones (bins 5 and
# 7) and the products (3 and 9) are two bins apart, so none reaches another. The numerical floor is the
# largest of the bins at 2.4, 3.6 and 4.8 MHz: even-order bins, which a nominal run holds at zero
# because its sides are symmetric, and whose neighbours carry only products of fifth order or more.
# A product must stand FLOOR_MARGIN above it, which keeps the floor's error on the IIP3 under 0.5 dB.
FLOOR_BINS = (2.4e6, 3.6e6, 4.8e6)
FLOOR_MARGIN = 10.0


def window_tones(time, waves, start, stop):
    """Pin power a tone, and the output phasors' amplitudes of I and Q, over one window."""
    for frequency in (SPACING, LO_FREQUENCY, *RF_FREQUENCIES):
        measure.periods(start, stop, frequency)

    def tone(name_p, name_n, frequency):
        return abs(measure.hann_tone(time, waves[name_p] - waves[name_n], frequency, start, stop))

    pins = {frequency: tone("v(rfp)", "v(rfn)", frequency) for frequency in RF_FREQUENCIES}
    input_dbm = measure.two_tone_dbm(pins, RF_FLOOR, TONES_WITHIN_DB)

    outputs = {}
    for path, (name_p, name_n) in {"i": ("v(ifip)", "v(ifin)"), "q": ("v(ifqp)", "v(ifqn)")}.items():
        fundamentals = [tone(name_p, name_n, frequency) for frequency in IF_FREQUENCIES]
        products = {name: tone(name_p, name_n, frequency) for name, frequency in PRODUCTS.items()}
        floor = max(tone(name_p, name_n, frequency) for frequency in FLOOR_BINS)
        outputs[path] = (fundamentals, products, floor)
    return input_dbm, outputs


def main(folder):
    waves = measure.read(folder / "twotone.txt")
    levels = {name: window_tones(waves.time, waves, *window) for name, window in WINDOWS.items()}

    figures, intercepts = {}, {}
    for path in ("i", "q"):
        for product in PRODUCTS:
            amplitudes = {}
            for level, (input_dbm, outputs) in levels.items():
                fundamentals, products, floor = outputs[path]
                if products[product] < FLOOR_MARGIN * floor:
                    raise measure.MeasureError(
                        f"the {product} IM3 product of {path.upper()} at the {level} level is {products[product]:.3g} V,"
                        f" under {FLOOR_MARGIN:g} times the run's numerical floor of {floor:.3g} V")
                amplitudes[level] = products[product]
            rise = measure.slope(levels["low"][0], levels["high"][0], amplitudes["low"], amplitudes["high"])
            if not SLOPE_BAND[0] <= rise <= SLOPE_BAND[1]:
                raise measure.MeasureError(
                    f"the {product} IM3 product of {path.upper()} rises {rise:.2f} dB/dB between the levels, outside"
                    f" {SLOPE_BAND[0]:g} to {SLOPE_BAND[1]:g}: a floor or compression, not third-order distortion")
            input_dbm, outputs = levels["low"]
            fundamentals = outputs[path][0]
            fundamental = (fundamentals[0] * fundamentals[1]) ** 0.5
            intercepts[f"{path}_{product}"] = measure.intercept_dbm(input_dbm, fundamental, amplitudes["low"], 3)
            figures[f"iip3_{path}_{product}_dbm"] = intercepts[f"{path}_{product}"]
            figures[f"im3_slope_{path}_{product}"] = rise
    figures["iip3_dbm"] = measure.lowest(intercepts)[1]
    figures["pin_low_dbm"] = levels["low"][0]
    figures["pin_high_dbm"] = levels["high"][0]
    return figures


if __name__ == "__main__":
    measure.post(main)
