"""IIP2 from the two-tone bench: IM2 at 2 MHz under tones at 915.5 and 917.5 MHz."""

import os

from henquad import measure

LO_FREQUENCY = 915e6
RF_FREQUENCIES = (915.5e6, 917.5e6)
IF_FREQUENCIES = (500e3, 2.5e6)
PRODUCT = 2e6
SPACING = 500e3
START, STOP = 1.0e-6, 3.0e-6

# the deck drives -15 dBm a tone, 79 mV peak at the pins, and settles for 1 us before the window
RF_FLOOR = 1e-3
# the two tones at the pins are one source's and differ only by the pins' load over 2 MHz
TONES_WITHIN_DB = 0.5

# A nominal run is symmetric between the sides and carries no differential IM2, so its 2 MHz bin holds
# only the run's numerical floor: mostly the bias still settling through the window, which leaks the
# fundamental at 2.5 MHz into the next bin. Nominal runs of this deck at each CI corner put it this
# far under the fundamental (doc/prelayout.rst, the iip2 bench); the settling is slowest at ss_cold.
# A product is taken as measured only FLOOR_MARGIN_DB above its corner's floor.
FLOOR_DBC_SEEN = {"tt": -96.0, "ss_cold": -72.9, "ff_hot": -115.2}
FLOOR_MARGIN_DB = 10.0


def main(folder):
    waves = measure.read(folder / "iip2.txt")
    time = waves.time
    for frequency in (SPACING, LO_FREQUENCY, *RF_FREQUENCIES):
        measure.periods(START, STOP, frequency)

    def tone(name_p, name_n, frequency):
        return abs(measure.tone(time, waves[name_p] - waves[name_n], frequency, START, STOP))

    pins = {frequency: tone("v(rfp)", "v(rfn)", frequency) for frequency in RF_FREQUENCIES}
    input_dbm = measure.two_tone_dbm(pins, RF_FLOOR, TONES_WITHIN_DB)

    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in FLOOR_DBC_SEEN:
        raise measure.MeasureError(f"no numerical floor is known for corner {corner!r}, only for"
                                   f" {', '.join(FLOOR_DBC_SEEN)}")
    floor_dbc = FLOOR_DBC_SEEN[corner] + FLOOR_MARGIN_DB

    # A product under the floor puts its path's IIP2 above input_dbm - floor_dbc, and every measured
    # path lies under that, so the lower of I and Q is the lower measured one.
    figures, intercepts = {}, {}
    for path, (name_p, name_n) in {"i": ("v(ifip)", "v(ifin)"), "q": ("v(ifqp)", "v(ifqn)")}.items():
        first, second = (tone(name_p, name_n, frequency) for frequency in IF_FREQUENCIES)
        fundamental = (first * second) ** 0.5
        product = tone(name_p, name_n, PRODUCT)
        if measure.db20(product / fundamental) >= floor_dbc:
            intercepts[path] = measure.intercept_dbm(input_dbm, fundamental, product, 2)
            figures[f"iip2_{path}_dbm"] = intercepts[path]
    if not intercepts:
        raise measure.MeasureError(
            f"the IM2 products of I and Q both lie under the numerical floor, {-floor_dbc:g} dB under the"
            f" fundamental at {corner}: a nominal run has no IM2, and this bench is judged only with mismatch")
    lowest = measure.lowest(intercepts)[1]
    figures["iip2_dbm"] = lowest
    figures["pin_dbm"] = input_dbm
    return figures


if __name__ == "__main__":
    measure.post(main)
