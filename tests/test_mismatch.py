import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "mismatch"))
import mismatch  # noqa: E402

PS = 1e-12
T = 800 * PS


def launch_log(clock, delay=T, refs=35 * PS):
    """Edge rows of one launch with the given clock edges, taps at n/8 of the delay."""
    taps = [n * delay / 8 for n in range(1, 9)]
    trimmed = [edge - 60 * PS for edge in clock]
    rows = [
        "line " + " ".join("%.9e" % value for value in [refs] + taps + [refs + delay]),
        "trimmed " + " ".join("%.9e" % value for value in trimmed),
        "clock " + " ".join("%.9e" % value for value in clock),
        "done",
    ]
    return "\n".join(rows) + "\n"


def ideal_clock(delay=T, lead=140 * PS, offsets=(0,) * 8):
    return [lead + n * delay / 8 + offsets[n - 1] for n in range(1, 9)]


class Edges(unittest.TestCase):
    def test_rows_are_read_in_order(self):
        clock = ideal_clock()
        launch = mismatch.edges(launch_log(clock))
        self.assertAlmostEqual(launch["clock"][2] / PS, clock[2] / PS, places=6)
        self.assertAlmostEqual(mismatch.sensed_delay(launch) / PS, 800, places=6)

    def test_missing_row_fails(self):
        text = launch_log(ideal_clock()).replace("trimmed", "# trimmed")
        with self.assertRaises(mismatch.Failure):
            mismatch.edges(text)

    def test_garbled_value_fails(self):
        text = launch_log(ideal_clock()).replace("clock 2", "clock x")
        with self.assertRaises(mismatch.Failure):
            mismatch.edges(text)

    def test_short_row_fails(self):
        text = launch_log(ideal_clock())
        lines = text.splitlines()
        lines[2] = " ".join(lines[2].split()[:-1])
        with self.assertRaises(mismatch.Failure):
            mismatch.edges("\n".join(lines))

    def test_repeated_row_fails(self):
        text = launch_log(ideal_clock())
        with self.assertRaises(mismatch.Failure):
            mismatch.edges(text + text)

    def test_swapped_clock_edges_fail(self):
        clock = ideal_clock()
        clock[3], clock[4] = clock[4], clock[3]
        with self.assertRaises(mismatch.Failure):
            mismatch.edges(launch_log(clock))

    def test_fb_before_refs_fails(self):
        text = launch_log(ideal_clock())
        words = text.splitlines()[0].split()
        words[1], words[-1] = words[-1], words[1]
        with self.assertRaises(mismatch.Failure):
            mismatch.edges("\n".join([" ".join(words)] + text.splitlines()[1:]))


class Cycles(unittest.TestCase):
    def test_equal_edges_give_quarter_periods_and_half_duty(self):
        launch = mismatch.edges(launch_log(ideal_clock()))
        lengths, duty = mismatch.cycles(launch, T, T)
        for length in lengths:
            self.assertAlmostEqual(length / PS, 200, places=6)
        for value in duty:
            self.assertAlmostEqual(value, 50, places=6)

    def test_known_cycles_and_duty(self):
        # rises on taps 2, 4, 6, 8 and falls on taps 3, 5, 7 and 1 of the next period
        at = {1: 100, 2: 200, 3: 300, 4: 390, 5: 490, 6: 600, 7: 700, 8: 800}
        clock = [at[n] * PS + 140 * PS for n in range(1, 9)]
        launch = mismatch.edges(launch_log(clock))
        lengths, duty = mismatch.cycles(launch, T, T)
        self.assertEqual([round(length / PS, 6) for length in lengths], [190, 210, 200, 200])
        expected = [100 / 190 * 100, 100 / 210 * 100, 50, 50]
        for got, want in zip(duty, expected):
            self.assertAlmostEqual(got, want, places=6)
        self.assertAlmostEqual(mismatch.period_error(lengths, T) / PS, 10, places=6)

    def test_slow_line_is_scaled_to_lock(self):
        launch = mismatch.edges(launch_log(ideal_clock(delay=T + 16 * PS), delay=T + 16 * PS))
        lengths, _ = mismatch.cycles(launch, T, T)
        for length in lengths:
            self.assertAlmostEqual(length / PS, 200, places=6)

    def test_static_error_shortens_the_wrap_cycle(self):
        # D = T + e at lock: the first three cycles are T/4 + e/4 and the wrap cycle T/4 - 3e/4
        launch = mismatch.edges(launch_log(ideal_clock()))
        lengths, _ = mismatch.cycles(launch, T, T + 8 * PS)
        self.assertEqual([round(length / PS, 6) for length in lengths], [202, 202, 202, 194])

    def test_unscaled_slow_line_would_show_in_the_wrap_cycle(self):
        launch = mismatch.edges(launch_log(ideal_clock(delay=T + 16 * PS), delay=T + 16 * PS))
        lengths, _ = mismatch.cycles(launch, T, T + 16 * PS)
        self.assertAlmostEqual(lengths[3] / PS, 188, places=6)

    def test_nonpositive_period_fails(self):
        launch = mismatch.edges(launch_log(ideal_clock()))
        with self.assertRaises(mismatch.Failure):
            mismatch.cycles(launch, 0, T)


class Offsets(unittest.TestCase):
    def test_offsets_are_late_positive_and_sum_to_zero(self):
        offsets = (0, 0, 4 * PS, 0, 0, 0, 0, 0)
        launch = mismatch.edges(launch_log(ideal_clock(delay=T + 8 * PS, offsets=offsets), delay=T + 8 * PS))
        result = mismatch.edge_offsets(launch)
        self.assertAlmostEqual(result[2] / PS, 3.5, places=6)
        self.assertAlmostEqual(result[0] / PS, -0.5, places=6)
        self.assertAlmostEqual(sum(result) / PS, 0, places=6)

    def test_offsets_follow_the_sensed_delay_not_the_period(self):
        launch = mismatch.edges(launch_log(ideal_clock(delay=T + 24 * PS), delay=T + 24 * PS))
        for offset in mismatch.edge_offsets(launch):
            self.assertAlmostEqual(offset / PS, 0, places=6)


PARAMS = "corner = tt\nvdd = 0.7\n# the line\nedge_offset_s = 0 0 0 0 0 0 0 0\ncapacitor_f = 1e-12\n"


class ModelFiles(unittest.TestCase):
    def test_offsets_replace_the_line_and_keep_the_rest(self):
        offsets = [n * PS for n in range(-4, 4)]
        text = mismatch.replace_offsets(PARAMS, offsets, 3)
        rows = [line for line in text.splitlines() if line.startswith("edge_offset_s")]
        self.assertEqual(len(rows), 1)
        values = [float(word) for word in rows[0].split("=")[1].split()]
        self.assertEqual(values, offsets)
        self.assertIn("capacitor_f = 1e-12", text)
        self.assertIn("corner = tt", text)

    def test_params_without_offsets_fail(self):
        with self.assertRaises(mismatch.Failure):
            mismatch.replace_offsets("corner = tt\n", [0] * 8, 1)

    def test_params_with_two_offset_lines_fail(self):
        with self.assertRaises(mismatch.Failure):
            mismatch.replace_offsets(PARAMS + "edge_offset_s = 1 2 3 4 5 6 7 8\n", [0] * 8, 1)

    def test_codes_are_read(self):
        self.assertEqual(mismatch.codes("band = 4\nvctrl_v = 0.4\ncodes = 14 16 15 17 13 12 10 15\n"),
                         [14, 16, 15, 17, 13, 12, 10, 15])

    def test_bad_codes_fail(self):
        for text in ("band = 4\n", "codes = 1 2 3 4 5 6 7\n", "codes = 1 2 3 4 5 6 7 32\n",
                     "codes = 1 2 3 4 5 6 7 x\n", "codes = 1 2 3 4 5 6 7 8\ncodes = 1 2 3 4 5 6 7 8\n"):
            with self.assertRaises(mismatch.Failure):
                mismatch.codes(text)

    def test_static_error_is_read_in_seconds(self):
        text = "lock_time_1250_us = 0.17\nstatic_phase_error_1250_ps = -0.68\nperiod_error_1250_ps = 0.7\n"
        self.assertAlmostEqual(mismatch.static_error(text) / PS, -0.68, places=9)

    def test_missing_or_garbled_static_error_fails(self):
        for text in ("lock_time_1250_us = 0.17\n", "static_phase_error_1250_ps = abc\n",
                     "static_phase_error_1250_ps = nan\n"):
            with self.assertRaises(mismatch.Failure):
                mismatch.static_error(text)


def table(rows, hold_fast=0.45):
    points = [0.2, 0.3, 0.4, 0.5]
    lines = ["vctrl_v = " + " ".join(str(point) for point in points), "hold_fast_v = %g" % hold_fast]
    for band, row in enumerate(rows):
        lines.append("delay_band%d_s = %s" % (band, " ".join("%g" % (value * PS) for value in row)))
    return "\n".join(lines) + "\n"


# three bands, each falling 100 ps over the table, band 2 the slowest
BANDS = table([[800, 750, 700, 650], [900, 850, 800, 750], [1000, 950, 900, 850]])


class LockPoint(unittest.TestCase):
    def test_nominal_line_keeps_the_slowest_early_band(self):
        band, vctrl = mismatch.lock_point(BANDS, 1.0, T)
        self.assertEqual(band, 1)
        self.assertAlmostEqual(vctrl, 0.4, places=9)

    def test_slow_line_moves_vctrl_up_and_fast_line_down(self):
        band, vctrl = mismatch.lock_point(BANDS, 800 / 780, T)
        self.assertEqual(band, 1)
        self.assertGreater(vctrl, 0.4)
        band, vctrl = mismatch.lock_point(BANDS, 800 / 820, T)
        self.assertEqual(band, 1)
        self.assertLess(vctrl, 0.4)

    def test_much_slower_line_takes_a_faster_band(self):
        band, vctrl = mismatch.lock_point(BANDS, 1.1, T)
        self.assertEqual(band, 0)
        self.assertAlmostEqual(vctrl, 0.3 + 0.1 * 25 / 55, places=9)

    def test_no_early_band_fails(self):
        with self.assertRaises(mismatch.Failure):
            mismatch.lock_point(BANDS, 1.5, T)

    def test_table_without_hold_level_fails(self):
        with self.assertRaises(mismatch.Failure):
            mismatch.lock_point(BANDS.replace("hold_fast_v", "# hold_fast_v"), 1.0, T)

    def test_short_band_row_fails(self):
        with self.assertRaises(mismatch.Failure):
            mismatch.lock_point(BANDS.replace("delay_band1_s = 9e-10", "delay_band1_s ="), 1.0, T)

    def test_probe_reads_one_delay(self):
        self.assertAlmostEqual(mismatch.probe("probe 8.0291E-10\ndone\n") / PS, 802.91, places=6)
        for text in ("done\n", "probe abc\n", "probe -1e-10\n", "probe 1e-10\nprobe 1e-10\n"):
            with self.assertRaises(mismatch.Failure):
                mismatch.probe(text)

    def test_line_far_from_lock_fails(self):
        launch = mismatch.edges(launch_log(ideal_clock(delay=T + 50 * PS), delay=T + 50 * PS))
        with self.assertRaises(mismatch.Failure):
            mismatch.near_lock(launch, T, T, "before.log")
        self.assertAlmostEqual(mismatch.near_lock(launch, T, T + 20 * PS, "before.log") / PS, 30, places=6)


class Figures(unittest.TestCase):
    def test_codes_give_margin_and_spans(self):
        launch = mismatch.edges(launch_log(ideal_clock()))
        # taps 2, 4, 6, 8 rise and taps 1, 3, 5, 7 fall
        figures = mismatch.after_figures(launch, [10, 3, 12, 20, 14, 16, 9, 29], T, T)
        self.assertEqual(figures["code_margin_min"], 2)
        self.assertEqual(figures["rise_code_span"], 26)
        self.assertEqual(figures["fall_code_span"], 5)

    def test_worst_in_both_orders(self):
        first = {"period_error_ps": 1.2, "duty_min_pct": 49.0, "duty_max_pct": 50.5, "code_margin_min": 6,
                 "rise_code_span": 4, "fall_code_span": 9}
        second = {"period_error_ps": 0.7, "duty_min_pct": 48.2, "duty_max_pct": 51.5, "code_margin_min": 3,
                  "rise_code_span": 8, "fall_code_span": 5}
        expected = {"period_error_ps": 1.2, "duty_min_pct": 48.2, "duty_max_pct": 51.5, "code_margin_min": 3,
                    "rise_code_span": 8, "fall_code_span": 9}
        self.assertEqual(mismatch.worst([first, second]), expected)
        self.assertEqual(mismatch.worst([second, first]), expected)

    def test_no_seeds_fail(self):
        with self.assertRaises(mismatch.Failure):
            mismatch.worst([])


class Summary(unittest.TestCase):
    def write(self, folder, name, text):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)

    def seed(self, directory, seed, before_offsets, after_offsets, codes):
        folder = os.path.join(directory, "seed%d" % seed)
        os.makedirs(folder)
        self.write(folder, "calibrate.log", "static_phase_error_1250_ps = 0\n")
        self.write(folder, "lock.txt", "4 0.4045 1.0000\n")
        self.write(folder, "before.log", launch_log(ideal_clock(offsets=before_offsets)))
        if codes is not None:
            self.write(folder, "codes.txt", "band = 4\ncodes = %s\n" % " ".join(str(code) for code in codes))
            self.write(folder, "after.log", launch_log(ideal_clock(offsets=after_offsets)))

    def test_worst_of_two_seeds(self):
        with tempfile.TemporaryDirectory() as directory:
            self.seed(directory, 1, (0, 3 * PS, 0, 0, 0, 0, 0, 0), (0, 1 * PS, 0, 0, 0, 0, 0, 0), [16] * 8)
            self.seed(directory, 2, (0, 0, 0, 5 * PS, 0, 0, 0, 0), (0,) * 8, [4] + [16] * 7)
            text, failed = mismatch.summary(directory, [1, 2], T)
        figures = dict(line.split(" = ") for line in text.splitlines() if " = " in line)
        self.assertEqual(failed, [])
        self.assertAlmostEqual(float(figures["period_error_before_ps"]), 5, places=4)
        self.assertAlmostEqual(float(figures["period_error_ps"]), 1, places=4)
        self.assertEqual(float(figures["code_margin_min"]), 4)
        self.assertEqual(len([line for line in text.splitlines() if line.startswith("seed ")]), 2)

    def test_failed_calibration_leaves_out_every_figure_after_it(self):
        with tempfile.TemporaryDirectory() as directory:
            self.seed(directory, 1, (0,) * 8, (0,) * 8, [16] * 8)
            self.seed(directory, 2, (0, 0, 0, 5 * PS, 0, 0, 0, 0), None, None)
            text, failed = mismatch.summary(directory, [1, 2], T)
        self.assertEqual(failed, [2])
        self.assertIn("period_error_before_ps = 5", text)
        for name in ("period_error_ps", "duty_min_pct", "duty_max_pct", "code_margin_min"):
            self.assertNotIn(name + " =", text)

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            self.seed(directory, 1, (0,) * 8, (0,) * 8, [16] * 8)
            os.remove(os.path.join(directory, "seed1", "after.log"))
            with self.assertRaises(mismatch.Failure):
                mismatch.summary(directory, [1], T)

    def test_command_reports_a_missing_file(self):
        with tempfile.TemporaryDirectory() as directory:
            self.assertEqual(mismatch.main(["params", "--seed", "1", "--edges", os.path.join(directory, "none.log"),
                                            "--params", os.path.join(directory, "none.params"),
                                            "--out", os.path.join(directory, "out.params")]), 1)


LIBRARY = """
.subckt inverter in out vdd vss
Np out in vdd vdd pmos_rvt nfin=2
Nn out in vss vss nmos_rvt nfin=4
Cout out vss {cwire}
.ends
.subckt pair in out vdd vss
Xfirst in middle vdd vss inverter
Xsecond middle out vdd vss
+ inverter
.ends
.subckt KITCELL VSS VDD A Y
NM0 Y A VSS VSS nmos_rvt l=2e-08 nfin=1 $x=0.071
.ends
"""

DECK = """* stimulus
Nload out out 0 0 nmos_rvt nfin=2
Xa in middle vdd 0 pair
Xb middle out vdd 0 pair
Xk 0 vdd out far KITCELL
"""

PROJECT = {"inverter", "pair"}


def delvtrand(text):
    values = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            current = words[1]
        for word in words:
            if word.startswith("delvtrand="):
                values[current + "." + words[0]] = float(word[len("delvtrand={"):].split("*")[0])
    return values


class Vary(unittest.TestCase):
    def library(self):
        return mismatch.subcircuits([("library.sp", LIBRARY)])

    def test_every_project_finfet_gets_its_own_draw(self):
        text, count = mismatch.vary(DECK, self.library(), PROJECT, 5)
        values = delvtrand(text)
        self.assertEqual(count, 8)
        self.assertEqual(len(values), 8)
        self.assertEqual(len(set(values.values())), 8)
        self.assertIn("inverter__xa__xfirst.Nn", values)
        self.assertIn("inverter__xb__xsecond.Np", values)

    def test_draw_scales_with_one_over_root_of_fins(self):
        text, _ = mismatch.vary(DECK, self.library(), PROJECT, 5)
        values = delvtrand(text)
        want = mismatch.draw(5, "xa.xfirst.nn") / 2
        self.assertAlmostEqual(values["inverter__xa__xfirst.Nn"], want, places=5)
        want = mismatch.draw(5, "xb.xsecond.np") / math.sqrt(2)
        self.assertAlmostEqual(values["inverter__xb__xsecond.Np"], want, places=5)

    def test_same_seed_repeats_and_another_differs(self):
        first, _ = mismatch.vary(DECK, self.library(), PROJECT, 5)
        again, _ = mismatch.vary(DECK, self.library(), PROJECT, 5)
        other, _ = mismatch.vary(DECK, self.library(), PROJECT, 6)
        self.assertEqual(first, again)
        self.assertNotEqual(delvtrand(first), delvtrand(other))

    def test_top_devices_and_kit_cells_stay_nominal(self):
        text, _ = mismatch.vary(DECK, self.library(), PROJECT, 5)
        self.assertIn("Nload out out 0 0 nmos_rvt nfin=2\n", text)
        self.assertIn("Xk 0 vdd out far KITCELL\n", text)
        self.assertNotIn("kitcell__", text.lower())
        self.assertIn("Xa in middle vdd 0 pair__xa", text)

    def test_draws_are_standard_normal(self):
        values = [mismatch.draw(1, "x%d.n" % i) for i in range(4000)]
        mean = sum(values) / len(values)
        deviation = math.sqrt(sum((value - mean) ** 2 for value in values) / len(values))
        self.assertLess(abs(mean), 0.06)
        self.assertLess(abs(deviation - 1), 0.05)

    def test_device_without_fins_fails(self):
        library = mismatch.subcircuits([("library.sp", LIBRARY.replace("nmos_rvt nfin=4", "nmos_rvt"))])
        with self.assertRaises(mismatch.Failure):
            mismatch.vary(DECK, library, PROJECT, 5)

    def test_device_with_its_own_offset_fails(self):
        library = mismatch.subcircuits([("library.sp", LIBRARY.replace("nfin=4", "nfin=4 delvtrand=0.01"))])
        with self.assertRaises(mismatch.Failure):
            mismatch.vary(DECK, library, PROJECT, 5)

    def test_deck_without_project_devices_fails(self):
        with self.assertRaises(mismatch.Failure):
            mismatch.vary("Xk 0 vdd out far KITCELL\n", self.library(), PROJECT, 5)

    def test_unclosed_subcircuit_fails(self):
        with self.assertRaises(mismatch.Failure):
            mismatch.subcircuits([("library.sp", ".subckt inverter in out\nNn out in 0 0 nmos_rvt nfin=1\n")])


if __name__ == "__main__":
    unittest.main()
