"""Tests of the bench measurements"""

import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import tacmeas  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_wrdata(path, time, columns):
    table = []
    for column in columns:
        table += [time, column]
    np.savetxt(path, np.column_stack(table))


def read_case(name):
    with open(os.path.join(CASES, name)) as case:
        return case.read()


class Crossings(unittest.TestCase):
    def test_rise_and_fall_of_a_ramp(self):
        time = np.linspace(0, 4, 401)
        value = np.where(time < 2, time, 4 - time)
        self.assertAlmostEqual(tacmeas.crossings(time, value, 1.0, "rise")[0], 1.0, places=9)
        self.assertAlmostEqual(tacmeas.crossings(time, value, 1.0, "fall")[0], 3.0, places=9)

    def test_no_crossing_is_empty(self):
        time = np.linspace(0, 1, 11)
        self.assertEqual(tacmeas.crossings(time, time, 5.0), [])


class Line(unittest.TestCase):
    def test_slope_and_sign(self):
        slope, intercept, residual = tacmeas.fit_line([1, 2, 3], [-0.06, -0.12, -0.18])
        self.assertAlmostEqual(slope, -0.06)
        self.assertAlmostEqual(intercept, 0.0)
        self.assertLess(np.max(np.abs(residual)), 1e-12)

    def test_inl_of_a_bowed_line(self):
        intervals = np.arange(1, 20, 2)
        volts = 0.06 * intervals + 1e-3 * ((intervals - 10) / 9) ** 2
        gain, inl = tacmeas.inl_percent(intervals, volts, 1.2)
        self.assertAlmostEqual(gain, 60.0, delta=0.05)
        # a parabola of 1 mV peak leaves about half of it from the best line
        self.assertGreater(inl, 0.02)
        self.assertLess(inl, 0.06)

    def test_inl_picks_the_worst_point_in_either_order(self):
        intervals = np.arange(1, 20, 2, dtype=float)
        volts = 0.06 * intervals
        bumped = volts.copy()
        bumped[2] += 1.2e-3
        forward = tacmeas.inl_percent(intervals, bumped, 1.2)[1]
        backward = tacmeas.inl_percent(intervals[::-1], bumped[::-1], 1.2)[1]
        self.assertAlmostEqual(forward, backward, places=9)
        # the fit takes up 1/n plus the point's leverage of the bump
        leverage = 0.1 + 25.0 / 330.0
        self.assertAlmostEqual(forward, 0.1 * (1 - leverage), delta=1e-6)

    def test_one_point_fails(self):
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.fit_line([1.0], [2.0])

    def test_equal_abscissae_fail(self):
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.fit_line([1.0, 1.0], [2.0, 3.0])


class Noise(unittest.TestCase):
    def test_white_noise_through_the_gate(self):
        # white current noise S integrates to S T / 2 over a gate of T seconds
        frequency = np.logspace(3, 12, 200001)
        density = np.full_like(frequency, 1e-24)
        gate = 19e-9
        variance = tacmeas.gated_integrator_variance(frequency, density, gate)
        self.assertAlmostEqual(variance / (1e-24 * gate / 2), 1.0, delta=0.01)

    def test_longer_gate_collects_more(self):
        frequency = np.logspace(3, 11, 20001)
        density = np.full_like(frequency, 1e-24)
        short = tacmeas.gated_integrator_variance(frequency, density, 1e-9)
        long = tacmeas.gated_integrator_variance(frequency, density, 19e-9)
        self.assertAlmostEqual(long / short, 19.0, delta=0.5)

    def test_band_variance_of_a_flat_density(self):
        self.assertAlmostEqual(tacmeas.band_variance([1.0, 11.0], [2.0, 2.0]), 20.0)

    def test_negative_density_fails(self):
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.band_variance([1.0, 2.0], [1.0, -1.0])

    def test_split_of_a_flat_density(self):
        low, high = tacmeas.split_band_variance([1e3, 1e7], [2.0, 2.0], 1e6)
        self.assertAlmostEqual(low, 2.0 * (1e6 - 1e3), delta=1e-3)
        self.assertAlmostEqual(high, 2.0 * (1e7 - 1e6), delta=1e-3)

    def test_split_adds_up_to_the_band(self):
        frequency = np.logspace(3, 10, 141)
        density = 1e-12 / frequency + 1e-18
        low, high = tacmeas.split_band_variance(frequency, density, 1e6)
        self.assertAlmostEqual((low + high) / tacmeas.band_variance(frequency, density), 1.0, delta=1e-3)
        self.assertGreater(low, 0.0)

    def test_split_outside_the_spectrum_fails(self):
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.split_band_variance([1e3, 1e5], [1.0, 1.0], 1e6)

    def test_falling_frequency_fails(self):
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.gated_integrator_variance([2.0, 1.0], [1.0, 1.0], 1e-9)


class Settling(unittest.TestCase):
    def test_exponential_settles_at_the_known_time(self):
        time = np.linspace(0, 100e-9, 100001)
        value = 0.6 * np.exp(-time / 5e-9)
        settle, overshoot, settled = tacmeas.settle_time(time, value, 0.0, 0.0, 1e-3)
        self.assertAlmostEqual(settle, 5e-9 * math.log(600), delta=2e-12)
        self.assertEqual(overshoot, 0.0)
        self.assertTrue(settled)

    def test_undershoot_counts_as_overshoot(self):
        time = np.linspace(0, 400e-9, 40001)
        tail = time / 40e-9
        value = 0.6 * np.exp(-time / 2e-9) - 2e-3 * tail * np.exp(1 - tail)
        overshoot = tacmeas.settle_time(time, value, 0.0, 0.0, 1e-3)[1]
        self.assertAlmostEqual(overshoot, 2e-3, delta=1e-6)

    def test_unsettled_run_reports_the_whole_window(self):
        time = np.linspace(0, 1, 11)
        settle, _, settled = tacmeas.settle_time(time, np.ones(11), 0.0, 0.2, 1e-3)
        self.assertAlmostEqual(settle, 0.8)
        self.assertFalse(settled)

    def test_empty_window_fails(self):
        time = np.linspace(0, 1, 11)
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.settle_time(time, np.ones(11), 0.0, 2.0, 1e-3)


class WholeCircuit(unittest.TestCase):
    def sequence(self, trip_delay_ns=28.0):
        """A made-up sequence: strobes after 5, 15 and 10 ns, and one over-range abort."""
        time = np.arange(0, 800e-9, 0.1e-9)

        def pulse(begin, width=3e-9, high=1.0):
            return np.where((time >= begin) & (time < begin + width), high, 0.0)

        starts = [100e-9, 250e-9, 400e-9, 600e-9]
        stops = [105e-9, 265e-9, 610e-9]
        start = sum(pulse(t) for t in starts)
        stop = sum(pulse(t) for t in [50e-9] + stops)
        strobe = sum(pulse(t, 30e-9, 1.2) for t in [140e-9, 300e-9, 650e-9])
        overrange = pulse(460e-9, 5e-9, 1.2)
        ovr = pulse(400e-9 + trip_delay_ns * 1e-9, 50e-9, 3.3)
        out = np.full_like(time, -0.6)
        for begin, end, value in [(140e-9, 170e-9, -0.3), (300e-9, 330e-9, 0.3), (650e-9, 680e-9, 0.0)]:
            out[(time >= begin - 20e-9) & (time < end)] = value
        intp = np.where((time > 400e-9) & (time < 460e-9), 1.65 + 0.9, 1.65)
        return {
            "time": time, "start_p": start - 0.5, "start_n": -start + 0.5, "stop_p": stop - 0.5,
            "stop_n": -stop + 0.5, "outp": out / 2, "outn": -out / 2, "strobe": strobe,
            "overrange": overrange, "ovr": ovr, "intp": intp, "vref": np.full_like(time, 1.65)}

    def test_known_sequence(self):
        figures = tacmeas.tb_figures(self.sequence(), 3.3, 1.2)
        self.assertEqual(figures["strobes"], 3)
        self.assertEqual(figures["overrange_flags"], 1)
        self.assertAlmostEqual(figures["gain_mv_ns"], 60.0, delta=0.5)
        self.assertAlmostEqual(figures["trip_ns"], 28.0, delta=0.2)
        self.assertAlmostEqual(figures["peak_v"], 0.9, places=6)

    def test_abort_without_the_comparator_is_not_counted(self):
        data = self.sequence()
        data["ovr"] = np.zeros_like(data["time"])
        self.assertEqual(tacmeas.tb_figures(data, 3.3, 1.2)["overrange_flags"], 0)

    def test_late_trip_is_not_counted(self):
        figures = tacmeas.tb_figures(self.sequence(trip_delay_ns=55.0), 3.3, 1.2)
        self.assertEqual(figures["overrange_flags"], 0)


class Dither(unittest.TestCase):
    LSB_MV = 75.0 / 255

    def results(self, codes, scale=1.0, strobed=None):
        intervals = [5.0, 15.0, 10.0]
        strobed = strobed or codes
        idle = [-0.6 + scale * (code - 127.5) * self.LSB_MV * 1e-3 for code in codes]
        held = [-0.6 + 0.02 + 0.06 * t + scale * (code - 127.5) * self.LSB_MV * 1e-3
                for t, code in zip(intervals, strobed)]
        return intervals, held, idle

    def test_exact_dither_reads_one_and_no_residual(self):
        figures = tacmeas.dither_figures(*self.results([128, 64, 16]), [128, 64, 16])
        self.assertAlmostEqual(figures["dither_scale"], 1.0, places=9)
        self.assertLess(figures["dither_residual_mv"], 1e-9)

    def test_scaled_dither_reads_its_scale_in_either_order(self):
        for codes in ([128, 64, 16], [16, 64, 128], [64, 200, 128]):
            figures = tacmeas.dither_figures(*self.results(codes, scale=0.9), codes)
            self.assertAlmostEqual(figures["dither_scale"], 0.9, places=9)

    def test_code_changed_before_the_strobe_leaves_a_residual(self):
        figures = tacmeas.dither_figures(*self.results([128, 64, 16], strobed=[128, 32, 16]), [128, 64, 16])
        self.assertGreater(figures["dither_residual_mv"], 2.0)

    def test_close_or_few_codes_fail(self):
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.dither_figures(*self.results([128, 130, 129]), [128, 130, 129])
        intervals, held, idle = self.results([128, 64, 16])
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.dither_figures(intervals[:2], held[:2], idle[:2], [128, 64])

    def bus(self, code, level=1.2):
        time = np.linspace(0, 10e-9, 101)
        data = {"time": time}
        for bit in range(8):
            data[f"dither{bit}"] = np.full_like(time, level if code >> bit & 1 else 0.0)
        return data

    def test_bus_reads_lsb_first(self):
        self.assertEqual(tacmeas.strobed_codes(self.bus(0b10000001), [5e-9], 1.2), [129])
        self.assertEqual(tacmeas.strobed_codes(self.bus(0b00000110), [5e-9], 1.2), [6])

    def test_undecided_bit_fails(self):
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.strobed_codes(self.bus(1, level=0.6), [5e-9], 1.2)


class ConvertedInterval(unittest.TestCase):
    def test_second_start_in_hold_is_skipped(self):
        began, ended = tacmeas.converted_interval([100e-9, 135e-9], [115e-9], 145e-9)
        self.assertAlmostEqual((ended - began) * 1e9, 15.0, places=6)

    def test_strobe_long_after_the_stop_fails(self):
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.converted_interval([100e-9, 300e-9], [115e-9], 340e-9)

    def test_stop_before_any_start_fails(self):
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.converted_interval([100e-9], [50e-9], 80e-9)

    def test_second_start_keeps_the_gain(self):
        data = WholeCircuit().sequence()
        time = data["time"]
        extra = np.where((time >= 280e-9) & (time < 283e-9), 1.0, 0.0)
        data["start_p"] = data["start_p"] + extra
        data["start_n"] = data["start_n"] - extra
        figures = tacmeas.tb_figures(data, 3.3, 1.2)
        self.assertAlmostEqual(figures["held2_ns"], 15.0, delta=0.05)
        self.assertAlmostEqual(figures["gain_mv_ns"], 60.0, delta=0.5)


class Idle(unittest.TestCase):
    def flags(self, name=None, at=None):
        time = np.linspace(0, 100e-9, 1001)
        data = {"time": time}
        for flag in ("started", "stopped", "ovr_lv"):
            data[flag] = np.zeros_like(time)
        if name:
            data[name][time >= at] = 1.2
        return data

    def test_quiet_flags_pass(self):
        tacmeas.check_idle(self.flags(), 50e-9, 1.2)

    def test_each_flag_set_early_fails(self):
        for name in ("started", "stopped", "ovr_lv"):
            with self.assertRaises(tacmeas.MeasurementError):
                tacmeas.check_idle(self.flags(name, 0.0), 50e-9, 1.2)

    def test_flag_after_the_first_edge_passes(self):
        tacmeas.check_idle(self.flags("started", 60e-9), 50e-9, 1.2)

    def test_empty_window_fails(self):
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.check_idle(self.flags(), 0.0, 1.2)


class Reset(unittest.TestCase):
    def record(self, clear_edges=(100e-9,)):
        time = np.linspace(0, 300e-9, 3001)
        clr = np.zeros_like(time)
        for edge in clear_edges:
            clr[(time >= edge) & (time < edge + 50e-9)] = 1.2
        # held at 1.2 V until the first clr edge, then back to 0 with a 10 ns time constant
        out = np.full_like(time, 1.2)
        settling = time >= clear_edges[0]
        out[settling] = 1.2 * np.exp(-(time[settling] - clear_edges[0]) / 10e-9)
        out[time < 20e-9] = 0.0
        return time, out, clr

    def test_known_settling(self):
        time, out, clr = self.record()
        figures = tacmeas.reset_figures(time, out, clr, 10e-9, 1.2, 1e-3)
        # 1.2 V to 1 mV takes ln(1200) time constants
        self.assertAlmostEqual(figures["settle_ns"], 10 * math.log(1200), delta=0.2)
        self.assertAlmostEqual(figures["held_v"], 1.2, places=6)
        self.assertAlmostEqual(figures["baseline_v"], 0.0, places=9)
        self.assertEqual(figures["settled"], 1)

    def test_given_baseline(self):
        time, out, clr = self.record()
        out = out + 0.1
        figures = tacmeas.reset_figures(time, out, clr, 50e-9, 1.2, 1e-3, baseline=0.1)
        self.assertAlmostEqual(figures["settle_ns"], 10 * math.log(1200), delta=0.2)
        self.assertAlmostEqual(figures["baseline_v"], 0.1, places=9)
        # from the held level at 50 ns the output never returns
        figures = tacmeas.reset_figures(time, out, clr, 50e-9, 1.2, 1e-3)
        self.assertEqual(figures["settled"], 0)

    def test_two_clear_edges_fail(self):
        time, out, clr = self.record((100e-9, 200e-9))
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.reset_figures(time, out, clr, 10e-9, 1.2, 1e-3)

    def test_no_clear_edge_fails(self):
        time, out, clr = self.record()
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.reset_figures(time, out, clr, 200e-9, 1.2, 1e-3)


class Edges(unittest.TestCase):
    def test_count_must_match(self):
        time = np.linspace(0, 10, 1001)
        pulse = np.where((time > 2) & (time < 3), 1.0, -1.0)
        data = {"time": time, "start_p": pulse, "start_n": -pulse, "stop_p": pulse, "stop_n": -pulse}
        start, stop = tacmeas.edges(data, 1)
        self.assertAlmostEqual(start[0], 2.0, delta=0.01)
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.edges(data, 2)


class Pedestal(unittest.TestCase):
    def test_known_intercept_and_sign(self):
        intervals = np.arange(1, 20, 2, dtype=float)
        self.assertAlmostEqual(tacmeas.pedestal_mv(intervals, 0.06 * intervals - 0.612), -612.0, places=6)
        self.assertAlmostEqual(tacmeas.pedestal_mv(intervals, 0.03 * intervals + 0.025), 25.0, places=6)

    def test_gain_does_not_leak_into_the_pedestal(self):
        intervals = np.arange(1, 20, 2, dtype=float)
        single = tacmeas.pedestal_mv(intervals, 0.06 * intervals - 0.6)
        double = tacmeas.pedestal_mv(intervals, 0.12 * intervals - 0.6)
        self.assertAlmostEqual(single, double, places=6)

    def test_one_point_fails(self):
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.pedestal_mv([5.0], [0.3])


class FullScale(unittest.TestCase):
    def conversion(self, peak_at_ns=40.0, peak=0.72, trip=False):
        """intp ramps from vref to a peak and holds; ovr rises at the peak when trip is set."""
        time = np.arange(0, 100e-9, 0.1e-9)
        vref = np.full_like(time, 1.5)
        vth = vref + 0.75
        rise = np.interp(time, [0, 20e-9, peak_at_ns * 1e-9, 100e-9], [0, 0, peak, peak * 0.98])
        ovr = np.where(trip & (time >= peak_at_ns * 1e-9), 3.0, 0.0)
        return {"time": time, "ovr": ovr, "intp": vref + rise, "vref": vref, "vth": vth}

    def test_known_peak_and_margin(self):
        figures = tacmeas.fullscale_figures(self.conversion(), 20e-9, 3.0)
        self.assertEqual(figures["trips"], 0)
        self.assertAlmostEqual(figures["peak_v"], 0.72, places=6)
        self.assertAlmostEqual(figures["margin_mv"], 30.0, places=3)

    def test_trip_is_counted(self):
        figures = tacmeas.fullscale_figures(self.conversion(peak=0.8, trip=True), 20e-9, 3.0)
        self.assertEqual(figures["trips"], 1)
        self.assertAlmostEqual(figures["margin_mv"], -50.0, places=3)

    def test_higher_bump_wins_in_either_order(self):
        data = self.conversion(peak=0.0)
        time = data["time"]

        def bump(at, height):
            return height * np.exp(-((time - at) / 3e-9) ** 2)

        data["intp"] = data["vref"] + bump(30e-9, 0.70) + bump(70e-9, 0.65)
        self.assertAlmostEqual(tacmeas.fullscale_figures(data, 20e-9, 3.0)["peak_v"], 0.70, places=3)
        data["intp"] = data["vref"] + bump(30e-9, 0.65) + bump(70e-9, 0.70)
        self.assertAlmostEqual(tacmeas.fullscale_figures(data, 20e-9, 3.0)["peak_v"], 0.70, places=3)

    def test_trip_before_the_start_is_not_counted(self):
        data = self.conversion()
        data["ovr"] = np.where(data["time"] < 10e-9, 3.0, 0.0)
        data["ovr"][0] = 0.0
        self.assertEqual(tacmeas.fullscale_figures(data, 20e-9, 3.0)["trips"], 0)

    def test_start_after_the_run_fails(self):
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.fullscale_figures(self.conversion(), 200e-9, 3.0)


class Shortest(unittest.TestCase):
    def flags(self, stopped_at, ovr_at=None):
        time = np.arange(0, 120e-9, 0.1e-9)
        stopped = np.where(time >= stopped_at, 1.2, 0.0)
        ovr = np.where(time >= ovr_at, 1.2, 0.0) if ovr_at is not None else np.zeros_like(time)
        return time, stopped, ovr

    def test_stop_edge_captured(self):
        time, stopped, ovr = self.flags(21.5e-9)
        self.assertEqual(tacmeas.conversion_outcome(time, stopped, ovr, 20e-9, 110e-9, 0.6), (True, False))

    def test_forced_stop_reads_as_an_abort(self):
        time, stopped, ovr = self.flags(48e-9, 46e-9)
        self.assertEqual(tacmeas.conversion_outcome(time, stopped, ovr, 20e-9, 110e-9, 0.6), (False, True))

    def test_window_outside_the_run_fails(self):
        time, stopped, ovr = self.flags(21.5e-9)
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.conversion_outcome(time, stopped, ovr, 20e-9, 200e-9, 0.6)

    def test_shortest_in_either_order(self):
        intervals = [0.0, 0.1, 0.2, 0.3, 0.5]
        converts = [False, False, True, True, True]
        self.assertAlmostEqual(tacmeas.shortest_converting(intervals, converts), 0.2)
        self.assertAlmostEqual(tacmeas.shortest_converting(intervals[::-1], converts[::-1]), 0.2)

    def test_gap_counts_from_above(self):
        intervals = [0.0, 0.1, 0.2, 0.3, 0.5]
        self.assertAlmostEqual(tacmeas.shortest_converting(intervals, [False, True, False, True, True]), 0.3)

    def test_nothing_converts_fails(self):
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.shortest_converting([0.0, 0.5], [True, False])
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.shortest_converting([], [])


class ArmSetup(unittest.TestCase):
    delays = [0.0, 0.2, 0.5, 1.0, 2.0, 3.0, 5.0]
    converted = [False, True, True, True, True, True, True]
    errors = [math.nan, -0.72, -0.04, 0.08, 0.0, 0.02, -0.01]

    def setup_of(self, order, errors=None, converted=None):
        errors = self.errors if errors is None else errors
        converted = self.converted if converted is None else converted
        return tacmeas.arm_setup([self.delays[i] for i in order], [converted[i] for i in order],
                                 [errors[i] for i in order], 0.1)

    def test_known_setup(self):
        self.assertAlmostEqual(self.setup_of(range(7)), 0.5)

    def test_setup_in_either_order(self):
        self.assertAlmostEqual(self.setup_of(range(6, -1, -1)), 0.5)
        self.assertAlmostEqual(self.setup_of([3, 0, 6, 2, 5, 1, 4]), 0.5)

    def test_error_of_either_sign_counts(self):
        for sign in (1.0, -1.0):
            errors = list(self.errors)
            errors[2] = sign * 0.15
            self.assertAlmostEqual(self.setup_of(range(7), errors), 1.0)

    def test_missed_start_counts_from_above(self):
        converted = list(self.converted)
        converted[3] = False
        self.assertAlmostEqual(self.setup_of(range(7), converted=converted), 2.0)

    def test_longest_delay_missed_fails(self):
        converted = list(self.converted)
        converted[6] = False
        with self.assertRaises(tacmeas.MeasurementError):
            self.setup_of(range(7), converted=converted)

    def test_missing_outcome_fails(self):
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.arm_setup([], [], [], 0.1)
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.arm_setup(self.delays, self.converted[1:], self.errors, 0.1)

    def test_garbled_values_fail(self):
        errors = list(self.errors)
        errors[4] = math.nan
        with self.assertRaises(tacmeas.MeasurementError):
            self.setup_of(range(7), errors)
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.arm_setup([math.nan] + self.delays[1:], self.converted, self.errors, 0.1)

    def test_delays_after_the_last_rise(self):
        delays = tacmeas.delays_after([490e-9, 10e-9, 250e-9], [110e-9, 350e-9, 495e-9])
        self.assertEqual(len(delays), 3)
        for delay, known in zip(delays, [100e-9, 100e-9, 5e-9]):
            self.assertAlmostEqual(delay, known, delta=1e-15)

    def test_edge_before_any_rise_fails(self):
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.delays_after([10e-9], [5e-9, 110e-9])

    def test_post_script_fails_on_a_missing_or_garbled_file(self):
        script = os.path.join(os.path.dirname(__file__), "..", "sweeps", "armsetup_post.py")
        with tempfile.TemporaryDirectory() as folder:
            for source in (None, os.path.join(CASES, "garbled.dat")):
                if source:
                    with open(source) as case, open(os.path.join(folder, "armsetup.dat"), "w") as target:
                        target.write(case.read())
                done = subprocess.run([sys.executable, script], env=dict(os.environ, SIGNOFF_DIR=folder),
                                      capture_output=True, text=True)
                self.assertNotEqual(done.returncode, 0)
                self.assertIn("measurement failed", done.stderr)
                self.assertNotIn("setup_ns", done.stdout)


class Files(unittest.TestCase):
    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "x.dat")
            time = np.linspace(0, 1, 5)
            write_wrdata(path, time, [time * 2, -time])
            data = tacmeas.read_wrdata(path, ["a", "b"])
            self.assertTrue(np.allclose(data["a"], time * 2))
            self.assertTrue(np.allclose(data["b"], -time))

    def test_missing_file_fails(self):
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.read_wrdata("/nonexistent/tb.dat", ["a"])

    def test_garbled_file_fails(self):
        self.assertTrue(os.path.exists(os.path.join(CASES, "garbled.dat")))
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.read_wrdata(os.path.join(CASES, "garbled.dat"), ["a", "b"])

    def test_wrong_column_count_fails(self):
        self.assertTrue(os.path.exists(os.path.join(CASES, "three_columns.dat")))
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.read_wrdata(os.path.join(CASES, "three_columns.dat"), ["a", "b"])


class ModelFits(unittest.TestCase):
    def test_envelope_of_a_plain_exponential(self):
        time = np.linspace(0, 1e-6, 2001)
        error = -0.05 * np.exp(-time / 100e-9)
        amplitude, tau = tacmeas.settling_envelope(time, error, 1e-2, 1e-3)
        self.assertAlmostEqual(tau, 100e-9, delta=1e-9)
        self.assertAlmostEqual(amplitude, -0.05, delta=1e-3)

    def test_envelope_takes_the_late_sign(self):
        time = np.linspace(0, 1e-6, 2001)
        error = 0.05 * np.exp(-time / 100e-9) * np.cos(2 * np.pi * time / 400e-9)
        amplitude, tau = tacmeas.settling_envelope(time, error, 1e-2, 1e-3)
        late = error[np.nonzero(np.abs(error) >= 1e-3)[0][-1]]
        self.assertEqual(np.sign(amplitude), np.sign(late))
        self.assertGreater(tau, 0)

    def test_envelope_that_never_settles_fails(self):
        time = np.linspace(0, 1e-6, 11)
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.settling_envelope(time, np.full(11, 0.02), 1e-2, 1e-3)
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.settling_envelope(time, np.zeros(11), 1e-2, 1e-3)

    def test_bow_of_a_parabola(self):
        intervals = np.array([2.0, 10.0, 18.0])
        share = intervals / 20
        held = -590 + 60 * intervals + 4 * 1.5 * share * (1 - share)
        self.assertAlmostEqual(tacmeas.parabolic_bow(intervals, held, 20.0), 1.5)
        self.assertAlmostEqual(tacmeas.parabolic_bow(intervals, -590 + 60 * intervals, 20.0), 0.0)

    def test_bow_needs_three_intervals(self):
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.parabolic_bow([2.0, 18.0], [1.0, 2.0], 20.0)
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.parabolic_bow([2.0, 2.0, 18.0], [1.0, 1.0, 2.0], 20.0)


class CodeDensity(unittest.TestCase):
    LSB_MV = 1200 / 1024

    def ramp(self, slope_mv_per_ns=60.0):
        interval = np.linspace(0.3, 20.0, 2001)
        return interval, -600.0 + slope_mv_per_ns * interval

    def test_seeded_edges_carry_the_rms_asked(self):
        edges = tacmeas.adc_edges(10, 1200, 0.25, 5)
        widths = np.diff(edges) / self.LSB_MV - 1
        self.assertEqual(edges.size, 1023)
        self.assertAlmostEqual(float(np.sqrt(np.mean(widths ** 2))), 0.25, places=9)
        self.assertAlmostEqual(edges[0], -600 + self.LSB_MV, places=9)
        self.assertAlmostEqual(edges[-1], 600 - self.LSB_MV, places=9)
        self.assertTrue(np.array_equal(edges, tacmeas.adc_edges(10, 1200, 0.25, 5)))
        self.assertFalse(np.array_equal(edges, tacmeas.adc_edges(10, 1200, 0.25, 6)))

    def test_ideal_adc_on_a_line_has_no_dnl(self):
        interval, held = self.ramp()
        edges = tacmeas.adc_edges(10, 1200, 0, 1)
        dnl, codes, *_ = tacmeas.plain_dnl(interval, held, edges)
        self.assertLess(dnl, 1e-6)
        inside = np.count_nonzero((edges >= held[0]) & (edges <= held[-1]))
        self.assertEqual(codes, inside - 1)
        self.assertEqual(codes, 1007)

    def test_one_wide_code_gives_its_share(self):
        edges = tacmeas.adc_edges(10, 1200, 0, 1)
        edges[600:] += self.LSB_MV
        interval, held = self.ramp(62.0)
        dnl, codes, per_code = tacmeas.plain_dnl(interval, held, edges)
        self.assertEqual(per_code.size, codes)
        self.assertAlmostEqual(float(per_code.mean()), 0.0, places=9)
        self.assertAlmostEqual(float(per_code.max() - per_code.min()), 1.0, delta=0.02)
        widths = np.ones(codes)
        widths[codes // 2] = 2.0
        expected = np.sqrt(np.mean((widths / widths.mean() - 1) ** 2)) * 100
        self.assertAlmostEqual(dnl, expected, delta=0.02 * expected)

    def test_adc_dnl_passes_through_a_line(self):
        interval, held = self.ramp()
        dnl, _, *_ = tacmeas.plain_dnl(interval, held, tacmeas.adc_edges(10, 1200, 0.25, 3))
        self.assertAlmostEqual(dnl, 25.0, delta=1.0)

    def test_a_curved_transfer_shows_in_its_slope(self):
        interval = np.linspace(0.3, 20.0, 4001)
        held = -600.0 + 60.0 * interval + 6.0 * (interval / 20) * (1 - interval / 20)
        dnl, _, *_ = tacmeas.plain_dnl(interval, held, tacmeas.adc_edges(10, 1200, 0, 1))
        slope = 60.0 + 0.3 * (1 - 2 * interval / 20)
        expected = float(np.std(60.0 / slope)) * 100
        self.assertAlmostEqual(dnl, expected, delta=0.1 * expected)

    def test_dither_with_its_table_averages_the_adc(self):
        interval, held = self.ramp()
        edges = tacmeas.adc_edges(10, 1200, 0.25, 3)
        dither = (np.arange(256) - 127.5) * 75 / 255
        table = tacmeas.adc_codes(dither, edges)
        plain, _, *_ = tacmeas.plain_dnl(interval, held, edges)
        dithered, codes, *_ = tacmeas.dithered_dnl(interval, held, edges, dither, table)
        self.assertGreater(plain / dithered, 5.0)
        self.assertLess(plain / dithered, 16.0)
        self.assertGreater(codes, 900)

    def test_dither_left_in_the_result_gains_nothing(self):
        interval, held = self.ramp()
        edges = tacmeas.adc_edges(10, 1200, 0.25, 3)
        dither = (np.arange(256) - 127.5) * 75 / 255
        plain, _, *_ = tacmeas.plain_dnl(interval, held, edges)
        kept, _, *_ = tacmeas.dithered_dnl(interval, held, edges, dither, np.zeros(256, dtype=int))
        self.assertAlmostEqual(kept, plain, delta=0.05 * plain)

    def test_no_dither_is_the_plain_figure(self):
        interval, held = self.ramp()
        edges = tacmeas.adc_edges(10, 1200, 0.25, 3)
        plain, codes, *_ = tacmeas.plain_dnl(interval, held, edges)
        same, same_codes, *_ = tacmeas.dithered_dnl(interval, held, edges, np.zeros(4), np.full(4, 7))
        self.assertAlmostEqual(same, plain, places=9)
        self.assertEqual(same_codes, codes)

    def test_codes_read_by_the_edges(self):
        edges = np.array([-1.0, 0.0, 1.0])
        self.assertEqual(list(tacmeas.adc_codes([-2.0, -0.5, 0.0, 0.5, 3.0], edges)), [0, 1, 2, 2, 3])

    def test_bad_transfers_fail(self):
        interval, held = self.ramp()
        edges = tacmeas.adc_edges(10, 1200, 0, 1)
        backwards = held.copy()
        backwards[1000] = backwards[999] - 1
        broken = held.copy()
        broken[5] = np.nan
        for values in (backwards, broken, held[:-1]):
            with self.assertRaises(tacmeas.MeasurementError):
                tacmeas.plain_dnl(interval, values, edges)
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.plain_dnl(interval[:500], held[:500] * 0.001, edges)
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.dithered_dnl(interval, held, edges, np.zeros(4), np.zeros(3, dtype=int))
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.adc_edges(10, 1200, 2.0, 1)


class Replay(unittest.TestCase):
    def test_edge_moves_and_levels_hold(self):
        time = np.linspace(0, 20e-9, 2001)
        value = np.where(time > 10e-9, 3.3, 0.0)
        text = tacmeas.replayed_source("vst", "st", time, value, 10e-9, 5e-9, (-0.3e-9, 2.5e-9))
        self.assertTrue(text.startswith("vst st 0 pwl("))
        body = [line[2:] for line in text.rstrip(")").splitlines()[1:]]
        numbers = [float(word) for line in body for word in line.split()]
        times, levels = numbers[0::2], numbers[1::2]
        self.assertEqual(times[0], 0.0)
        self.assertTrue(all(b > a for a, b in zip(times, times[1:])))
        self.assertAlmostEqual(times[1], 4.7e-9, delta=1e-11)
        self.assertAlmostEqual(times[-1], 7.5e-9, delta=1e-11)
        self.assertEqual((levels[0], levels[-1]), (0.0, 3.3))

    def test_edge_outside_the_record_fails(self):
        time = np.linspace(0, 20e-9, 201)
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.replayed_source("vst", "st", time, time, 30e-9, 5e-9, (-0.3e-9, 2.5e-9))
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.replayed_source("vst", "st", time, time, 10e-9, 0.1e-9, (-0.3e-9, 2.5e-9))


class PrintedFigures(unittest.TestCase):
    def test_figures_are_read_and_others_left(self):
        text = "Circuit: deck\ntransfer_v_per_a = 3.95e4\nother = 1\n  trip_v              =  2.47e+00\n"
        found = tacmeas.printed_figures(text, ["transfer_v_per_a", "trip_v"], "run.log")
        self.assertEqual(found, {"transfer_v_per_a": 3.95e4, "trip_v": 2.47})

    def test_missing_figure_fails(self):
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.printed_figures("trip_v = 1\n", ["trip_v", "trip_at_s"], "run.log")


def receiver_log(vce, flags=None, supply=1.2):
    lines = [f"logic_supply_v = {supply}"]
    for state, value in zip(tacmeas.RECEIVER_STATES, vce):
        lines.append(f"vce_{state}_v = {value}")
        lines.append(f"flags_{state}_v = {0.0 if flags is None else flags}")
    return "\n".join(lines) + "\n"


class Receiver(unittest.TestCase):
    def test_known_run(self):
        figures = tacmeas.receiver_figures(read_case("rx_tt.log"))
        self.assertAlmostEqual(figures["vce_max_v"], 0.882535, places=6)

    def test_largest_state_in_either_order(self):
        values = [0.4, 1.2, -0.06, 0.9]
        forward = tacmeas.receiver_figures(receiver_log(values))["vce_max_v"]
        backward = tacmeas.receiver_figures(receiver_log(values[::-1]))["vce_max_v"]
        self.assertEqual((forward, backward), (1.2, 1.2))

    def test_negative_vce_is_not_taken_by_its_size(self):
        figures = tacmeas.receiver_figures(receiver_log([-0.9, 0.004, -0.06, 0.3]))
        self.assertEqual(figures["vce_max_v"], 0.3)

    def test_fallback_operating_point_fails(self):
        self.assertTrue(os.path.exists(os.path.join(CASES, "rx_fallback.log")))
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.receiver_figures(read_case("rx_fallback.log"))

    def test_missing_state_fails(self):
        text = receiver_log([0.4, 1.2, 0.3, 0.9]).replace("vce_idle_low_v", "vce_idle_lo_v")
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.receiver_figures(text)

    def test_empty_value_fails(self):
        text = receiver_log([0.4, 1.2, 0.3, 0.9]).replace("vce_down_low_v = 1.2", "vce_down_low_v = ")
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.receiver_figures(text)

    def test_set_flag_fails(self):
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.receiver_figures(receiver_log([0.4, 1.2, 0.3, 0.9], flags=1.1))


def idle_log(diff="-620.539", flag="5.9e-08"):
    return (f"Note: Dynamic gmin stepping completed\npoint_diff_mv = {diff}\npoint_started_v = {flag}\n"
            f"point_stopped_v = 5.9e-08\npoint_ovr_v = 5.9e-08\n")


class IdlePoint(unittest.TestCase):
    def test_known_run(self):
        figures = tacmeas.idle_point_figures(read_case("idle_tt.log"), 1.2)
        self.assertEqual(figures["fallback_points"], 0)
        self.assertAlmostEqual(figures["diff_mv"], -620.539, places=3)

    def test_fallback_counts(self):
        figures = tacmeas.idle_point_figures(read_case("idle_fallback.log"), 1.08)
        self.assertEqual(figures["fallback_points"], 1)
        self.assertAlmostEqual(figures["diff_mv"], -632.444, places=3)

    def test_set_flag_fails(self):
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.idle_point_figures(idle_log(flag="1.1"), 1.2)

    def test_flag_against_its_own_supply(self):
        # 0.7 V is high for a 1.08 V supply and low for 1.6 V
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.idle_point_figures(idle_log(flag="0.7"), 1.08)
        self.assertEqual(tacmeas.idle_point_figures(idle_log(flag="0.7"), 1.6)["fallback_points"], 0)

    def test_failed_point_fails(self):
        # a failed transient leaves the echoed values empty
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.idle_point_figures(idle_log(diff=""), 1.2)

    def test_nan_fails(self):
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.idle_point_figures(idle_log(diff="nan"), 1.2)

    def test_missing_supply_fails(self):
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.idle_point_figures(idle_log(), float("nan"))


class CheckedFolder(unittest.TestCase):
    def folder_with_log(self, folder, text):
        with open(os.path.join(folder, "run.log"), "w") as log:
            log.write(text)
        os.environ["SIGNOFF_DIR"] = folder

    def tearDown(self):
        os.environ.pop("SIGNOFF_DIR", None)

    def test_clean_log_gives_the_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            self.folder_with_log(folder, read_case("idle_tt.log"))
            self.assertEqual(tacmeas.checked_folder("idle"), folder)

    def test_fallback_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.folder_with_log(folder, read_case("idle_fallback.log"))
            with self.assertRaises(tacmeas.MeasurementError):
                tacmeas.checked_folder("idle")

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            os.environ["SIGNOFF_DIR"] = folder
            with self.assertRaises(tacmeas.MeasurementError):
                tacmeas.checked_folder("idle")


def novddd_log(idd=0.2434, before=0.2435, supply=3.6, end=100.02e-6, nolog=3.6, latches=None):
    """A pd_novddd run log with every latch in its state without vddd unless latches says otherwise."""
    states = {"arm": False, "clr": True, "pd": True, "bst": False}
    states.update(latches or {})
    lines = [f"supply_v = {supply}", f"end_s = {end}", f"idd_ua = {idd}", f"idd_before_ua = {before}",
             "iref_ua = 20", f"nolog_v = {nolog}"]
    for shifter, high in states.items():
        lines += [f"{shifter}_x_v = {0.0 if high else supply}", f"{shifter}_xb_v = {supply if high else 0.0}"]
    return "\n".join(lines) + "\n"


class PowerDownWithoutLogic(unittest.TestCase):
    def test_known_run(self):
        figures = tacmeas.powerdown_novddd_figures(read_case("pd_novddd_ff.log"))
        self.assertAlmostEqual(figures["idd_ua"], 0.243415, places=6)
        self.assertAlmostEqual(figures["iref_ua"], 20.0)
        self.assertAlmostEqual(figures["drift_pct"], 100 * 0.000015 / 0.243415, places=4)

    def test_sign_of_the_current(self):
        self.assertAlmostEqual(tacmeas.powerdown_novddd_figures(novddd_log(0.5, 0.5))["idd_ua"], 0.5)
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.powerdown_novddd_figures(novddd_log(-0.5, -0.5))
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.powerdown_novddd_figures(novddd_log(0.0, 0.0))

    def test_current_still_moving_fails_either_way(self):
        self.assertLess(tacmeas.powerdown_novddd_figures(novddd_log(1.0, 1.015))["drift_pct"], 2)
        self.assertLess(tacmeas.powerdown_novddd_figures(novddd_log(1.0, 0.985))["drift_pct"], 2)
        for before in (1.03, 0.97, 2.0, 0.5):
            with self.assertRaises(tacmeas.MeasurementError):
                tacmeas.powerdown_novddd_figures(novddd_log(1.0, before))

    def test_run_that_stopped_early_fails(self):
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.powerdown_novddd_figures(novddd_log(end=3.6e-9))

    def test_detector_node_low_fails(self):
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.powerdown_novddd_figures(novddd_log(nolog=1.2))

    def test_each_latch_in_the_wrong_state_fails(self):
        for shifter, high in {"arm": False, "clr": True, "pd": True, "bst": False}.items():
            with self.subTest(shifter=shifter):
                with self.assertRaises(tacmeas.MeasurementError):
                    tacmeas.powerdown_novddd_figures(novddd_log(latches={shifter: not high}))

    def test_latch_between_the_rails_fails(self):
        text = novddd_log().replace("bst_x_v = 3.6", "bst_x_v = 2.0")
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.powerdown_novddd_figures(text)

    def test_fallback_operating_point_fails(self):
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.powerdown_novddd_figures("Note: Transient op started\n" + novddd_log())

    def test_missing_figure_fails(self):
        for name in ("idd_ua", "idd_before_ua", "end_s", "pd_xb_v"):
            with self.subTest(name=name):
                text = "\n".join(line for line in novddd_log().splitlines() if not line.startswith(name + " "))
                with self.assertRaises(tacmeas.MeasurementError):
                    tacmeas.powerdown_novddd_figures(text)

    def test_garbled_figure_fails(self):
        for garbled in ("idd_ua = 0.2.4", "idd_ua = nan", "idd_ua = -"):
            with self.subTest(line=garbled):
                text = novddd_log().replace("idd_ua = 0.2434", garbled)
                with self.assertRaises(tacmeas.MeasurementError):
                    tacmeas.powerdown_novddd_figures(text)

    def test_post_script_prints_the_known_run_and_fails_without_a_log(self):
        script = os.path.join(os.path.dirname(__file__), "..", "benches", "pd_novddd_post.py")
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run([sys.executable, script], env=dict(os.environ, SIGNOFF_DIR=folder),
                                  capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("measurement failed", done.stderr)
            self.assertNotIn("idd_ua", done.stdout)
            with open(os.path.join(folder, "run.log"), "w") as log:
                log.write(read_case("pd_novddd_ff.log"))
            done = subprocess.run([sys.executable, script], env=dict(os.environ, SIGNOFF_DIR=folder),
                                  capture_output=True, text=True)
            self.assertEqual(done.returncode, 0)
            self.assertIn("idd_ua = 0.243415", done.stdout)


if __name__ == "__main__":
    unittest.main()


class AbortRecovery(unittest.TestCase):
    def record(self, error_v=-0.5e-3, trip=True, repeat_ns=1.0):
        time = np.linspace(0, 400e-9, 40001)

        def pulse(begin, width=3e-9, high=1.0):
            return np.where((time >= begin) & (time < begin + width), high, 0.0)

        start = pulse(20e-9) + pulse(113e-9) + pulse(313e-9)
        stop = pulse(21e-9) + pulse((313 + repeat_ns) * 1e-9)
        clr = (pulse(0.0, 5e-9, 1.2) + pulse(53e-9, 50e-9, 1.2) + pulse(153e-9, 150e-9, 1.2))
        ovr_lv = pulse(136e-9, 167e-9, 1.2)
        out = np.full_like(time, -0.6)
        out[(time > 21e-9) & (time < 53e-9)] = -0.54
        out[(time > 314e-9)] = -0.54 + error_v
        zeros = np.zeros_like(time)
        return {"time": time, "start_p": start - 0.5, "start_n": -start + 0.5, "stop_p": stop - 0.5,
                "stop_n": -stop + 0.5, "outp": out / 2, "outn": -out / 2, "clr": clr, "started": zeros,
                "stopped": zeros, "ovr_lv": ovr_lv if trip else zeros}

    def test_known_error_and_timing(self):
        figures = tacmeas.abort_recovery_figures(self.record(), 1.2, 30e-9)
        self.assertAlmostEqual(figures["error_mv"], 0.5, places=6)
        self.assertAlmostEqual(figures["error_signed_mv"], -0.5, places=6)
        self.assertAlmostEqual(figures["trip_ns"], 23.0, delta=0.05)
        self.assertAlmostEqual(figures["reset_ns"], 150.0, delta=0.05)
        self.assertAlmostEqual(figures["dead_ns"], 10.0, delta=0.05)

    def test_error_of_either_sign_is_its_size(self):
        figures = tacmeas.abort_recovery_figures(self.record(error_v=0.3e-3), 1.2, 30e-9)
        self.assertAlmostEqual(figures["error_mv"], 0.3, places=6)
        self.assertAlmostEqual(figures["error_signed_mv"], 0.3, places=6)

    def test_no_trip_fails(self):
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.abort_recovery_figures(self.record(trip=False), 1.2, 30e-9)

    def test_unequal_intervals_fail(self):
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.abort_recovery_figures(self.record(repeat_ns=2.0), 1.2, 30e-9)

    def test_missing_stop_fails(self):
        data = self.record()
        data["stop_p"] = np.full_like(data["time"], -0.5)
        data["stop_n"] = np.full_like(data["time"], 0.5)
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.abort_recovery_figures(data, 1.2, 30e-9)


def dac_unit_steps(lsb, shares=None):
    """Outputs of the DAC bench's 17 operating points for units of the given shares in LSB."""
    shares = shares or {}
    weights = [1, 2, 4, 8, 16] + [32] * 7
    units = [lsb * shares.get(index, weight) for index, weight in enumerate(weights)]
    values = [-0.0375]
    for unit in units:
        values.append(values[-1] + unit)
    for code in (128, 170):
        high = [code >> bit & 1 for bit in range(5)] + [code >> 5 > index for index in range(7)]
        values.append(-0.0375 + sum(unit for unit, on in zip(units, high) if on))
    return values + [-0.036, 0.039]


class DacTransfer(unittest.TestCase):
    def test_lines_of_mid_scale_and_of_a_binary_code(self):
        self.assertEqual(tacmeas.dac_lines_high(128), [True] * 4 + [False] * 3 + [False] * 5)
        self.assertEqual(tacmeas.dac_lines_high(5), [False] * 7 + [True, False, True, False, False])

    def test_code_outside_the_range_fails(self):
        for code in (-1, 256, 3.5):
            with self.assertRaises(tacmeas.MeasurementError):
                tacmeas.dac_lines_high(code)

    def test_ideal_units_give_a_straight_line(self):
        values = tacmeas.dac_code_values(dac_unit_steps(0.3e-3))
        self.assertAlmostEqual(values[200] - values[0], 200 * 0.3e-3, places=12)
        span, lsb, error, _ = tacmeas.dac_transfer(values)
        self.assertAlmostEqual(span, 76.5e-3, places=12)
        self.assertAlmostEqual(lsb, 0.3e-3, places=12)
        self.assertLess(error, 1e-9)

    def test_long_msb_unit_gives_its_step_error(self):
        # the first 32-LSB unit carries 33 LSB, so 127 to 128 steps 2 nominal LSB
        values = tacmeas.dac_code_values(dac_unit_steps(0.3e-3, {5: 33}))
        span, lsb, error, code = tacmeas.dac_transfer(values)
        self.assertAlmostEqual(span, 256 * 0.3e-3, places=12)
        self.assertEqual(code, 32)
        self.assertAlmostEqual(error, 2 * 0.3e-3 / lsb - 1, places=9)

    def test_worst_step_in_either_order(self):
        values = np.arange(256) * 1e-3
        values[100:] += 0.6e-3
        values[200:] -= 0.9e-3
        forward = tacmeas.dac_transfer(values)
        backward = tacmeas.dac_transfer(-values[::-1] + values[-1])
        self.assertEqual(forward[3], 200)
        self.assertEqual(backward[3], 56)
        self.assertAlmostEqual(forward[2], backward[2], places=12)

    def test_falling_transfer_gives_a_negative_range(self):
        span, _, error, _ = tacmeas.dac_transfer(-np.arange(256) * 0.3e-3)
        self.assertAlmostEqual(span, -76.5e-3, places=12)
        self.assertLess(error, 1e-9)

    def test_short_or_unfinite_transfer_fails(self):
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.dac_transfer(np.arange(255) * 1e-3)
        values = np.arange(256) * 1e-3
        values[7] = np.nan
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.dac_transfer(values)
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.dac_code_values([0.0] * 12)

    def test_steps_holding_their_codes_pass(self):
        lines = [[1.2 * high for high in tacmeas.dac_lines_high(code)] for code in tacmeas.DAC_STEP_CODES]
        shift_off = [1.2 * flag for flag in tacmeas.DAC_STEP_CALIBRATION]
        tacmeas.check_dac_steps(lines, shift_off, 0.6)

    def test_step_back_at_the_dc_value_fails(self):
        lines = [[1.2 * high for high in tacmeas.dac_lines_high(code)] for code in tacmeas.DAC_STEP_CODES]
        lines[3] = [1.2 * high for high in tacmeas.dac_lines_high(0)]
        shift_off = [1.2 * flag for flag in tacmeas.DAC_STEP_CALIBRATION]
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.check_dac_steps(lines, shift_off, 0.6)
        with self.assertRaises(tacmeas.MeasurementError):
            tacmeas.check_dac_steps(lines[:-1], shift_off[:-1], 0.6)

    def dac_run(self, folder, steps=None, settle=True, log="Note: Dynamic gmin stepping completed\n"):
        steps = steps or dac_unit_steps(0.294e-3)
        with open(os.path.join(folder, "run.log"), "w") as run_log:
            run_log.write(log)
        names = len(tacmeas.DAC_LINES)
        index = np.arange(len(tacmeas.DAC_STEP_CODES), dtype=float)
        columns = [np.array(steps), np.full(index.size, 0.6), np.full(index.size, 200e-6)]
        lines = np.array([[1.2 * high for high in tacmeas.dac_lines_high(code)] for code in tacmeas.DAC_STEP_CODES])
        columns += [lines[:, line] for line in range(names)]
        columns.append(np.array([1.2 * flag for flag in tacmeas.DAC_STEP_CALIBRATION]))
        write_wrdata(os.path.join(folder, "dac_steps.dat"), index, columns)
        if settle:
            values = tacmeas.dac_code_values(steps)
            time = np.linspace(0, 190e-9, 1901)
            step = np.select([time < 10e-9, time < 70e-9, time < 130e-9], [0.0, 12.0, 8.0], 13.0)
            code = np.select([time < 10e-9, time < 70e-9, time < 130e-9], [0, 255, 127], 128)
            begin = np.select([time < 10e-9, time < 70e-9, time < 130e-9], [0.0, 10e-9, 70e-9], 130e-9)
            final = values[code]
            previous = values[np.select([time < 70e-9, time < 130e-9], [0, 255], 127)]
            diff = final + (previous - final) * np.exp(-np.maximum(time - begin, 0) / 2e-9) * (time >= 10e-9)
            write_wrdata(os.path.join(folder, "dac_settle.dat"), time, [diff, step])
        script = os.path.join(os.path.dirname(__file__), "..", "benches", "dac_post.py")
        return subprocess.run([sys.executable, script], capture_output=True, text=True,
                              env=dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="3.3", SIGNOFF_VDDD="1.2"))

    def test_post_script_fails_on_a_fallback(self):
        with tempfile.TemporaryDirectory() as folder:
            done = self.dac_run(folder, log="Note: Transient op started\n")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("fell back", done.stderr)

    def test_post_script_known_run(self):
        with tempfile.TemporaryDirectory() as folder:
            done = self.dac_run(folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        found = tacmeas.printed_figures(done.stdout, ["range_mv", "power_mw", "settle_ns", "cal_span_mv"], "dac")
        self.assertAlmostEqual(found["range_mv"], 255 * 0.294, places=3)
        self.assertAlmostEqual(found["power_mw"], 0.66, places=6)
        self.assertAlmostEqual(found["cal_span_mv"], 39.0, places=6)
        # 0.5 LSB of the 75 mV jump after a 2 ns time constant
        self.assertAlmostEqual(found["settle_ns"], 2.0 * math.log(255 / 0.5), delta=0.15)

    def test_post_script_fails_on_a_missing_file_or_a_unit_sum_off_its_point(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(self.dac_run(folder, settle=False).returncode, 0)
        steps = dac_unit_steps(0.294e-3)
        steps[13] += 0.1 * 0.294e-3
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(self.dac_run(folder, steps).returncode, 0)
