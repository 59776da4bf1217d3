# Crossover and phase margin of a loop gain measured at points

import math

from model.analysis import MeasurementError


def crossover(points):
    """Unity-gain frequency and phase margin from a mapping of frequency to complex loop gain.

    The gain is the return ratio T, whose phase is -180 deg where the loop
    would oscillate. Gain in dB and unwrapped phase are interpolated on a log
    frequency axis between the two points around the first fall through 0 dB.
    """
    if len(points) < 2:
        raise MeasurementError("at least two points are needed")
    rows = []
    for frequency, gain in sorted(points.items()):
        gain = complex(gain)
        if not (frequency > 0 and math.isfinite(frequency) and math.isfinite(gain.real)
                and math.isfinite(gain.imag)) or gain == 0:
            raise MeasurementError(f"the point at {frequency} is not a finite, nonzero gain")
        rows.append((frequency, 20 * math.log10(abs(gain)), math.degrees(math.atan2(gain.imag, gain.real))))

    # unwrap the phase from the lowest point, which is held within (-360, 0]
    unwrapped = []
    for frequency, level, phase in rows:
        if not unwrapped:
            phase = phase - 360.0 if phase > 0 else phase
        else:
            previous = unwrapped[-1][2]
            phase += 360.0 * round((previous - phase) / 360.0)
        unwrapped.append((frequency, level, phase))

    # interpolate at the first fall through 0 dB
    for (f1, g1, p1), (f2, g2, p2) in zip(unwrapped, unwrapped[1:]):
        if g1 >= 0 > g2:
            share = g1 / (g1 - g2)
            frequency = math.exp(math.log(f1) + share * (math.log(f2) - math.log(f1)))
            phase = p1 + share * (p2 - p1)
            return frequency, 180.0 + phase
    raise MeasurementError("the gain never falls through 0 dB between the points")
