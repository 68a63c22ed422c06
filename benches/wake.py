import math

from henquad import measure

# PD falls at 0.2 us and rises again at 3 us, with the LO and RF still on; the wake's figures end at
# the second edge, Vce is taken over the whole run, and the power-down entered from operation is
# read over its last 0.2 us (183 LO periods)
PD_FALL = 0.2e-6
PD_RISE = 3e-6
STOP = 4e-6
FINAL = 0.5e-6
ASLEEP_AGAIN = 0.2e-6
LO_FREQUENCY = 915e6
RF_FREQUENCY = 915.5e6
WITHIN_DB = 1.0
POWERDOWN_BELOW_DB = 20.0

# the deck drives 14 mV at the pins
RF_FLOOR = 1e-3

# M1's drains, which float once the switches stop conducting unless they are clamped; a drain whose
# mean over the last 0.1 us differs by more than 1 mV from its mean over the 0.1 us before is still
# moving, and the record's end is then not the settled power-down
DRAINS = ("v(xdut.dp)", "v(xdut.dn)")
DRIFT_WINDOW = 0.1e-6
DRIFT_MAX = 1e-3

# collector and emitter of every switching npn13G2: each IF net is a collector in both quads, and the
# replica quad, whose bases share the LO nets, sits between RC and RD
COLLECTOR_EMITTER = [(collector, emitter) for collector in ("v(ifip)", "v(ifin)", "v(ifqp)", "v(ifqn)")
                     for emitter in ("v(xdut.dp)", "v(xdut.dn)")] + [("v(xdut.rc)", "v(xdut.rd)")]


def main(folder):
    waves = measure.read(folder / "wake.txt")
    time = waves.time
    if time[0] > 0 or time[-1] < STOP:
        raise measure.MeasureError(f"wake.txt runs from {time[0]:.4g} s to {time[-1]:.4g} s, not 0 to {STOP:g} s")

    # the edges
    pd = waves["v(pd)"]
    high = pd.max()
    awake = (time > PD_FALL + 1e-9) & (time < PD_RISE)
    if not (high > 0 and (pd[time < PD_FALL] > high / 2).all() and (pd[awake] < high / 2).all()
            and (pd[time > PD_RISE + 1e-9] > high / 2).all()):
        raise measure.MeasureError(f"v(pd) is not high before {PD_FALL:g} s, low from then to {PD_RISE:g} s and"
                                   f" high after that")

    # envelope, over one LO period
    in_phase = waves["v(ifip)"] - waves["v(ifin)"]
    quadrature = waves["v(ifqp)"] - waves["v(ifqn)"]
    ends, envelope = measure.moving_mean(time, (in_phase ** 2 + quadrature ** 2) ** 0.5, 1 / LO_FREQUENCY)
    final = measure.mean(ends, envelope, PD_RISE - FINAL, PD_RISE)
    asleep = measure.maximum(ends, envelope, ends[0], PD_FALL)
    if not asleep <= final * 10 ** (-POWERDOWN_BELOW_DB / 20):
        raise measure.MeasureError(f"the envelope reaches {asleep:.3g} V in power-down, not {POWERDOWN_BELOW_DB:g} dB"
                                   f" below its final {final:.3g} V, so the mixer did not wake")
    before = ends <= PD_RISE
    settled = measure.last_outside(ends[before], envelope[before], final * 10 ** (-WITHIN_DB / 20),
                                   final * 10 ** (WITHIN_DB / 20), PD_FALL)
    if settled is None or settled >= PD_RISE - FINAL:
        raise measure.MeasureError(f"the envelope does not stay within {WITHIN_DB:g} dB of its final value before"
                                   f" the last {FINAL * 1e6:g} us, so no settling time is found")

    # gain from the envelope against the pins, over whole RF periods of the final window
    start = PD_RISE - math.floor(FINAL * RF_FREQUENCY) / RF_FREQUENCY
    rf = abs(measure.tone(time, waves["v(rfp)"] - waves["v(rfn)"], RF_FREQUENCY, start, PD_RISE))
    if rf < RF_FLOOR:
        raise measure.MeasureError(f"the RF tone at the pins is {rf:.3g} V, below {RF_FLOOR:g} V, so no gain can be formed")

    vce = {f"{collector}-{emitter}": measure.maximum(time, waves[collector] - waves[emitter], 0.0, STOP)
           for collector, emitter in COLLECTOR_EMITTER}
    drain = {name: measure.minimum(time, waves[name], PD_RISE, STOP) for name in DRAINS}
    for name in DRAINS:
        late = measure.mean(time, waves[name], STOP - DRIFT_WINDOW, STOP)
        earlier = measure.mean(time, waves[name], STOP - 2 * DRIFT_WINDOW, STOP - DRIFT_WINDOW)
        if not abs(late - earlier) <= DRIFT_MAX:
            raise measure.MeasureError(f"{name} moves {1e3 * (late - earlier):.3g} mV over the last"
                                       f" {DRIFT_WINDOW * 1e6:g} us, so the power-down is not settled at the end")
    current = -measure.mean(time, waves["i(vdd)"], STOP - ASLEEP_AGAIN, STOP)
    return {"t_wake_us": 1e6 * (settled - PD_FALL), "final_cg_db": measure.db20(final / rf),
            "vce_max_v": measure.highest(vce)[1], "drain_min_v": measure.lowest(drain)[1],
            "ipd_after_ua": 1e6 * current}


if __name__ == "__main__":
    measure.post(main)
