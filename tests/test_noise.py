import math

import pytest

from aurcol import noise
from aurcol.logread import BenchError


def single_pole(level, corner):
    """A white density of level V/sqrt(Hz) through one pole at corner Hz, 1 Hz to 10 GHz."""
    frequencies = [10 ** (k / 40) for k in range(0, 401)]
    return [(f, level / math.sqrt(1 + (f / corner) ** 2)) for f in frequencies]


def test_single_pole_integral():
    rows = single_pole(100e-9, 1e6)
    assert noise.integrate(rows) == pytest.approx((100e-9) ** 2 * math.pi / 2 * 1e6, rel=0.02)


def test_cds_doubles_fast_white_noise():
    rows = single_pole(100e-9, 10e6)
    plain = noise.integrate(rows)
    assert noise.integrate(rows, 1e-6) == pytest.approx(2 * plain, rel=0.03)


def test_cds_rejects_slow_noise():
    rows = single_pole(100e-9, 100.0)
    assert noise.integrate(rows, 1e-6) < 0.01 * noise.integrate(rows)


def test_switch_terms_from_known_capacitors():
    quiet = [(10 ** (k / 10), 0.0) for k in range(0, 20)]
    kelvin = 300.0
    terms, gain, shared = noise.budget(quiet, quiet, 900e-15, 300e-15, 30e-15, kelvin)
    kt = noise.BOLTZMANN * kelvin
    assert gain == pytest.approx(600 / 900)
    assert shared == pytest.approx(600 / 900 * 300 / 330)
    assert terms["clamp"] == pytest.approx(math.sqrt(kt / 900e-15) * 900 / 600)
    assert terms["hold"] == pytest.approx(math.sqrt(kt * 200e-15) / 300e-15 * 900 / 600)
    assert terms["total"] == pytest.approx(math.sqrt(terms["clamp"] ** 2 + terms["hold"] ** 2 + terms["bus_reset"] ** 2))


def test_swapped_capacitors_fail():
    quiet = [(10 ** (k / 10), 0.0) for k in range(0, 20)]
    with pytest.raises(BenchError):
        noise.budget(quiet, quiet, 300e-15, 900e-15, 30e-15, 300.0)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(BenchError):
        noise.spectrum(tmp_path / "none.txt")


def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("1 2\n3 x\n")
    with pytest.raises(BenchError):
        noise.spectrum(path)


def test_transfer_scales_the_density():
    rows = single_pole(100e-9, 1e6)
    half = [(f, 0.5) for f, _ in rows]
    assert noise.integrate(noise.filtered(rows, half)) == pytest.approx(0.25 * noise.integrate(rows))


def test_transfer_on_other_frequencies_fails():
    rows = single_pole(100e-9, 1e6)
    shifted = [(2 * f, 1.0) for f, _ in rows]
    with pytest.raises(BenchError):
        noise.filtered(rows, shifted)
