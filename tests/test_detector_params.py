import math
import os
import sys
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "model"))
import params  # noqa: E402

SLOTS = ("detector slope_mv_per_ps 1.5\ndetector zero_difference_mv -1.0\ndetector common_v 0.35\n"
         "detector threshold_select0_ps 0.2\ndetector threshold_select1_ps -0.1\n"
         "detector threshold_select2_ps 0.4\ndetector threshold_select3_ps 0\ndone\n")
THRESHOLDS = ("threshold 00 0 0.0063 0.00631\nthreshold 24 0 0.0017 0.00171\nthreshold 32 0 -0.00031 -0.0003\n"
              "threshold 32 1 -0.00011 -0.0001\nthreshold 40 0 -0.0023 -0.00229\nthreshold 63 0 -0.0063 -0.00629\n")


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
        slope, offsets, step, bend, selects, noise = params.detector(slots, thresholds, 25, 100e-15)
        # 1.5 mV for each ps one cycle exceeds the other three is 2 mV for each ps of cycle error
        self.assertAlmostEqual(slope, 2e9, delta=1)
        # zero mode reads -1 mV against a comparator that flips at -0.305 mV after a low decision
        # and at -0.105 mV after a high one
        self.assertAlmostEqual(offsets[0], -1e-3 + 0.000305, delta=1e-9)
        self.assertAlmostEqual(offsets[1], -1e-3 + 0.000105, delta=1e-9)
        self.assertAlmostEqual(step, 0.0126 / 63, delta=1e-9)
        # code 40 sits 0.6 mV under the line through codes 0 and 63, three steps of 0.2 mV
        self.assertAlmostEqual(bend, 3.0, delta=1e-6)
        for value, expected in zip(selects, (0.15e-12, -0.075e-12, 0.3e-12, 0.0)):
            self.assertAlmostEqual(value, expected, delta=1e-18)
        self.assertAlmostEqual(noise, math.sqrt(2 * 1.380649e-23 * 298.15 / 100e-15), delta=1e-9)

    def test_reversed_trim_fails(self):
        slots = params.detector_slots(SLOTS)
        thresholds = {(0, 0): -0.006, (24, 0): -0.002, (32, 0): 0.0, (32, 1): 0.0, (40, 0): 0.002, (63, 0): 0.006}
        with self.assertRaises(params.Failure):
            params.detector(slots, thresholds, 25, 100e-15)

    def test_bend_in_both_directions(self):
        slots = params.detector_slots(SLOTS)
        straight = {(0, 0): 0.0063, (32, 0): 0.0063 - 0.0002 * 32, (32, 1): 0.0, (63, 0): 0.0063 - 0.0002 * 63}
        for sign in (1, -1):
            bent = dict(straight)
            bent[24, 0] = 0.0063 - 0.0002 * 24 + sign * 0.0006
            bent[40, 0] = 0.0063 - 0.0002 * 40 - sign * 0.0002
            self.assertAlmostEqual(params.detector(slots, bent, 25, 100e-15)[3], 3.0, delta=1e-6)

    def test_missing_code_fails(self):
        with self.assertRaises(params.Failure):
            params.comparator(THRESHOLDS.replace("threshold 63 0 -0.0063 -0.00629\n", ""))


class Assembly(unittest.TestCase):
    def parameters(self, edges):
        taps = [n * 100e-12 for n in range(1, 9)]
        trimmed = [tap + 90e-12 + edge for tap, edge in zip(taps, edges)]
        logs = {
            "detector.log": SLOTS,
            "comparator.log": THRESHOLDS,
            "edges.log": "edges %s\n" % " ".join("%g" % value for value in [0.0, taps[-1]] + taps + trimmed
                                                  + [77e-12, 77e-12]),
            "trim.log": "".join("trim %d %g %g\n" % (code, 60e-12 + code * 1e-12, 62e-12 + code * 1e-12)
                                for code in range(32)),
        }
        points = list(params.control_points(0.7))
        loop_part = {
            "line_table": (points, [[1e-9] * len(points)] * params.BANDS),
            "whole_line_table": (points, [[1e-9] * len(points)] * params.BANDS, [0.0] * params.BANDS),
            "lock_rate_offset": 0.0,
            "pump_table": ([1e-5] * len(points), [1e-5] * len(points)),
            "capacitance": 1e-12, "hold": (0.2, 0.5, 1e-8), "pfd": (5e-11, 0.0), "race_threshold": 1e-12,
            "lock_window": 4e-11, "refmon_trip": 3e-9, "flop": 3e-11, "interpolate": 1e-5,
            "line_lag": (8e-12, 5e-14, -1.2e-9, 130e-12),
        }
        with mock.patch.object(params, "read_log", lambda directory, name: logs.get(name, "")), \
                mock.patch.multiple(params, **{name: mock.Mock(return_value=value) for name, value in loop_part.items()}):
            text, _ = params.assemble(".", "ss", 0.63, 100, 1.0)
        return params_values(text)

    def test_comparator_offsets_and_edge_offsets_stay_apart(self):
        # the edge offsets are picosecond-sized and unequal, so a swap with the comparator's offsets shows
        values = self.parameters([2e-12, -3e-12, 1e-12, 0, 0, 0, 0, 0])
        self.assertAlmostEqual(float(values["detector_offset_v"][0]), -1e-3 + 0.000305, delta=1e-9)
        self.assertAlmostEqual(float(values["detector_offset_after_high_v"][0]), -1e-3 + 0.000105, delta=1e-9)
        edges = [float(word) for word in values["edge_offset_s"]]
        self.assertAlmostEqual(edges[0] - edges[1], 5e-12, delta=1e-18)
        self.assertEqual(values["line_lag_s"], ["8e-12"])
        self.assertEqual(values["launch_lead_s"], ["1.3e-10"])


def params_values(text):
    values = {}
    for line in text.splitlines():
        key, equals, rest = line.partition("=")
        if equals and not line.startswith("#"):
            values[key.strip()] = rest.split()
    return values


if __name__ == "__main__":
    unittest.main()
