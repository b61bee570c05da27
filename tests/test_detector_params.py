import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "model"))
import params  # noqa: E402

SLOTS = ("detector slope_mv_per_ps 1.5\ndetector zero_difference_mv -1.0\ndetector common_v 0.35\n"
         "detector threshold_select0_ps 0.2\ndetector threshold_select1_ps -0.1\n"
         "detector threshold_select2_ps 0.4\ndetector threshold_select3_ps 0\ndone\n")
THRESHOLDS = ("threshold 24 0 0.0017 0.00171\nthreshold 32 0 -0.00031 -0.0003\n"
              "threshold 32 1 -0.00011 -0.0001\nthreshold 40 0 -0.0023 -0.00229\n")


class Slots(unittest.TestCase):
    def test_records(self):
        slots = params.detector_slots(SLOTS)
        self.assertEqual(slots["slope_mv_per_ps"], 1.5)
        self.assertEqual(slots["threshold_select2_ps"], 0.4)
        self.assertEqual(slots["common_v"], 0.35)

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(params.Failure):
            params.detector_slots(SLOTS.replace("detector threshold_select3_ps 0\n", ""))
        with self.assertRaises(params.Failure):
            params.detector_slots(SLOTS.replace("common_v 0.35", "common_v x"))
        with self.assertRaises(params.Failure):
            params.detector_slots(SLOTS.replace("slope_mv_per_ps 1.5", "slope_mv_per_ps -1.5"))


class Model(unittest.TestCase):
    def test_units_and_sign(self):
        slots = params.detector_slots(SLOTS)
        thresholds = params.comparator(THRESHOLDS)
        slope, offset, step, selects, noise = params.detector(slots, thresholds, 25, 100e-15)
        # 1.5 mV for each ps one cycle exceeds the other three is 2 mV for each ps of cycle error
        self.assertAlmostEqual(slope, 2e9, delta=1)
        # zero mode reads -1 mV against a comparator that flips at -0.2 mV
        self.assertAlmostEqual(offset, -1e-3 + 0.000205, delta=1e-9)
        self.assertAlmostEqual(step, 0.004 / 16, delta=1e-9)
        for value, expected in zip(selects, (0.15e-12, -0.075e-12, 0.3e-12, 0.0)):
            self.assertAlmostEqual(value, expected, delta=1e-18)
        self.assertAlmostEqual(noise, math.sqrt(2 * 1.380649e-23 * 298.15 / 100e-15), delta=1e-9)

    def test_reversed_trim_fails(self):
        slots = params.detector_slots(SLOTS)
        thresholds = {(24, 0): -0.002, (32, 0): 0.0, (32, 1): 0.0, (40, 0): 0.002}
        with self.assertRaises(params.Failure):
            params.detector(slots, thresholds, 25, 100e-15)


if __name__ == "__main__":
    unittest.main()
