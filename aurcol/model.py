"""Dual-capture column model, after "High Dynamic Range Image Sensors" (Image Sensor Model, Multiple Capture).

Currents and times are those of silicon. Benches compress time 1000 times and scale currents up 1000 times,
which leaves every charge unchanged.
"""

import math
from dataclasses import dataclass, replace

ELECTRON = 1.602176634e-19  # C
BOLTZMANN = 1.380649e-23  # J/K


class ModelError(ValueError):
    """Parameters or inputs that the model cannot evaluate."""


def ktc_reset_noise_e(capacitance, temperature_c, cds=True):
    """Reset noise of a hard-reset node in electrons rms. CDS on a 3T pixel doubles its power."""
    if capacitance <= 0:
        raise ModelError(f"node capacitance {capacitance} F is not positive")
    power = BOLTZMANN * (temperature_c + 273.15) * capacitance / ELECTRON**2
    return math.sqrt(2 * power if cds else power)


@dataclass(frozen=True)
class Parameters:
    conversion_gain_uv: float = 8.7  # uV/e- at the column line, 16 fF and a follower gain of 0.87
    bank_gain: float = 0.65  # k_eff, column line to delivered S1 - S0
    output_offset_v: float = 0.0  # delivered S1 - S0 of a read with no charge
    q_sat: float = 40000.0  # e-, well of one capture
    swing_v: float = 0.5  # V at the column line, a full well must fit in it
    read_noise_uv: float = 345.0  # rms at the column line, one CDS read, photodiode reset excluded
    reset_noise_e: float = 71.9  # rms after CDS, kT/C of 16 fF at 27 C doubled in power
    offset_fpn_mv: float = 0.8  # sigma at the column line after CDS
    bank_mismatch_pct: float = 0.15  # sigma of the short bank's gain against the long bank's
    dark_current: float = 2.06e-15  # A on silicon out of pd, the corner's dark current plus the node's own, can be negative
    long_offset_v: float = 0.0  # delivered, a dark long read's offset beyond bank L's own (select edge's kick, releases)
    short_bank_gain: float | None = None  # k_eff of bank S read first, None for bank_gain
    short_offset_v: float | None = None  # delivered S1 - S0 of a dark short pick with no charge, None for output_offset_v
    trip_e: float | None = None  # collected long charge at which the comparator trips, None for the well
    clip_v: float | None = None  # delivered value of a sample whose column has bottomed out
    t_long: float = 30e-3  # s
    ratio: int = 16

    @property
    def t_short(self):
        return self.t_long / self.ratio

    @property
    def trip(self):
        return self.q_sat if self.trip_e is None else self.trip_e

    @property
    def delivered_gain(self):
        """Conversion gain at the delivered output, V/e-."""
        return self.conversion_gain_uv * 1e-6 * self.bank_gain

    @property
    def full_swing_v(self):
        """Delivered excursion of a full well."""
        return self.delivered_gain * self.q_sat

    def check(self):
        positive = ("conversion_gain_uv", "bank_gain", "q_sat", "swing_v", "t_long")
        for name in positive:
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"{name} = {value} must be a positive number")
        for name in ("read_noise_uv", "reset_noise_e", "offset_fpn_mv", "bank_mismatch_pct"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise ModelError(f"{name} = {value} must be a number of at least 0")
        for name in ("dark_current", "output_offset_v", "long_offset_v"):
            if not math.isfinite(getattr(self, name)):
                raise ModelError(f"{name} = {getattr(self, name)} is not a number")
        if not (math.isfinite(self.trip) and self.trip > 0):
            raise ModelError(f"trip_e = {self.trip_e} must be a positive number")
        if self.conversion_gain_uv * 1e-6 * self.trip > self.swing_v:
            raise ModelError(f"a trip at {self.trip:.0f} e- lies beyond the {self.swing_v:.3f} V swing")
        for name in ("short_bank_gain", "short_offset_v"):
            value = getattr(self, name)
            if value is not None and not math.isfinite(value):
                raise ModelError(f"{name} = {value} is not a number")
        if self.short_bank_gain is not None and self.short_bank_gain <= 0:
            raise ModelError(f"short_bank_gain = {self.short_bank_gain} must be positive")
        if self.clip_v is not None and not (math.isfinite(self.clip_v) and self.clip_v > self.output_offset_v):
            raise ModelError(f"clip_v = {self.clip_v} must be a number above the output offset")
        if int(self.ratio) != self.ratio or self.ratio < 2:
            raise ModelError(f"ratio = {self.ratio} must be an integer of at least 2")
        if self.conversion_gain_uv * 1e-6 * self.q_sat > self.swing_v:
            raise ModelError(f"a full well of {self.q_sat:.0f} e- needs more than the {self.swing_v:.3f} V swing")
        return self


# SIGNAL
def raw_charge(current, time, parameters):
    """Photo and dark charge of one capture in electrons, before any limit.

    A net node current into pd holds the node at the reset level, so the charge never goes below zero.
    """
    if current < 0 or time <= 0:
        raise ModelError(f"photocurrent {current} A and capture time {time} s are out of range")
    return max((current + parameters.dark_current) * time / ELECTRON, 0.0)


def collected(current, time, parameters):
    """Q(i) in electrons: photo and dark charge of one capture, saturating at Q_sat."""
    return min(raw_charge(current, time, parameters), parameters.q_sat)


def seam_current(parameters):
    """Photocurrent at which the comparator calls the long capture saturated, q Q_trip / t_long - i_dc."""
    return ELECTRON * parameters.trip / parameters.t_long - parameters.dark_current


def largest_current(parameters, ratio=None):
    """Largest photocurrent that one capture of t_long / ratio leaves unsaturated."""
    ratio = parameters.ratio if ratio is None else ratio
    return ratio * ELECTRON * parameters.q_sat / parameters.t_long - parameters.dark_current


def long_picked(current, parameters):
    return raw_charge(current, parameters.t_long, parameters) < parameters.trip


def picked(current, parameters):
    """Last Sample Before Saturation: the long capture unless the comparator trips on it, as (time, charge)."""
    if long_picked(current, parameters):
        return parameters.t_long, raw_charge(current, parameters.t_long, parameters)
    return parameters.t_short, collected(current, parameters.t_short, parameters)


def merged(current, parameters):
    """Merged output in long-capture electrons: the short sample is scaled by the ratio."""
    time, charge = picked(current, parameters)
    return charge * parameters.t_long / time


def delivered(charge, parameters):
    """S1 - S0 in volts for a collected charge in electrons."""
    return parameters.output_offset_v + parameters.delivered_gain * min(charge, parameters.q_sat)


def delivered_pick(current, parameters):
    """S1 - S0 of the picked sample in volts: each bank's own gain and offset, the long capture's select kick,
    and the column's own clip."""
    long = long_picked(current, parameters)
    charge = raw_charge(current, parameters.t_long if long else parameters.t_short, parameters)
    if long:
        value = parameters.output_offset_v + parameters.long_offset_v + parameters.delivered_gain * charge
    else:
        gain = parameters.bank_gain if parameters.short_bank_gain is None else parameters.short_bank_gain
        offset = parameters.output_offset_v if parameters.short_offset_v is None else parameters.short_offset_v
        value = offset + parameters.conversion_gain_uv * 1e-6 * gain * charge
    if parameters.clip_v is not None:
        value = min(value, parameters.clip_v)
    return value


# NOISE
def read_power(parameters, short=False, charge=0.0):
    """Read noise power in electrons squared: reset, read and FPN, and bank gain FPN on a short sample."""
    gain = parameters.conversion_gain_uv
    power = parameters.reset_noise_e**2
    power += (parameters.read_noise_uv / gain) ** 2
    power += (parameters.offset_fpn_mv * 1e3 / gain) ** 2
    if short:
        power += (parameters.bank_mismatch_pct / 100 * charge) ** 2
    return power


def noise_power(current, time, parameters, short=False):
    """Noise power of one capture in electrons squared: shot noise of photo and dark charge plus read power."""
    shot = collected(current, time, parameters)
    return shot + read_power(parameters, short, shot)


def snr_capture(current, time, parameters, short=False):
    """SNR in dB of one capture of the given time, input referred."""
    if current <= 0:
        raise ModelError("SNR needs a positive photocurrent")
    signal = current * time / ELECTRON
    return 10 * math.log10(signal**2 / noise_power(current, time, parameters, short))


def snr(current, parameters):
    """SNR in dB of the merged output."""
    time, _ = picked(current, parameters)
    return snr_capture(current, time, parameters, short=time < parameters.t_long)


def seam_dip_db(parameters):
    """SNR lost where the merge moves from the long to the short capture."""
    current = seam_current(parameters)
    if current <= 0:
        raise ModelError("the dark current alone saturates the long capture, so there is no seam")
    long_snr = snr_capture(current, parameters.t_long, parameters)
    short_snr = snr_capture(current, parameters.t_short, parameters, short=True)
    return long_snr - short_snr


def smallest_current(parameters):
    """Input-referred noise current in the dark over the long capture."""
    dark = abs(parameters.dark_current) * parameters.t_long / ELECTRON
    return ELECTRON / parameters.t_long * math.sqrt(dark + read_power(parameters))


def dynamic_range_db(parameters, dual=True):
    """DR in dB, of the merged pair or of the long capture alone."""
    largest = largest_current(parameters, parameters.ratio if dual else 1)
    if largest <= 0:
        raise ModelError("the dark current alone saturates the capture")
    return 20 * math.log10(largest / smallest_current(parameters))


# TRANSFER CURVE
def transfer_points(parameters):
    """Named silicon photocurrents of the transfer comparison, from dark to both captures saturated.

    Two points sit at 0.9 and 1.1 of the seam, so the comparator's decision is part of the comparison. The last
    point leaves four wells in the short capture, which bottoms out the column.
    """
    seam = seam_current(parameters)
    if seam <= 0:
        raise ModelError("the dark current alone trips the comparator, so there is no seam")
    short_well = largest_current(parameters)
    return [
        ("dark", 0.0),
        ("quarter_long", 0.25 * seam),
        ("mid_long", 0.5 * seam),
        ("below_seam", 0.9 * seam),
        ("above_seam", 1.1 * seam),
        ("mid_short", 0.5 * short_well),
        ("top_short", 0.9 * short_well),
        ("both_saturated", 4 * short_well),
    ]


def transfer_error_pct(model_values, transistor_values, full_swing):
    """Largest difference between model and transistors, as a share of the full delivered swing."""
    if not model_values or len(model_values) != len(transistor_values):
        raise ModelError(f"{len(model_values)} model values against {len(transistor_values)} transistor values")
    if not (math.isfinite(full_swing) and full_swing > 0):
        raise ModelError(f"full swing {full_swing} V is not a positive number")
    worst = 0.0
    for model_value, transistor_value in zip(model_values, transistor_values):
        if not (math.isfinite(model_value) and math.isfinite(transistor_value)):
            raise ModelError(f"value {model_value} or {transistor_value} is not a finite number")
        worst = max(worst, abs(model_value - transistor_value))
    return 100 * worst / full_swing


def with_changes(parameters, **changes):
    return replace(parameters, **changes).check()
