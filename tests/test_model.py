import math
import unittest

from aurcol import model

QUIET = dict(read_noise_uv=0.0, reset_noise_e=0.0, offset_fpn_mv=0.0, bank_mismatch_pct=0.0)


def parameters(**changes):
    return model.with_changes(model.Parameters(), **changes)


class Signal(unittest.TestCase):
    def test_long_capture_saturates_at_213_6_fa(self):
        current = model.seam_current(parameters(dark_current=0.0))
        self.assertAlmostEqual(current * 1e15, 213.6, delta=0.05)

    def test_dark_current_moves_the_seam_down(self):
        self.assertAlmostEqual(model.seam_current(parameters(dark_current=10e-15)) * 1e15, 203.6, delta=0.05)

    def test_charge_is_linear_then_saturates(self):
        values = parameters(dark_current=0.0)
        self.assertAlmostEqual(model.collected(100e-15, 30e-3, values), 100e-15 * 30e-3 / model.ELECTRON, delta=1e-6)
        self.assertEqual(model.collected(400e-15, 30e-3, values), 40000.0)

    def test_dark_charge_adds(self):
        values = parameters(dark_current=50e-15)
        self.assertAlmostEqual(model.collected(50e-15, 30e-3, values), 100e-15 * 30e-3 / model.ELECTRON, delta=1e-6)

    def test_negative_current_is_refused(self):
        with self.assertRaises(model.ModelError):
            model.collected(-1e-15, 30e-3, parameters())


class Merge(unittest.TestCase):
    def setUp(self):
        self.values = parameters(dark_current=0.0)
        self.seam = model.seam_current(self.values)

    def test_long_sample_below_the_seam(self):
        time, charge = model.picked(0.99 * self.seam, self.values)
        self.assertEqual(time, 30e-3)
        self.assertAlmostEqual(charge, 0.99 * 40000, delta=0.5)

    def test_short_sample_above_the_seam(self):
        time, charge = model.picked(1.01 * self.seam, self.values)
        self.assertEqual(time, 30e-3 / 16)
        self.assertAlmostEqual(charge, 1.01 * 40000 / 16, delta=0.5)

    def test_merged_output_is_continuous_across_the_seam(self):
        below = model.merged(0.999 * self.seam, self.values)
        above = model.merged(1.001 * self.seam, self.values)
        self.assertAlmostEqual(above / below, 1.001 / 0.999, delta=1e-9)

    def test_merged_output_saturates_at_sixteen_wells(self):
        self.assertEqual(model.merged(20 * self.seam, self.values), 16 * 40000)

    def test_delivered_value(self):
        values = parameters(conversion_gain_uv=10.0, bank_gain=0.5, output_offset_v=0.002)
        self.assertAlmostEqual(model.delivered(20000, values), 0.002 + 0.5 * 10e-6 * 20000, delta=1e-12)
        self.assertAlmostEqual(model.delivered(80000, values), 0.002 + 0.5 * 10e-6 * 40000, delta=1e-12)


class Noise(unittest.TestCase):
    def test_ktc_of_16_ff_doubled_by_cds(self):
        single = math.sqrt(model.BOLTZMANN * 300.15 * 16e-15) / model.ELECTRON
        self.assertAlmostEqual(model.ktc_reset_noise_e(16e-15, 27, cds=False), single, delta=1e-9)
        self.assertAlmostEqual(model.ktc_reset_noise_e(16e-15, 27), math.sqrt(2) * single, delta=1e-9)
        self.assertAlmostEqual(model.ktc_reset_noise_e(16e-15, 27), 72.0, delta=0.2)

    def test_shot_limited_snr(self):
        values = parameters(dark_current=0.0, **QUIET)
        current = 10000 * model.ELECTRON / 30e-3
        self.assertAlmostEqual(model.snr(current, values), 40.0, delta=1e-9)

    def test_read_noise_in_electrons(self):
        # 870 uV at 8.7 uV/e- is 100 e- rms, so 10000 e- of signal has SNR 10000^2 / (10000 + 100^2).
        values = parameters(dark_current=0.0, **dict(QUIET, read_noise_uv=870.0))
        current = 10000 * model.ELECTRON / 30e-3
        self.assertAlmostEqual(model.snr(current, values), 10 * math.log10(1e8 / 2e4), delta=1e-9)

    def test_noise_terms_add_in_power(self):
        values = parameters(dark_current=0.0, read_noise_uv=870.0, reset_noise_e=100.0, offset_fpn_mv=0.87,
                            bank_mismatch_pct=0.0)
        self.assertAlmostEqual(model.read_power(values), 3e4, delta=1e-6)

    def test_bank_mismatch_only_on_the_short_sample(self):
        values = parameters(**dict(QUIET, bank_mismatch_pct=1.0))
        self.assertEqual(model.read_power(values, short=False, charge=10000), 0.0)
        self.assertAlmostEqual(model.read_power(values, short=True, charge=10000), 1e4, delta=1e-9)


class Seam(unittest.TestCase):
    def test_dip_is_exactly_ten_log_sixteen_without_read_noise(self):
        self.assertAlmostEqual(model.seam_dip_db(parameters(dark_current=0.0, **QUIET)), 10 * math.log10(16), delta=1e-9)

    def test_dip_stays_exact_with_dark_current(self):
        self.assertAlmostEqual(model.seam_dip_db(parameters(dark_current=20e-15, **QUIET)), 10 * math.log10(16),
                               delta=1e-9)

    def test_dip_with_read_noise_follows_the_two_capture_formula(self):
        values = parameters(dark_current=0.0, **dict(QUIET, read_noise_uv=870.0))
        expected = 10 * math.log10(16**2 * (40000 / 16 + 1e4) / (40000 + 1e4))
        self.assertAlmostEqual(model.seam_dip_db(values), expected, delta=1e-9)

    def test_no_seam_when_dark_current_fills_the_long_well(self):
        with self.assertRaises(model.ModelError):
            model.seam_dip_db(parameters(dark_current=1e-12))


class DynamicRange(unittest.TestCase):
    def test_dual_capture_adds_twenty_log_sixteen(self):
        values = parameters(dark_current=0.0)
        gain = model.dynamic_range_db(values) - model.dynamic_range_db(values, dual=False)
        self.assertAlmostEqual(gain, 20 * math.log10(16), delta=1e-9)

    def test_single_capture_known_value(self):
        values = parameters(dark_current=0.0, **dict(QUIET, reset_noise_e=40.0))
        self.assertAlmostEqual(model.dynamic_range_db(values, dual=False), 20 * math.log10(1000), delta=1e-9)

    def test_dark_current_costs_range(self):
        self.assertLess(model.dynamic_range_db(parameters(dark_current=20e-15)),
                        model.dynamic_range_db(parameters(dark_current=0.0)))


class TransferPoints(unittest.TestCase):
    def test_points_straddle_the_seam_at_a_tenth(self):
        values = parameters(dark_current=2e-15, trip_e=36000.0)
        points = dict(model.transfer_points(values))
        seam = model.seam_current(values)
        self.assertEqual(points["dark"], 0.0)
        self.assertAlmostEqual(points["below_seam"], 0.9 * seam, delta=1e-24)
        self.assertAlmostEqual(points["above_seam"], 1.1 * seam, delta=1e-24)
        self.assertTrue(model.long_picked(points["below_seam"], values))
        self.assertFalse(model.long_picked(points["above_seam"], values))

    def test_points_rise_and_end_with_both_captures_saturated(self):
        values = parameters(dark_current=2e-15)
        currents = [current for _, current in model.transfer_points(values)]
        self.assertEqual(currents, sorted(currents))
        top = model.raw_charge(currents[-1], values.t_short, values)
        self.assertGreater(top, 3.9 * 40000)

    def test_no_points_when_dark_current_trips_the_comparator(self):
        with self.assertRaises(model.ModelError):
            model.transfer_points(parameters(dark_current=2e-12))


class NodeCurrentIntoPd(unittest.TestCase):
    def setUp(self):
        self.values = parameters(dark_current=-5e-15)

    def test_seam_moves_up_by_the_current_into_pd(self):
        self.assertAlmostEqual(model.seam_current(self.values) * 1e15, 218.6, delta=0.05)

    def test_signals_below_the_node_current_are_clipped_at_zero(self):
        self.assertEqual(model.collected(3e-15, 30e-3, self.values), 0.0)
        self.assertEqual(model.collected(0.0, 30e-3, self.values), 0.0)
        expected = 5e-15 * 30e-3 / model.ELECTRON
        self.assertAlmostEqual(model.collected(10e-15, 30e-3, self.values), expected, delta=1e-6)

    def test_dip_stays_exact(self):
        values = parameters(dark_current=-5e-15, **QUIET)
        self.assertAlmostEqual(model.seam_dip_db(values), 10 * math.log10(16), delta=1e-9)

    def test_dark_point_delivers_the_offsets_alone(self):
        values = parameters(dark_current=-5e-15, output_offset_v=0.001, long_offset_v=0.012)
        self.assertAlmostEqual(model.delivered_pick(0.0, values), 0.013, delta=1e-12)


class Trip(unittest.TestCase):
    def test_comparator_trip_sets_the_seam(self):
        values = parameters(dark_current=0.0, trip_e=36000.0)
        self.assertAlmostEqual(model.seam_current(values) * 1e15, 0.9 * 213.6, delta=0.05)
        self.assertTrue(model.long_picked(0.99 * model.seam_current(values), values))
        self.assertFalse(model.long_picked(1.01 * model.seam_current(values), values))

    def test_trip_above_the_well_keeps_the_long_sample_unclipped(self):
        values = parameters(dark_current=0.0, trip_e=42000.0)
        time, charge = model.picked(41000 * model.ELECTRON / 30e-3, values)
        self.assertEqual(time, 30e-3)
        self.assertAlmostEqual(charge, 41000, delta=1e-6)

    def test_trip_beyond_the_swing_fails(self):
        with self.assertRaises(model.ModelError):
            parameters(trip_e=60000.0)
        with self.assertRaises(model.ModelError):
            parameters(trip_e=0.0)


class DeliveredPick(unittest.TestCase):
    def setUp(self):
        self.values = parameters(conversion_gain_uv=10.0, bank_gain=0.5, output_offset_v=0.002, long_offset_v=0.01,
                                 dark_current=0.0, clip_v=0.5)

    def test_long_sample_carries_the_select_kick(self):
        current = 20000 * model.ELECTRON / 30e-3
        self.assertAlmostEqual(model.delivered_pick(current, self.values), 0.002 + 0.01 + 0.1, delta=1e-12)

    def test_short_sample_has_no_kick(self):
        current = 16 * 20000 * model.ELECTRON / 30e-3
        self.assertAlmostEqual(model.delivered_pick(current, self.values), 0.002 + 0.1, delta=1e-12)

    def test_short_sample_takes_its_own_bank(self):
        values = model.with_changes(self.values, short_bank_gain=0.4, short_offset_v=-0.001)
        current = 16 * 20000 * model.ELECTRON / 30e-3
        self.assertAlmostEqual(model.delivered_pick(current, values), -0.001 + 0.4 * 10e-6 * 20000, delta=1e-12)
        long = 20000 * model.ELECTRON / 30e-3
        self.assertAlmostEqual(model.delivered_pick(long, values), 0.002 + 0.01 + 0.1, delta=1e-12)

    def test_bottomed_column_clips(self):
        current = 16 * 200000 * model.ELECTRON / 30e-3
        self.assertEqual(model.delivered_pick(current, self.values), 0.5)

    def test_clip_below_the_offset_fails(self):
        with self.assertRaises(model.ModelError):
            parameters(output_offset_v=0.01, clip_v=0.005)


class TransferError(unittest.TestCase):
    def test_known_share_of_swing(self):
        self.assertAlmostEqual(model.transfer_error_pct([0.1, 0.2], [0.1, 0.198], 0.2), 1.0, delta=1e-9)

    def test_worst_point_in_either_order(self):
        model_values = [0.05, 0.10, 0.15]
        first = model.transfer_error_pct(model_values, [0.051, 0.104, 0.15], 0.2)
        second = model.transfer_error_pct(model_values, [0.054, 0.101, 0.15], 0.2)
        self.assertAlmostEqual(first, 2.0, delta=1e-9)
        self.assertAlmostEqual(second, 2.0, delta=1e-9)

    def test_sign_of_the_difference_does_not_matter(self):
        above = model.transfer_error_pct([0.1], [0.103], 0.2)
        below = model.transfer_error_pct([0.1], [0.097], 0.2)
        self.assertAlmostEqual(above, 1.5, delta=1e-9)
        self.assertAlmostEqual(below, 1.5, delta=1e-9)

    def test_missing_or_garbled_values_fail(self):
        with self.assertRaises(model.ModelError):
            model.transfer_error_pct([0.1, 0.2], [0.1], 0.2)
        with self.assertRaises(model.ModelError):
            model.transfer_error_pct([], [], 0.2)
        with self.assertRaises(model.ModelError):
            model.transfer_error_pct([0.1], [float("nan")], 0.2)
        with self.assertRaises(model.ModelError):
            model.transfer_error_pct([0.1], [0.1], 0.0)


class Checks(unittest.TestCase):
    def test_bad_parameters_fail(self):
        for changes in (dict(conversion_gain_uv=0.0), dict(bank_gain=-0.5), dict(ratio=15.5),
                        dict(dark_current=float("nan")), dict(read_noise_uv=-1.0), dict(swing_v=0.3),
                        dict(long_offset_v=float("inf")), dict(short_bank_gain=0.0),
                        dict(short_offset_v=float("nan"))):
            with self.subTest(**changes), self.assertRaises(model.ModelError):
                parameters(**changes)

    def test_delivered_gain_is_column_gain_times_bank_gain(self):
        values = parameters(conversion_gain_uv=8.0, bank_gain=0.6)
        self.assertAlmostEqual(values.delivered_gain, 4.8e-6, delta=1e-15)
        self.assertAlmostEqual(values.full_swing_v, 4.8e-6 * 40000, delta=1e-12)


if __name__ == "__main__":
    unittest.main()
