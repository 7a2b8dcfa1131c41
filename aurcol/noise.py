"""Read noise at the column line from the bench's .noise spectra and the banks' sampled kT/C.

ngspice has no periodic noise analysis, so this is an estimate. The column's spectrum, filtered by its path
through the hold switch onto C_C, is weighted by the CDS difference of the two samples, the buffer's spectrum on
the ADC capacitor by the difference S1 - S0, and each switch release adds the kT/C charge of the capacitance it
leaves. vcl is frozen on x when a bank's clamp opens and put on the bus again for S0, so its spectrum is weighted
by the difference of those two samples, for each bank, and the worse bank counts.
"""

import math
import os
import sys
from pathlib import Path

from aurcol.logread import BenchError, values

BOLTZMANN = 1.380649e-23
CLOCK = 62.5e-9
CDS_INTERVAL = 19 * CLOCK            # bank L clamps the signal at clock 16 and holds the reset level at clock 35
OUTPUT_INTERVAL = 25 * CLOCK         # the ADC takes S0 at clock 86 and S1 at clock 111
VCL_INTERVALS = {"long": 70 * CLOCK, "short": 21 * CLOCK}   # cl_l opens at clock 16 and cl_s at 65, S0 at 86


def spectrum(path):
    """(frequency, density in V/sqrt(Hz)) pairs from a wrdata file, in rising frequency."""
    rows = []
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"no spectrum: {error}") from None
    for line in lines:
        words = line.split()
        if not words:
            continue
        try:
            frequency, density = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise BenchError(f"{path}: unreadable line {line.strip()!r}") from None
        rows.append((frequency, density))
    if len(rows) < 10 or any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise BenchError(f"{path}: fewer than 10 points, or frequencies that do not rise")
    return rows


def integrate(rows, interval=None):
    """Integral of the power density, or of the power that survives the difference of two samples interval apart.

    The difference passes 2 (1 - cos(2 pi f interval)), which swings faster than a log grid above 1 / interval,
    so it is integrated exactly over each segment with the segment's mean density."""
    total = 0.0
    for (f1, d1), (f2, d2) in zip(rows, rows[1:]):
        power = 0.5 * (d1 ** 2 + d2 ** 2)
        if interval is None:
            total += power * (f2 - f1)
        else:
            phase = 2.0 * math.pi * interval
            total += power * (2.0 * (f2 - f1) - 2.0 * (math.sin(phase * f2) - math.sin(phase * f1)) / phase)
    return total


def filtered(rows, path):
    """The density rows seen through a transfer magnitude given on the same frequencies."""
    if len(rows) != len(path) or any(abs(a[0] - b[0]) > 1e-6 * a[0] for a, b in zip(rows, path)):
        raise BenchError("the spectrum and its transfer are not on the same frequencies")
    return [(frequency, density * gain) for (frequency, density), (_, gain) in zip(rows, path)]


def vcl_terms(rows, gain, intervals=None):
    """vcl's share at the column line for each bank, in V, and the name of the worse bank."""
    if not gain > 0:
        raise BenchError(f"bank gain {gain} is not positive")
    intervals = VCL_INTERVALS if intervals is None else intervals
    if not intervals:
        raise BenchError("no clamp-to-S0 interval")
    shares = {name: math.sqrt(integrate(rows, interval)) / gain for name, interval in intervals.items()}
    return shares, max(shares, key=shares.get)


def budget(column_rows, ota_rows, vcl_rows, c_on, c_off, c_bus, kelvin):
    """Each term's rms at the column line, in V, and their root sum of squares."""
    kt = BOLTZMANN * kelvin
    c_couple = c_on - c_off
    if not (c_couple > 0 and c_off > 0 and c_bus > 0):
        raise BenchError(f"capacitances out of order: on {c_on}, off {c_off}, bus {c_bus}")
    gain = c_couple / c_on
    shared = gain * c_off / (c_off + c_bus)
    series = c_couple * c_off / (c_couple + c_off)
    terms = {
        "column": math.sqrt(integrate(column_rows, CDS_INTERVAL)),
        "clamp": math.sqrt(kt / c_on) / gain,
        "hold": math.sqrt(kt * series) / c_off / gain,
        "bus_reset": math.sqrt(kt * c_bus) / (c_bus + c_off) / shared,
        "buffer": math.sqrt(integrate(ota_rows, OUTPUT_INTERVAL)) / shared,
    }
    shares, worse = vcl_terms(vcl_rows, gain)
    terms["vcl"] = shares[worse]
    terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    return terms, gain, shared, shares


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        found = values((folder / "run.log").read_text(), ["c_x_on_f", "c_x_off_f", "c_bus_f"])
        column = filtered(spectrum(folder / "noise_col.txt"), spectrum(folder / "transfer_col.txt"))
        vcl_rows = spectrum(folder / "noise_vcl.txt")
        terms, gain, shared, shares = budget(column, spectrum(folder / "noise_ota.txt"), vcl_rows, found["c_x_on_f"],
                                             found["c_x_off_f"], found["c_bus_f"], kelvin)
    except (KeyError, OSError, ValueError, BenchError) as error:
        print(f"noise figures: {error}", file=sys.stderr)
        return 1
    for name, value in terms.items():
        print(f"{name}_uv = {value * 1e6:.4g}")

    # vcl is shared by every column, so its term is row noise, the same in every column of a row
    for name, value in shares.items():
        print(f"vcl_row_{name}_uv = {value * 1e6:.4g}")
    print(f"vcl_line_rms_uv = {math.sqrt(integrate(vcl_rows)) * 1e6:.4g}")
    print(f"read_noise_uv = {terms['total'] * 1e6:.4g}")
    print(f"bank_gain = {gain:.4g}")
    print(f"bank_gain_shared = {shared:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
