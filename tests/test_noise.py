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
    terms, gain, shared, _ = noise.budget(quiet, quiet, quiet, 900e-15, 300e-15, 30e-15, kelvin)
    kt = noise.BOLTZMANN * kelvin
    assert gain == pytest.approx(600 / 900)
    assert shared == pytest.approx(600 / 900 * 300 / 330)
    assert terms["clamp"] == pytest.approx(math.sqrt(kt / 900e-15) * 900 / 600)
    assert terms["hold"] == pytest.approx(math.sqrt(kt * 200e-15) / 300e-15 * 900 / 600)
    assert terms["total"] == pytest.approx(math.sqrt(terms["clamp"] ** 2 + terms["hold"] ** 2 + terms["bus_reset"] ** 2))


def test_swapped_capacitors_fail():
    quiet = [(10 ** (k / 10), 0.0) for k in range(0, 20)]
    with pytest.raises(BenchError):
        noise.budget(quiet, quiet, quiet, 300e-15, 900e-15, 30e-15, 300.0)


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


def test_vcl_fast_white_noise_doubles_and_is_referred_through_the_bank():
    rows = single_pole(20e-9, 10e6)
    shares, _ = noise.vcl_terms(rows, 0.5)
    line = math.sqrt(noise.integrate(rows))
    assert shares["long"] == pytest.approx(math.sqrt(2) * line / 0.5, rel=0.03)


def test_vcl_slow_noise_mostly_cancels():
    # a single pole's samples T apart differ by 2 sigma^2 (1 - exp(-2 pi fc T))
    rows = single_pole(1e-6, 1e3)
    shares, _ = noise.vcl_terms(rows, 1.0)
    sigma = math.sqrt(noise.integrate(rows))
    expected = sigma * math.sqrt(2 * (1 - math.exp(-2 * math.pi * 1e3 * noise.VCL_INTERVALS["long"])))
    assert shares["long"] == pytest.approx(expected, rel=0.05)
    assert shares["long"] < 0.3 * sigma


def test_vcl_term_enters_the_total():
    quiet = [(10 ** (k / 40), 0.0) for k in range(0, 401)]
    rows = single_pole(20e-9, 10e6)
    terms, gain, _, shares = noise.budget(quiet, quiet, rows, 900e-15, 300e-15, 30e-15, 300.0)
    assert terms["vcl"] == pytest.approx(max(shares.values()))
    assert terms["vcl"] == pytest.approx(math.sqrt(2 * noise.integrate(rows)) / gain, rel=0.03)
    others = [terms[name] for name in ("column", "clamp", "hold", "bus_reset", "buffer", "vcl")]
    assert terms["total"] == pytest.approx(math.sqrt(sum(value ** 2 for value in others)))


def tone(frequency, level):
    """A narrow band of density level around one frequency, zero elsewhere."""
    rows = [(frequency * (1 + k / 1000), level if abs(k) <= 5 else 0.0) for k in range(-50, 51)]
    return rows


def test_vcl_worse_bank_in_either_order():
    rows = tone(1 / (2 * 1e-6), 1e-6)
    first, worse_first = noise.vcl_terms(rows, 1.0, {"a": 1e-6, "b": 2e-6})
    second, worse_second = noise.vcl_terms(rows, 1.0, {"b": 2e-6, "a": 1e-6})
    assert worse_first == worse_second == "a"
    assert first["a"] > 10 * first["b"]
    rows = tone(1 / (2 * 2e-6), 1e-6)
    _, worse_first = noise.vcl_terms(rows, 1.0, {"a": 1e-6, "b": 2e-6})
    _, worse_second = noise.vcl_terms(rows, 1.0, {"b": 2e-6, "a": 1e-6})
    assert worse_first == worse_second == "b"


def test_vcl_without_gain_or_interval_fails():
    rows = single_pole(20e-9, 10e6)
    with pytest.raises(BenchError):
        noise.vcl_terms(rows, 0.0)
    with pytest.raises(BenchError):
        noise.vcl_terms(rows, 0.5, {})
