import math


def sweep(poles, dc_gain, sign=1.0, start=10.0, stop=1e10, per_decade=40):
    """(f, T) of sign * dc_gain / prod(1 + j f / p) on a log grid."""
    count = int(round(per_decade * math.log10(stop / start)))
    points = []
    for index in range(count + 1):
        frequency = start * 10 ** (index / per_decade)
        gain = complex(sign * dc_gain)
        for pole in poles:
            gain /= complex(1.0, frequency / pole)
        points.append((frequency, gain))
    return points


def exact(poles, dc_gain):
    """Unity-gain frequency by bisection and the phase margin from the poles' arctangents."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        size = dc_gain / math.prod(math.hypot(1.0, middle / pole) for pole in poles)
        low, high = (middle, high) if size > 1.0 else (low, middle)
    crossing = math.sqrt(low * high)
    return 180.0 - sum(math.degrees(math.atan(crossing / pole)) for pole in poles), crossing


def write_loop(path, points, order=("loop_re", "loop_im")):
    rows = [" frequency " + " ".join(order)]
    for frequency, gain in points:
        parts = {"loop_re": gain.real, "loop_im": gain.imag}
        rows.append(f" {frequency:.8e} " + " ".join(f"{parts[name]:.10e}" for name in order))
    path.write_text("\n".join(rows) + "\n")
    return path
