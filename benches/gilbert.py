from henquad import measure

IF_FREQUENCY = 500e3
RF_FREQUENCY = 915.5e6
START, STOP = 0.5e-6, 2.5e-6

# the deck drives 14 mV at the pins
RF_FLOOR = 1e-3

# the gains are compared at equal supply current only
CURRENT_TOLERANCE = 0.02

DESIGNS = ("qmix", "gilbert")


def main(folder):
    waves = measure.read(folder / "gilbert.txt")
    time = waves.time

    def tone(name_p, name_n, frequency):
        return abs(measure.tone(time, waves[name_p] - waves[name_n], frequency, START, STOP))

    figures, currents = {}, {}
    for design in DESIGNS:
        rf = tone(f"v({design}_rfp)", f"v({design}_rfn)", RF_FREQUENCY)
        if rf < RF_FLOOR:
            raise measure.MeasureError(f"the RF tone at the pins of {design} is {rf:.3g} V, below {RF_FLOOR:g} V,"
                                       " so no gain can be formed")
        gains = {"i": measure.db20(tone(f"v({design}_ifip)", f"v({design}_ifin)", IF_FREQUENCY) / rf),
                 "q": measure.db20(tone(f"v({design}_ifqp)", f"v({design}_ifqn)", IF_FREQUENCY) / rf)}
        figures[f"{design}_cg_i_db"] = gains["i"]
        figures[f"{design}_cg_q_db"] = gains["q"]
        figures[f"{design}_cg_db"] = measure.lowest(gains)[1]
        current = -1e3 * measure.mean(time, waves[f"i(vdd{design})"], START, STOP)
        figures[f"{design}_idd_ma"] = currents[f"{design}_idd_ma"] = current

    measure.matched(currents, CURRENT_TOLERANCE)
    return {"cg_advantage_db": figures["qmix_cg_db"] - figures["gilbert_cg_db"], **figures}


if __name__ == "__main__":
    measure.post(main)
