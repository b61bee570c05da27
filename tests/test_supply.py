import bisect
import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "supply"))
import supply  # noqa: E402

PS = 1e-12
T = 800 * PS
VDD = 0.7
RAMP = 20 * PS
RIPPLE_HZ = 50e6
START = 10e-9
WINDOW = 40e-9
OFFSETS = (2 * PS, -1 * PS, 0.5 * PS, -1.5 * PS)


class Square:
    """A clock of straight 20 ps ramps through the given mid-swing crossings."""

    def __init__(self, rises, falls):
        self.events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
        self.times = [t for t, _ in self.events]

    def corners(self):
        return [c for t, _ in self.events for c in (t - RAMP / 2, t + RAMP / 2)]

    def __call__(self, t):
        i = bisect.bisect_right(self.times, t + RAMP / 2)
        if i == 0:
            return 0.0 if self.events[0][1] == 1 else VDD
        edge, high = self.events[i - 1]
        if t >= edge + RAMP / 2:
            return VDD if high else 0.0
        fraction = (t - (edge - RAMP / 2)) / RAMP
        return VDD * (fraction if high else 1 - fraction)


def output_edges(amplitude=0.0, spacing=T / 4 + 0.05 * PS, offsets=OFFSETS, fall_amplitude=0.0, extra=None,
                 stop=START + WINDOW + 2e-9):
    rises, falls = [], []
    k = 0
    while True:
        ideal = 1e-9 + k * spacing
        if ideal > stop:
            break
        rise = ideal + offsets[k % 4] + amplitude * math.sin(2 * math.pi * RIPPLE_HZ * ideal)
        if extra:
            rise += extra(k, ideal)
        rises.append(rise)
        falls.append(ideal + spacing / 2 + fall_amplitude * math.sin(2 * math.pi * RIPPLE_HZ * ideal + 1.0))
        k += 1
    return rises, falls


def waveform_text(out, refs_lag=0.0, fb_lag=3 * PS, names=None, stop=START + WINDOW + 2e-9):
    rises, falls = out
    ref_rises = [1e-9 + 150 * PS + n * T for n in range(int(stop / T) + 1) if 1e-9 + n * T < stop]
    signals = {
        "v(refs)": Square([t + refs_lag for t in ref_rises], [t + T / 2 for t in ref_rises]),
        "v(fb)": Square([t + fb_lag for t in ref_rises], [t + fb_lag + T / 2 for t in ref_rises]),
        "v(clk_out)": Square(rises, falls),
    }
    times = sorted({round(c, 15) for square in signals.values() for c in square.corners() if 0 < c < stop}
                   | {round(i * 7 * PS, 15) for i in range(1, int(stop / (7 * PS)))})
    names = names or ["time", "v(refs)", "v(fb)", "v(clk_out)", "v(vctrl)", "v(vdd)"]
    lines = [" ".join(names)]
    for t in times:
        values = {"time": t, "v(vctrl)": 0.4 + 1e-3 * math.sin(2 * math.pi * RIPPLE_HZ * t),
                  "v(vdd)": VDD + 5e-3 * math.sin(2 * math.pi * RIPPLE_HZ * t)}
        values.update({name: square(t) for name, square in signals.items()})
        lines.append(" ".join("%.12e" % values[name] for name in names))
    return "\n".join(lines) + "\n"


def figures(text):
    wave = supply.read_waveform(text)
    return dict(supply.figures(wave, VDD, T, START, WINDOW, RIPPLE_HZ))


class Jitter(unittest.TestCase):
    def test_sinusoidal_modulation_gives_twice_its_amplitude(self):
        result = figures(waveform_text(output_edges(amplitude=1.0 * PS)))
        self.assertAlmostEqual(result["jitter_pp_ps"], 2.0, delta=0.01)
        self.assertAlmostEqual(result["supply_pp_mv"], 10.0, delta=0.05)

    def test_static_offsets_and_period_are_removed(self):
        result = figures(waveform_text(output_edges()))
        self.assertLess(result["jitter_pp_ps"], 0.005)
        self.assertAlmostEqual(result["position_offset_pp_ps"], 3.5, delta=0.005)
        self.assertAlmostEqual(result["mean_period_ps"], 200.05, delta=0.001)
        self.assertLess(result["settling_pp_ps"], 0.005)
        self.assertEqual(result["output_edges"], 200)

    def test_falling_edges_are_not_measured(self):
        result = figures(waveform_text(output_edges(amplitude=1.0 * PS, fall_amplitude=3.0 * PS)))
        self.assertAlmostEqual(result["jitter_pp_ps"], 2.0, delta=0.01)

    def test_largest_deviation_in_either_direction(self):
        for sign in (1, -1):
            def outliers(k, _, sign=sign):
                return {60: 0.8, 160: 0.8, 90: -0.3, 190: -0.3}.get(k, 0.0) * PS * sign
            result = figures(waveform_text(output_edges(extra=outliers, offsets=(0, 0, 0, 0))))
            self.assertAlmostEqual(result["jitter_pp_ps"], 1.1, delta=0.06)

    def test_small_drift_shows_as_settling(self):
        def decay(_, ideal):
            return 0.2 * PS * math.exp(-(ideal - START) / 5e-9)
        result = figures(waveform_text(output_edges(amplitude=1.0 * PS, extra=decay)))
        self.assertGreater(result["settling_pp_ps"], 0.15)

    def test_unsettled_loop_fails(self):
        def decay(_, ideal):
            return 2 * PS * math.exp(-(ideal - START) / 5e-9)
        with self.assertRaises(supply.Failure):
            figures(waveform_text(output_edges(amplitude=1.0 * PS, extra=decay)))

    def test_phase_error_sign(self):
        result = figures(waveform_text(output_edges(), fb_lag=3 * PS))
        self.assertAlmostEqual(result["phase_error_mean_ps"], 3.0, delta=0.01)
        result = figures(waveform_text(output_edges(), fb_lag=-2 * PS))
        self.assertAlmostEqual(result["phase_error_mean_ps"], -2.0, delta=0.01)

    def test_missing_edge_fails(self):
        rises, falls = output_edges()
        del rises[110], falls[110]
        with self.assertRaises(supply.Failure):
            figures(waveform_text((rises, falls)))

    def test_run_that_ends_early_fails(self):
        stop = START + WINDOW - 5e-9
        with self.assertRaises(supply.Failure):
            figures(waveform_text(output_edges(stop=stop), stop=stop))

    def test_missing_column_fails(self):
        names = ["time", "v(refs)", "v(fb)", "v(vctrl)", "v(vdd)"]
        with self.assertRaises(supply.Failure):
            figures(waveform_text(output_edges(), names=names))

    def test_garbled_value_fails(self):
        lines = waveform_text(output_edges()).splitlines()
        words = lines[500].split()
        words[3] = "0.3x"
        lines[500] = " ".join(words)
        with self.assertRaises(supply.Failure):
            figures("\n".join(lines))

    def test_short_row_fails(self):
        lines = waveform_text(output_edges()).splitlines()
        lines[500] = " ".join(lines[500].split()[:-1])
        with self.assertRaises(supply.Failure):
            figures("\n".join(lines))

    def test_empty_file_fails(self):
        with self.assertRaises(supply.Failure):
            figures("")


PARAMS = """# measured
corner = tt
vdd = 0.7
vctrl_v = 0.25 0.35 0.45
pump_up_a = 5e-05 6e-05 7e-05
pump_down_a = 5.1e-05 6.1e-05 7.1e-05
capacitor_f = 3.5e-13
pfd_reset_s = 5e-11
pfd_offset_s = -1e-12
delay_band4_s = 9e-10 8e-10 7e-10
"""


class Pump(unittest.TestCase):
    def test_source_on_vctrl_only(self):
        lines = supply.pump_lines(supply.read_params(PARAMS), T, 3e-9)
        deck = "\n".join(lines)
        self.assertIn("Cpump vctrl 0 3.5e-13", deck)
        sources = [line for line in lines if line[:1] in "BVIEGFH"]
        self.assertEqual(sources, [line for line in lines if line.startswith("Bpump 0 vctrl i = ")])
        self.assertIn("pwl(v(vctrl), 0.25, 5e-05, 0.35, 6e-05, 0.45, 7e-05)", deck)

    def test_charge_at_zero_error(self):
        deck = "\n".join(supply.pump_lines(supply.read_params(PARAMS), T, 3e-9))
        self.assertIn("%.6g" % ((50e-12 - 0.5e-12) / T), deck)
        self.assertIn("%.6g" % ((50e-12 + 0.5e-12) / T), deck)

    def test_missing_key_fails(self):
        with self.assertRaises(supply.Failure):
            supply.read_params(PARAMS.replace("capacitor_f", "# capacitor_f"))

    def test_short_table_fails(self):
        with self.assertRaises(supply.Failure):
            supply.read_params(PARAMS.replace("pump_down_a = 5.1e-05 ", "pump_down_a = "))

    def test_garbled_value_fails(self):
        with self.assertRaises(supply.Failure):
            supply.read_params(PARAMS.replace("3.5e-13", "3.5e-13f"))


class Start(unittest.TestCase):
    def probe(self, fb_lag):
        return supply.read_waveform(waveform_text(output_edges(stop=3e-9), fb_lag=fb_lag, stop=3e-9))

    def test_late_feedback_raises_vctrl(self):
        params = supply.read_params(PARAMS)
        error, vctrl = supply.start_point(params, 4, 0.40, self.probe(20 * PS), VDD, T)
        self.assertAlmostEqual(error / PS, 20, places=3)
        self.assertAlmostEqual(vctrl, 0.42, places=5)

    def test_early_feedback_lowers_vctrl(self):
        params = supply.read_params(PARAMS)
        error, vctrl = supply.start_point(params, 4, 0.40, self.probe(-5 * PS), VDD, T)
        self.assertAlmostEqual(vctrl, 0.395, places=5)

    def test_rising_delay_fails(self):
        params = supply.read_params(PARAMS.replace("9e-10 8e-10 7e-10", "7e-10 8e-10 9e-10"))
        with self.assertRaises(supply.Failure):
            supply.start_point(params, 4, 0.40, self.probe(5 * PS), VDD, T)

    def test_missing_band_fails(self):
        params = supply.read_params(PARAMS)
        with self.assertRaises(supply.Failure):
            supply.start_point(params, 5, 0.40, self.probe(5 * PS), VDD, T)


if __name__ == "__main__":
    unittest.main()
