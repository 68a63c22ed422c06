"""Transconductor IIP3 in place: IM3 at 917 and 923 MHz in the channel current of M1 and M3 of both
sides, under tones at 919 and 921 MHz, referred to the power a tone at the RF pins."""

from henquad import measure

LO_FREQUENCY = 915e6
RF_FREQUENCIES = (919e6, 921e6)
PRODUCTS = {"lower": 917e6, "upper": 923e6}

# the deck's two windows, each 1 us: the judged level, then the level 3 dB higher for the slope
WINDOWS = {"judged": (1.0e-6, 2.0e-6), "raised": (2.3e-6, 3.3e-6)}

# the deck drives -15 and -12 dBm a tone, 79 and 112 mV peak at the pins
RF_FLOOR = 1e-3
# the two tones at the pins are one source's and differ only by the pins' load over 2 MHz
TONES_WITHIN_DB = 0.5

# Tones are taken under a Hann taper over 1 MHz bins, so each bin also holds half of each bin next to
# it. Every tone and product of the two tones lies on an odd MHz, and so do the LO and the mixing of
# the RF with LO harmonics. The floor is the larger of two even bins whose odd neighbours carry
# products of ninth order or more, and a product must stand FLOOR_MARGIN above it in both windows.
# Under mismatch the drains carry the LO's even harmonics, and 2 LO - f2 and 2 LO - f1 at 909 and
# 911 MHz reach 75 dB under the tones, so no floor bin is taken below the tones.
FLOOR_BINS = (930e6, 932e6)
FLOOR_MARGIN = 10.0


def window_tones(time, waves, start, stop):
    """Pin power a tone, the differential channel current's fundamental and products, and its floor."""
    for frequency in (LO_FREQUENCY, *RF_FREQUENCIES, *PRODUCTS.values(), *FLOOR_BINS):
        measure.periods(start, stop, frequency)
    current = waves["ids_p"] - waves["ids_n"]

    def tone(values, frequency):
        return abs(measure.hann_tone(time, values, frequency, start, stop))

    pins = {frequency: tone(waves["v(rfp)"] - waves["v(rfn)"], frequency) for frequency in RF_FREQUENCIES}
    input_dbm = measure.two_tone_dbm(pins, RF_FLOOR, TONES_WITHIN_DB)
    first, second = (tone(current, frequency) for frequency in RF_FREQUENCIES)
    fundamental = (first * second) ** 0.5
    products = {name: tone(current, frequency) for name, frequency in PRODUCTS.items()}
    floor = max(tone(current, frequency) for frequency in FLOOR_BINS)
    return input_dbm, fundamental, products, floor


def main(folder):
    waves = measure.read(folder / "gm_iip3.txt")
    levels = {name: window_tones(waves.time, waves, *window) for name, window in WINDOWS.items()}

    for level, (_, _, products, floor) in levels.items():
        for name, product in products.items():
            if product < FLOOR_MARGIN * floor:
                raise measure.MeasureError(
                    f"the {name} IM3 product at the {level} level is {product:.3g} A, under {FLOOR_MARGIN:g}"
                    f" times the run's numerical floor of {floor:.3g} A")

    input_dbm, fundamental, products, floor = levels["judged"]
    raised_dbm, _, raised_products, _ = levels["raised"]
    figures, intercepts = {}, {}
    for name, product in products.items():
        intercepts[name] = measure.intercept_dbm(input_dbm, fundamental, product, 3)
        figures[f"gm_iip3_{name}_dbm"] = intercepts[name]
        figures[f"gm_im3_slope_{name}"] = measure.slope(input_dbm, raised_dbm, product, raised_products[name])
    figures["gm_iip3_dbm"] = measure.lowest(intercepts)[1]
    figures["gm_floor_dbc"] = measure.db20(floor / fundamental)
    figures["pin_dbm"] = input_dbm
    figures["pin_raised_dbm"] = raised_dbm
    return figures


if __name__ == "__main__":
    measure.post(main)
