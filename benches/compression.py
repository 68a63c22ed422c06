"""P-1dB from the compression bench: one tone at a 2 MHz IF, stepped through levels in one transient."""

from henquad import measure

IF_FREQUENCY = 2e6
RF_FREQUENCY = 917e6

# the deck's levels at the pins, and its schedule: the first window from 0.5 us, each later one 0.15 us
# after its step, the steps from 1.0 us every 596.5 RF periods
LEVELS_DBM = (-30.0, -10.0, -6.0, -4.0, -2.0, 0.0, 2.0)
FIRST, FIRST_STEP, SETTLE, WINDOW = 0.5e-6, 1.0e-6, 0.15e-6, 0.5e-6
STEP_PERIODS = 596.5

# 458 whole RF periods, the most that a window holds, for the level at the pins
RF_PERIODS = 458

# The 0.5 us window holds 457.5 LO and 458.5 RF periods, so their feedthrough at the outputs leaks
# about 4e-4 of itself into the 2 MHz bin, far below a 1 dB step.

# the pins are a fixed divider with the mixer's input across them, so a level further than this from
# the deck's says that the deck and this script disagree on the schedule
LEVEL_WITHIN_DB = 0.5
DROP_DB = 1.0


def windows():
    steps = [FIRST_STEP + index * STEP_PERIODS / RF_FREQUENCY for index in range(len(LEVELS_DBM) - 1)]
    return [(FIRST, FIRST + WINDOW)] + [(step + SETTLE, step + SETTLE + WINDOW) for step in steps]


def main(folder):
    waves = measure.read(folder / "compression.txt")
    time = waves.time
    inputs, gains = [], {"i": [], "q": []}
    for nominal, (start, stop) in zip(LEVELS_DBM, windows()):
        pins = abs(measure.tone(time, waves["v(rfp)"] - waves["v(rfn)"], RF_FREQUENCY,
                                start, start + RF_PERIODS / RF_FREQUENCY))
        level = measure.dbm(pins)
        if abs(level - nominal) > LEVEL_WITHIN_DB:
            raise measure.MeasureError(f"the window from {start * 1e6:.2f} us holds {level:.2f} dBm at the pins,"
                                       f" not the deck's {nominal:g} dBm")
        inputs.append(level)
        for path, (name_p, name_n) in {"i": ("v(ifip)", "v(ifin)"), "q": ("v(ifqp)", "v(ifqn)")}.items():
            output = abs(measure.tone(time, waves[name_p] - waves[name_n], IF_FREQUENCY, start, stop))
            gains[path].append(measure.db20(output / pins))

    points = {path: measure.falls_by(inputs, gains[path], DROP_DB) for path in gains}
    return {"p1db_i_dbm": points["i"], "p1db_q_dbm": points["q"], "p1db_dbm": measure.lowest(points)[1],
            "cg_first_db": measure.lowest({path: gains[path][0] for path in gains})[1]}


if __name__ == "__main__":
    measure.post(main)
