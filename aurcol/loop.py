"""Phase margin of a loop gain written by an ac sweep as its real and imaginary parts."""

import math

from aurcol.waveform import WaveformError, read_columns

SHORTEST = 10  # frequency points in a sweep


def read_loop(path):
    """(frequency, complex loop gain) pairs from a wrdata file with columns loop_re and loop_im."""
    frequencies, columns = read_columns(path, ["loop_re", "loop_im"], shortest=SHORTEST)
    if frequencies[0] <= 0:
        raise WaveformError(f"{path}: the sweep starts at {frequencies[0]} Hz")
    return [(frequency, complex(real, imaginary))
            for frequency, real, imaginary in zip(frequencies, columns["loop_re"], columns["loop_im"])]


def unwrapped_phase(gains):
    """Phase of each gain in degrees, continuous along the sweep, starting from its principal value."""
    phases = []
    for gain in gains:
        phase = math.degrees(math.atan2(gain.imag, gain.real))
        if phases:
            phase += 360.0 * round((phases[-1] - phase) / 360.0)
        phases.append(phase)
    return phases


def margin(points):
    """Phase margin in degrees and unity-gain frequency in Hz at the first fall of |T| through 1."""
    if len(points) < 2:
        raise WaveformError("fewer than two frequency points")
    frequencies = [frequency for frequency, _ in points]
    gains = [gain for _, gain in points]
    if any(gain == 0 for gain in gains):
        raise WaveformError("the loop gain is zero at some frequency")
    levels = [20.0 * math.log10(abs(gain)) for gain in gains]
    phases = unwrapped_phase(gains)

    for index in range(len(points) - 1):
        upper, lower = levels[index], levels[index + 1]
        if upper >= 0.0 > lower:
            share = upper / (upper - lower)
            low_log, high_log = math.log10(frequencies[index]), math.log10(frequencies[index + 1])
            crossing = 10 ** (low_log + share * (high_log - low_log))
            phase = phases[index] + share * (phases[index + 1] - phases[index])
            return 180.0 + phase, crossing
    raise WaveformError("the loop gain never falls through 0 dB")


def dc_gain_db(points):
    """Loop gain at the lowest swept frequency, in dB."""
    return 20.0 * math.log10(abs(points[0][1]))
