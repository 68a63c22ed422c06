import cmath
import math

from henquad import measure

IF_FREQUENCY = 2e6
RF_FREQUENCY = 917e6
START, STOP = 0.3e-6, 1.3e-6

# the deck drives 14 mV at the pins and the mixer gains about 7 dB
RF_FLOOR = 1e-3
IF_FLOOR = 1e-3

# further than this from quadrature, the phase says a broken path, not an error
QUADRATURE_WITHIN_DEG = 45.0


def main(folder):
    waves = measure.read(folder / "imbalance.txt")
    time = waves.time

    def tone(name_p, name_n, frequency):
        return measure.tone(time, waves[name_p] - waves[name_n], frequency, START, STOP)

    rf = abs(tone("v(rfp)", "v(rfn)", RF_FREQUENCY))
    if rf < RF_FLOOR:
        raise measure.MeasureError(f"the RF tone at the pins is {rf:.3g} V, below {RF_FLOOR:g} V")
    in_phase = tone("v(ifip)", "v(ifin)", IF_FREQUENCY)
    quadrature = tone("v(ifqp)", "v(ifqn)", IF_FREQUENCY)
    for name, value in (("I", in_phase), ("Q", quadrature)):
        if abs(value) < IF_FLOOR:
            raise measure.MeasureError(f"the {name} output's IF tone is {abs(value):.3g} V, below {IF_FLOOR:g} V")

    # I leads Q by 90 degrees for an RF above the LO; the error is taken from whichever quadrature is
    # nearer, so I and Q swapped flips its sign
    lead = math.degrees(cmath.phase(in_phase / quadrature))
    error = lead - math.copysign(90.0, lead)
    if abs(error) > QUADRATURE_WITHIN_DEG:
        raise measure.MeasureError(f"I leads Q by {lead:.1f} degrees, not near 90 degrees either way")
    return {"amplitude_db": measure.db20(abs(in_phase) / abs(quadrature)), "phase_error_deg": error}


if __name__ == "__main__":
    measure.post(main)
