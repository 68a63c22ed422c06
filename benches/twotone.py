"""IIP3 from the two-tone bench: IM3 at 300 and 900 kHz under tones at 915.5 and 915.7 MHz."""

import cmath
import math
import os
import re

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
# 7) and the products (3 and 9) are two bins apart, so none reaches another. The numerical floor of a
# nominal run is the largest of the bins at 2.4, 3.6 and 4.8 MHz: even-order bins, which it holds at
# zero because its sides are symmetric, and whose neighbours carry only products of fifth order or
# more. A product must stand FLOOR_MARGIN_DB above the floor, which keeps the floor's error on the
# IIP3 under 0.5 dB.
FLOOR_BINS = (2.4e6, 3.6e6, 4.8e6)
FLOOR_MARGIN_DB = 20.0

# With mismatch the sides differ, and second-order products stand next to the IM3 bins, f2 - f1 at
# 200 kHz and twice the first IF tone at 1.0 MHz. The taper's share of them moved a product by up to
# 7.7 dB in the eight samples at tt, so each product of a sample is solved out together with that
# neighbour. The bins beyond the pair (100 and 400 kHz, 800 kHz and 1.1 MHz) carry products of fourth
# order or more and are taken as empty. A nominal run keeps the tapered products, because its solved
# neighbour holds only the settling of the bias, which moved the figure at ss_cold by 0.5 dB.
SECOND_ORDER_BESIDE = {"lower": 200e3, "upper": 1.0e6}

# A sample's even-order bins carry real products and cannot show its floor. A sample is judged instead
# against the floor of a nominal run at its corner, the larger of the even-order bins and half the
# solved neighbour, in dB under the geometric mean of the path's IF tones and the larger of I and Q.
# A nominal run prints it at each level as floor_low_dbc and floor_high_dbc, and the values below are
# those of the schematic's runs, rounded up.
FLOOR_DBC_SEEN = {
    "tt": {"low": -103.3, "high": -103.8},
    "ss_cold": {"low": -98.1, "high": -103.5},
    "ff_hot": {"low": -113.0, "high": -113.3},
}


def solve_beside(product, beside, start, product_frequency, beside_frequency):
    """Untapered phasors of a product and the bin beside it, from their tapered ones.

    Under the taper, bin k over a window from start holds T(k) - (T(k - 1) / w + T(k + 1) w) / 2, with
    T the untapered phasors and w = exp(2j pi SPACING start). With the bins beyond the pair empty, the
    two equations give both.
    """
    turn = cmath.exp(2j * math.pi * (beside_frequency - product_frequency) * start)
    second_order = (beside + product / turn / 2) / 0.75
    return product + second_order * turn / 2, second_order


def window_tones(time, waves, start, stop):
    """Pin power a tone, and for I and Q the IF tones, the products as tapered and as solved, and the floors."""
    for frequency in (SPACING, LO_FREQUENCY, *RF_FREQUENCIES):
        measure.periods(start, stop, frequency)

    def tone(name_p, name_n, frequency):
        return measure.hann_tone(time, waves[name_p] - waves[name_n], frequency, start, stop)

    pins = {frequency: abs(tone("v(rfp)", "v(rfn)", frequency)) for frequency in RF_FREQUENCIES}
    input_dbm = measure.two_tone_dbm(pins, RF_FLOOR, TONES_WITHIN_DB)

    outputs = {}
    for path, (name_p, name_n) in {"i": ("v(ifip)", "v(ifin)"), "q": ("v(ifqp)", "v(ifqn)")}.items():
        fundamentals = [abs(tone(name_p, name_n, frequency)) for frequency in IF_FREQUENCIES]
        tapered, solved, beside = {}, {}, []
        for name, frequency in PRODUCTS.items():
            product = tone(name_p, name_n, frequency)
            neighbour = SECOND_ORDER_BESIDE[name]
            untapered, second_order = solve_beside(product, tone(name_p, name_n, neighbour), start, frequency,
                                                   neighbour)
            tapered[name], solved[name] = abs(product), abs(untapered)
            beside.append(abs(second_order) / 2)
        floor = max(abs(tone(name_p, name_n, frequency)) for frequency in FLOOR_BINS)
        outputs[path] = {"fundamental": math.sqrt(fundamentals[0] * fundamentals[1]), "tapered": tapered,
                         "solved": solved, "floor": floor, "beside": max(beside)}
    return input_dbm, outputs


def seen_floor():
    """The corner's floor in dBc at each level for a mismatch sample, None for a nominal run."""
    if "SIGNOFF_SEED" not in os.environ:
        raise measure.MeasureError("SIGNOFF_SEED is not set; signoff leaves it empty for a nominal run and gives"
                                   " a sample its seed, and a run outside signoff must do the same")
    seed = os.environ["SIGNOFF_SEED"]
    if not seed:
        return None
    if not re.fullmatch(r"[1-9][0-9]*", seed):
        raise measure.MeasureError(f"SIGNOFF_SEED is {seed!r}, neither empty nor a sample's seed")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in FLOOR_DBC_SEEN:
        raise measure.MeasureError(f"no numerical floor is known for corner {corner!r}, only for"
                                   f" {', '.join(FLOOR_DBC_SEEN)}, so mismatch sample {seed} cannot be judged")
    return FLOOR_DBC_SEEN[corner]


def main(folder):
    seen = seen_floor()
    waves = measure.read(folder / "twotone.txt")
    levels = {name: window_tones(waves.time, waves, *window) for name, window in WINDOWS.items()}

    figures, intercepts = {}, {}
    for path in ("i", "q"):
        for product in PRODUCTS:
            amplitudes = {}
            for level, (input_dbm, outputs) in levels.items():
                tones = outputs[path]
                if seen is None:
                    amplitude, floor, whose = tones["tapered"][product], tones["floor"], "the run's"
                else:
                    amplitude = tones["solved"][product]
                    floor = tones["fundamental"] * 10 ** (seen[level] / 20)
                    whose = f"{os.environ['SIGNOFF_CORNER']}'s nominal"
                if amplitude < floor * 10 ** (FLOOR_MARGIN_DB / 20):
                    raise measure.MeasureError(
                        f"the {product} IM3 product of {path.upper()} at the {level} level is {amplitude:.3g} V,"
                        f" less than {FLOOR_MARGIN_DB:g} dB over {whose} numerical floor of {floor:.3g} V")
                amplitudes[level] = amplitude
            rise = measure.slope(levels["low"][0], levels["high"][0], amplitudes["low"], amplitudes["high"])
            if not SLOPE_BAND[0] <= rise <= SLOPE_BAND[1]:
                raise measure.MeasureError(
                    f"the {product} IM3 product of {path.upper()} rises {rise:.2f} dB/dB between the levels, outside"
                    f" {SLOPE_BAND[0]:g} to {SLOPE_BAND[1]:g}: a floor or compression, not third-order distortion")
            input_dbm, outputs = levels["low"]
            intercepts[f"{path}_{product}"] = measure.intercept_dbm(input_dbm, outputs[path]["fundamental"],
                                                                    amplitudes["low"], 3)
            figures[f"iip3_{path}_{product}_dbm"] = intercepts[f"{path}_{product}"]
            figures[f"im3_slope_{path}_{product}"] = rise
    figures["iip3_dbm"] = measure.lowest(intercepts)[1]
    figures["pin_low_dbm"] = levels["low"][0]
    figures["pin_high_dbm"] = levels["high"][0]

    if seen is None:
        for level, (_, outputs) in levels.items():
            figures[f"floor_{level}_dbc"] = max(
                measure.db20(max(tones["floor"], tones["beside"]) / tones["fundamental"]) for tones in outputs.values())
    return figures


if __name__ == "__main__":
    measure.post(main)
