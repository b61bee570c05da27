#!/usr/bin/env python3
"""Known-answer tests of benches/detector_figures.py: python3 benches/detector_test.py"""

import math
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import detector_figures as f  # noqa: E402


class Search(unittest.TestCase):
    def test_finds_the_last_low_code(self):
        for edge in (0, 1, 17, 31, 32, 33, 62, 63):
            self.assertEqual(f.search(lambda code: 1 if code > edge else 0), edge)

    def test_always_high_and_always_low(self):
        self.assertEqual(f.search(lambda code: 1), 0)
        self.assertEqual(f.search(lambda code: 0), 63)

    def test_six_decisions_from_mid_code(self):
        asked = []
        f.search(lambda code: asked.append(code) or 0)
        self.assertEqual(asked, [32, 48, 56, 60, 62, 63])

    def test_bad_decision_fails(self):
        with self.assertRaises(f.FigureError):
            f.search(lambda code: 0.5)


class Differences(unittest.TestCase):
    def test_sign(self):
        # the selected capacitor lower by 2 mV: the selected windows took more charge
        self.assertAlmostEqual(f.difference(0.398, 0.400), 2.0)
        self.assertAlmostEqual(f.difference(0.400, 0.398), -2.0)

    def test_missing(self):
        with self.assertRaises(f.FigureError):
            f.difference(None, 0.4)
        with self.assertRaises(f.FigureError):
            f.difference(float("nan"), 0.4)

    def test_slope(self):
        # 0.3 ps each way at 1.2 mV/ps
        self.assertAlmostEqual(f.slope(0.36, 0.0, 0.1, -0.26, 0.3), 1.2)

    def test_slope_swapped_cases_fail(self):
        with self.assertRaises(f.FigureError):
            f.slope(-0.36, 0.0, -0.1, 0.26, 0.3)

    def test_thresholds(self):
        # a select whose difference is 0.6 mV above zero mode flips 0.5 ps early at 1.2 mV/ps
        values = f.thresholds(0.2, [0.8, 0.2, -0.4], 1.2)
        self.assertAlmostEqual(values[0], -0.5)
        self.assertAlmostEqual(values[1], 0.0)
        self.assertAlmostEqual(values[2], 0.5)
        self.assertAlmostEqual(f.spread(values), 1.0)
        self.assertAlmostEqual(f.spread(list(reversed(values))), 1.0)


class Crossing(unittest.TestCase):
    def test_known_line(self):
        # a duty difference of -4 ps gives -10 mV and +4 ps gives +6 mV; zero calibration at -2 mV
        self.assertAlmostEqual(f.crossing(-4, -10, 4, 6, -2), 0.0)
        self.assertAlmostEqual(f.crossing(4, 6, -4, -10, -2), 0.0)
        self.assertAlmostEqual(f.crossing(-4, -10, 4, 6, 2), 2.0)

    def test_flat_fails(self):
        with self.assertRaises(f.FigureError):
            f.crossing(-4, 1.0, 4, 1.0, 0.0)


class Trim(unittest.TestCase):
    def test_step_and_span(self):
        table = {0: 0.0063, 31: 0.0001, 32: -0.0001, 63: -0.0063}
        self.assertAlmostEqual(f.trim_step(table), 0.2)
        self.assertAlmostEqual(f.trim_span(table), 6.3)

    def test_largest_step_wins_in_either_order(self):
        self.assertAlmostEqual(f.trim_step({0: 0.006, 31: 0.0, 32: -0.0004, 63: -0.006}), 0.4)
        self.assertAlmostEqual(f.trim_step({63: -0.006, 32: -0.0004, 31: 0.0, 0: 0.006}), 0.4)

    def test_wrong_direction_fails(self):
        with self.assertRaises(f.FigureError):
            f.trim_step({0: -0.006, 63: 0.006})
        with self.assertRaises(f.FigureError):
            f.trim_span({0: -0.006, 63: 0.006})

    def test_missing_code_fails(self):
        with self.assertRaises(f.FigureError):
            f.trim_span({0: 0.006, 31: 0.0})

    def test_sigma(self):
        # a pair of 100-fin devices at 15 mV per fin gives 1.5 * sqrt(2) mV
        self.assertAlmostEqual(f.sigma({"pair": (1.0, 100, 2)}, 0.015), 1.5 * math.sqrt(2))
        # a latch device seen at a fifth adds in quadrature
        value = f.sigma({"pair": (1.0, 100, 2), "latch": (-0.2, 25, 2)}, 0.015)
        self.assertAlmostEqual(value, math.sqrt(2 * 1.5 ** 2 + 2 * 0.6 ** 2))

    def test_sigma_bad_device(self):
        with self.assertRaises(f.FigureError):
            f.sigma({"pair": (1.0, 0, 2)}, 0.015)
        with self.assertRaises(f.FigureError):
            f.sigma({}, 0.015)


class Floor(unittest.TestCase):
    def sweep(self, knee):
        levels = [0.7 - 0.01 * n for n in range(70)]
        currents = [50e-6 * min(1.0, v / knee) for v in levels]
        return levels, currents

    def test_knee(self):
        levels, currents = self.sweep(0.2)
        self.assertAlmostEqual(f.floor(levels, currents), 0.18, places=3)

    def test_order_and_sign_do_not_matter(self):
        levels, currents = self.sweep(0.2)
        self.assertAlmostEqual(f.floor(list(reversed(levels)), [-c for c in reversed(currents)]), 0.18, places=3)

    def test_no_knee_fails(self):
        with self.assertRaises(f.FigureError):
            f.floor([0.7, 0.6, 0.5], [1.0, 1.0, 1.0])

    def test_short_or_garbled_sweep_fails(self):
        with self.assertRaises(f.FigureError):
            f.floor([0.7, 0.6], [1.0, 0.5])
        with self.assertRaises(f.FigureError):
            f.floor([0.7, 0.6, 0.5], [1.0, float("nan"), 0.5])


class Thresholds(unittest.TestCase):
    def test_known_excess(self):
        # a long slot 0.3 ps over the others at 1.5 mV/ps reads 0.45 mV above zero mode: threshold 0
        self.assertAlmostEqual(f.threshold(0.3, -1.0, -0.55, 1.5), 0.0)
        # a short slot that still reads 0.3 mV above zero mode flips at -0.5 ps
        self.assertAlmostEqual(f.threshold(-0.3, -1.0, -0.7, 1.5), -0.5)

    def test_bad_slope_fails(self):
        with self.assertRaises(f.FigureError):
            f.threshold(0.3, -1.0, -0.55, 0.0)
        with self.assertRaises(f.FigureError):
            f.threshold(0.3, None, -0.55, 1.5)


class SearchReadout(unittest.TestCase):
    def test_code_from_levels(self):
        vdd = 0.7
        self.assertEqual(f.code_from_levels([vdd, 0, vdd, 0, 0, vdd], vdd), 37)
        self.assertEqual(f.code_from_levels([0, 0, 0, 0, 0, vdd], vdd), 32)

    def test_undecided_or_missing_bit_fails(self):
        with self.assertRaises(f.FigureError):
            f.code_from_levels([0.35, 0, 0, 0, 0, 0.7], 0.7)
        with self.assertRaises(f.FigureError):
            f.code_from_levels([0, 0, 0, 0, 0.7], 0.7)

    def test_drift_either_way(self):
        self.assertAlmostEqual(f.drift([-1.0, -1.02, -0.95, -1.0]), 0.05)
        self.assertAlmostEqual(f.drift([-0.95, -1.0, -1.02]), 0.07)
        with self.assertRaises(f.FigureError):
            f.drift([])


class Windows(unittest.TestCase):
    vdd = 0.7

    def slot(self, rates, length=190e-12, step=1e-12, spacing=400e-12):
        """Windows of known length, each discharging one side at its rate in mV/ps."""
        times, window, selected, mean = [], [], [], []
        levels = {"selected": self.vdd, "mean": self.vdd}
        t = 0.0
        opens = [(100e-12 + n * spacing, side, rate) for n, (side, rate) in enumerate(rates)]
        end = opens[-1][0] + spacing
        while t <= end:
            high = 0.0
            for start, side, rate in opens:
                if start <= t < start + length:
                    high = self.vdd
                    levels[side] -= rate * 1e-3 * step * 1e12
            times.append(t)
            window.append(high)
            selected.append(levels["selected"])
            mean.append(levels["mean"])
            t += step
        return times, window, selected, mean

    def test_rates_and_sides(self):
        rates = [("selected", 0.5), ("selected", 0.49), ("mean", 0.51), ("mean", 0.48)]
        found = f.window_rates(*self.slot(rates), self.vdd)
        self.assertEqual([w["side"] for w in found], [side for side, _ in rates])
        for window, (_, rate) in zip(found, rates):
            self.assertAlmostEqual(window["rate"], rate, places=6)
            self.assertAlmostEqual(window["length_ps"], 190.0, delta=1.0)

    def test_slope_from_windows(self):
        rates = [("selected", 0.5)] * 4 + [("mean", 0.5)] * 4
        found = f.window_rates(*self.slot(rates), self.vdd)
        # four selected windows less one mean window
        self.assertAlmostEqual(f.slope_from_windows(found), 1.5, places=5)

    def test_charging_window_or_missing_side_fails(self):
        rates = [("selected", 0.5)] * 4 + [("mean", 0.5)] * 3 + [("mean", -0.5)]
        with self.assertRaises(f.FigureError):
            f.slope_from_windows(f.window_rates(*self.slot(rates), self.vdd))
        rates = [("selected", 0.5)] * 4 + [("mean", 0.5)] * 3
        with self.assertRaises(f.FigureError):
            f.slope_from_windows(f.window_rates(*self.slot(rates), self.vdd))

    def test_start_up_glitch_is_skipped(self):
        times, window, selected, mean = self.slot([("selected", 0.5), ("mean", 0.5)])
        window[1] = window[2] = self.vdd
        with self.assertRaises(f.FigureError):
            f.window_rates(times, window, selected, mean, self.vdd)
        found = f.window_rates(times, window, selected, mean, self.vdd, after=50e-12)
        self.assertEqual([w["side"] for w in found], ["selected", "mean"])

    def test_open_window_at_the_end_fails(self):
        times, window, selected, mean = self.slot([("selected", 0.5)])
        cut = times.index(next(t for t in times if t > 200e-12))
        with self.assertRaises(f.FigureError):
            f.window_rates(times[:cut], window[:cut], selected[:cut], mean[:cut], self.vdd)
        with self.assertRaises(f.FigureError):
            f.window_rates(times, window[:-1], selected, mean, self.vdd)


class Memory(unittest.TestCase):
    def test_difference_alone(self):
        # 1.5 mV more difference after a high decision at 1.5 mV/ps moves the flip by 1 ps
        self.assertAlmostEqual(f.memory_shift({1: (0.0, 1.5, 0.2, 0.2)}, 1.5), 1.0)

    def test_comparator_alone_and_cancelling(self):
        self.assertAlmostEqual(f.memory_shift({1: (0.0, 0.0, -0.3, 0.3)}, 1.5), 0.4)
        self.assertAlmostEqual(f.memory_shift({1: (0.0, 0.6, -0.3, 0.3)}, 1.5), 0.0)
        self.assertAlmostEqual(f.memory_shift({1: (0.0, -0.6, -0.3, 0.3)}, 1.5), 0.8)

    def test_largest_case_in_both_orders(self):
        small, large = (0.0, 0.3, 0.0, 0.0), (0.0, -0.9, 0.0, 0.0)
        self.assertAlmostEqual(f.memory_shift({1: small, 2: large}, 1.5), 0.6)
        self.assertAlmostEqual(f.memory_shift({1: large, 2: small}, 1.5), 0.6)

    def test_missing_or_garbled_fails(self):
        for cases, slope in (({}, 1.5), ({1: (0.0, 0.1, 0.0)}, 1.5), ({1: (0.0, None, 0.0, 0.0)}, 1.5),
                             ({1: (0.0, math.nan, 0.0, 0.0)}, 1.5), ({1: (0.0, 0.1, 0.0, 0.0)}, 0.0),
                             ({1: (0.0, 0.1, 0.0, 0.0)}, None)):
            with self.assertRaises(f.FigureError):
                f.memory_shift(cases, slope)


if __name__ == "__main__":
    unittest.main()
