import numpy as np

from cabix.measure.common import MeasureError, NoCrossing, rising, same_length, scalar, vector

# A loop whose lowest-frequency phase is farther than this from 0 is not negative feedback
FEEDBACK_PHASE = 90.0


def _frequency(values):
    frequency = vector("the frequency", values, complex)
    if np.any(frequency.imag != 0):
        raise MeasureError("the frequency has an imaginary part")
    frequency = rising("the frequency", frequency.real)
    if frequency[0] <= 0:
        raise MeasureError(f"the frequency starts at {frequency[0]:g} Hz, not above zero")
    return frequency


def gain(frequency, numerator, denominator, at):
    """Magnitude of numerator / denominator at the frequency at, interpolated in log frequency between points."""
    frequency = _frequency(frequency)
    numerator = vector("the numerator", numerator, complex)
    denominator = vector("the denominator", denominator, complex)
    same_length(frequency=frequency, numerator=numerator, denominator=denominator)
    at = scalar("the gain frequency", at)
    tolerance = 1e-9 * at
    if not frequency[0] - tolerance <= at <= frequency[-1] + tolerance:
        raise MeasureError(f"{at:g} Hz is outside the data, {frequency[0]:g} to {frequency[-1]:g} Hz")
    if np.any(denominator == 0):
        raise MeasureError("the denominator is zero at a frequency of the data")
    magnitude = np.abs(numerator / denominator)
    if frequency.size == 1:
        return float(magnitude[0])
    return float(np.interp(np.log(at), np.log(frequency), magnitude))


def loop_gain(voltage, current):
    """Loop gain from Middlebrook's two injections at one point of the loop.

    voltage is -v(return side) / v(driven side) with a series voltage source, current is
    -i(return side) / i(driven side) with a shunt current source. Either alone is the loop gain only
    where one side's impedance dwarfs the other's.
    """
    voltage = vector("the voltage injection ratio", voltage, complex)
    current = vector("the current injection ratio", current, complex)
    same_length(voltage=voltage, current=current)
    denominator = voltage + current + 2
    if np.any(denominator == 0):
        raise MeasureError("the two injection ratios sum to -2, which leaves the loop gain undefined")
    return (voltage * current - 1) / denominator


def phase_margin(frequency, loop):
    """Phase margin in degrees of a loop gain T at its first fall through unity, interpolated in log frequency.

    T is the return ratio, positive at low frequency for a negative-feedback loop.
    """
    frequency = _frequency(frequency)
    loop = vector("the loop gain", loop, complex)
    same_length(frequency=frequency, loop=loop)
    if frequency.size < 2:
        raise MeasureError("a phase margin needs a sweep of two points or more")
    if np.any(loop == 0):
        raise MeasureError("the loop gain is zero at a frequency of the data")

    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > FEEDBACK_PHASE:
        raise MeasureError(f"the loop gain has a phase of {phase[0]:.1f} degrees at {frequency[0]:g} Hz, "
                           "so the loop is not negative feedback there")
    decibels = 20 * np.log10(np.abs(loop))
    if decibels[0] <= 0:
        raise NoCrossing(f"the loop gain is {decibels[0]:.2f} dB at {frequency[0]:g} Hz, already at or below unity")
    falls = (decibels[:-1] > 0) & (decibels[1:] <= 0)
    if not falls.any():
        raise NoCrossing(f"the loop gain never falls to unity up to {frequency[-1]:g} Hz "
                         f"({decibels[-1]:.2f} dB there)")
    index = int(np.argmax(falls))
    low, high = np.log(frequency[index]), np.log(frequency[index + 1])
    share = decibels[index] / (decibels[index] - decibels[index + 1])
    unity = low + share * (high - low)
    return float(180.0 + np.interp(unity, [low, high], phase[index:index + 2]))


def bandwidth(frequency, numerator, denominator):
    """Frequency in Hz where |numerator / denominator| first falls 3 dB below its value at the first point,
    interpolated in log frequency; a sweep that never falls that far is NoCrossing."""
    frequency = _frequency(frequency)
    numerator = vector("the numerator", numerator, complex)
    denominator = vector("the denominator", denominator, complex)
    same_length(frequency=frequency, numerator=numerator, denominator=denominator)
    if frequency.size < 2:
        raise MeasureError("a bandwidth needs a sweep of two points or more")
    if np.any(denominator == 0):
        raise MeasureError("the denominator is zero at a frequency of the data")
    decibels = 20 * np.log10(np.abs(numerator / denominator))
    drop = decibels - decibels[0] + 10 * np.log10(2)
    falls = (drop[:-1] > 0) & (drop[1:] <= 0)
    if not falls.any():
        raise NoCrossing(f"the gain never falls 3 dB up to {frequency[-1]:g} Hz")
    index = int(np.argmax(falls))
    share = drop[index] / (drop[index] - drop[index + 1])
    low, high = np.log(frequency[index]), np.log(frequency[index + 1])
    return float(np.exp(low + share * (high - low)))
