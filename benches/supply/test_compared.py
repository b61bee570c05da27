import math
import os
import sys
import unittest

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, here)
sys.path.insert(0, os.path.join(here, "..", "..", "tests"))
import supply  # noqa: E402
from test_supply import PS, RIPPLE_HZ, START, T, VDD, WINDOW, output_edges, waveform_text  # noqa: E402

SHORT = 25e-9


def figures(text, window, compared):
    wave = supply.read_waveform(text)
    return dict(supply.figures(wave, VDD, T, START, window, RIPPLE_HZ, compared=compared))


class QuarterPeriodComparison(unittest.TestCase):
    def test_short_window_gives_the_full_window_figure(self):
        text = waveform_text(output_edges(amplitude=1.5 * PS))
        full = figures(text, WINDOW, 1.0)
        short = figures(text, SHORT, 0.25)
        self.assertAlmostEqual(full["jitter_pp_ps"], 3.0, delta=0.01)
        self.assertAlmostEqual(short["jitter_pp_ps"], 3.0, delta=0.01)
        self.assertEqual(short["output_edges"], 125)

    def test_drift_still_fails_the_short_window(self):
        def decay(_, ideal):
            return 2 * PS * math.exp(-(ideal - START) / 5e-9)
        text = waveform_text(output_edges(amplitude=1.0 * PS, extra=decay))
        with self.assertRaises(supply.Failure):
            figures(text, SHORT, 0.25)

    def test_window_too_short_for_the_share(self):
        text = waveform_text(output_edges(amplitude=1.0 * PS))
        with self.assertRaises(supply.Failure):
            figures(text, 22e-9, 0.25)
        with self.assertRaises(supply.Failure):
            figures(text, 30e-9, 1.0)

    def test_share_outside_zero_to_one(self):
        text = waveform_text(output_edges(amplitude=1.0 * PS))
        for share in (0.0, -0.25, 1.5):
            with self.assertRaises(supply.Failure):
                figures(text, WINDOW, share)


if __name__ == "__main__":
    unittest.main()
