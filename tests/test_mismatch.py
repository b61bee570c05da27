import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "mismatch"))
import agreement  # noqa: E402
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

    def test_model_result_is_read_in_seconds(self):
        text = "calibration_time_1250_us = 3.25\nstatic_phase_error_1250_ps = -0.68\nperiod_error_1250_ps = 0.7\n"
        time, error = mismatch.model_result(text)
        self.assertAlmostEqual(time * 1e6, 3.25, places=9)
        self.assertAlmostEqual(error / PS, 0.7, places=9)
        for broken in (text.replace("calibration_time", "# calibration_time"), text.replace("0.7\n", "x\n"),
                       text + "period_error_1250_ps = 0.7\n"):
            with self.assertRaises(mismatch.Failure):
                mismatch.model_result(broken)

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


# rise trim table of 1 ps a code
RISE_TABLE = [60 * PS + code * PS for code in range(32)]


class Dither(unittest.TestCase):
    def test_even_edges_take_two_steps_on_one_cycle(self):
        launch = mismatch.edges(launch_log(ideal_clock()))
        codes, predicted = mismatch.dither(launch, [16] * 8, RISE_TABLE, T, T)
        self.assertAlmostEqual(predicted / PS, 2, places=6)
        rise = [codes[n - 1] for n in mismatch.RISE_TAPS]
        self.assertTrue(all(abs(code - 16) == 1 for code in rise))
        self.assertEqual([codes[n - 1] for n in mismatch.FALL_TAPS], [16] * 4)

    def test_long_cycle_is_made_longer(self):
        # cycle 1 runs from tap 4 to tap 6 and is 3 ps long, so tap 6 moves late and tap 4 early
        for offsets, late, early, cycle in (((0, 0, 0, 0, 0, 3 * PS, 0, 0), 6, 4, 1),
                                            ((0, 0, 0, -3 * PS, 0, 0, 0, 0), 6, 4, 1)):
            launch = mismatch.edges(launch_log(ideal_clock(offsets=offsets)))
            codes, predicted = mismatch.dither(launch, [16] * 8, RISE_TABLE, T, T)
            self.assertAlmostEqual(predicted / PS, 5, places=6)
            self.assertEqual(codes[late - 1], 17)
            self.assertEqual(codes[early - 1], 15)

    def test_worst_cycle_wins_in_both_orders(self):
        for offsets, expected in (((0, 2 * PS, 0, -1 * PS, 0, 0, 0, 0), 5), ((0, -1 * PS, 0, 2 * PS, 0, 0, 0, 0), 5)):
            launch = mismatch.edges(launch_log(ideal_clock(offsets=offsets)))
            self.assertAlmostEqual(mismatch.dither(launch, [16] * 8, RISE_TABLE, T, T)[1] / PS, expected, places=6)

    def test_code_at_an_end_or_short_table_fails(self):
        launch = mismatch.edges(launch_log(ideal_clock()))
        with self.assertRaises(mismatch.Failure):
            mismatch.dither(launch, [16, 31] + [16] * 6, RISE_TABLE, T, T)
        with self.assertRaises(mismatch.Failure):
            mismatch.dither(launch, [16] * 8, RISE_TABLE[:31], T, T)


class Summary(unittest.TestCase):
    def write(self, folder, name, text):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)

    def seed(self, directory, seed, before_offsets, after_offsets, codes, dither_offsets=None):
        folder = os.path.join(directory, "seed%d" % seed)
        os.makedirs(folder)
        self.write(folder, "calibrate.log", "calibration_time_1250_us = 3.1\nstatic_phase_error_1250_ps = 0\n"
                   "period_error_1250_ps = 0.8\n")
        self.write(folder, "lock.txt", "4 0.4045 1.0000\n")
        self.write(folder, "before.log", launch_log(ideal_clock(offsets=before_offsets)))
        if codes is not None:
            self.write(folder, "codes.txt", "band = 4\ncodes = %s\n" % " ".join(str(code) for code in codes))
            self.write(folder, "after.log", launch_log(ideal_clock(offsets=after_offsets)))
            self.write(folder, "dither.txt", "codes = %s\n" % " ".join(str(code) for code in codes))
            self.write(folder, "dither.log", launch_log(ideal_clock(offsets=dither_offsets or after_offsets)))

    def test_worst_of_two_seeds(self):
        with tempfile.TemporaryDirectory() as directory:
            self.seed(directory, 1, (0, 3 * PS, 0, 0, 0, 0, 0, 0), (0, 1 * PS, 0, 0, 0, 0, 0, 0), [16] * 8,
                      (0, 2 * PS, 0, 0, 0, 0, 0, 0))
            self.seed(directory, 2, (0, 0, 0, 5 * PS, 0, 0, 0, 0), (0,) * 8, [4] + [16] * 7,
                      (0, 0, 0, 0, 0, 0, 0, -1.5 * PS))
            text, failed = mismatch.summary(directory, [1, 2], T)
        figures = dict(line.split(" = ") for line in text.splitlines() if " = " in line)
        self.assertEqual(failed, [])
        self.assertAlmostEqual(float(figures["period_error_before_ps"]), 5, places=4)
        self.assertAlmostEqual(float(figures["period_error_ps"]), 1, places=4)
        self.assertAlmostEqual(float(figures["period_error_dither_ps"]), 2, places=4)
        self.assertEqual(float(figures["code_margin_min"]), 4)
        self.assertEqual(len([line for line in text.splitlines() if line.startswith("seed ")]), 2)

    def test_failed_calibration_leaves_out_every_figure_after_it(self):
        with tempfile.TemporaryDirectory() as directory:
            self.seed(directory, 1, (0,) * 8, (0,) * 8, [16] * 8)
            self.seed(directory, 2, (0, 0, 0, 5 * PS, 0, 0, 0, 0), None, None)
            text, failed = mismatch.summary(directory, [1, 2], T)
        self.assertEqual(failed, [2])
        self.assertIn("period_error_before_ps = 5", text)
        for name in ("period_error_ps", "duty_min_pct", "duty_max_pct", "code_margin_min", "period_error_dither_ps"):
            self.assertNotIn(name + " =", text)

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            self.seed(directory, 1, (0,) * 8, (0,) * 8, [16] * 8)
            os.remove(os.path.join(directory, "seed1", "after.log"))
            with self.assertRaises(mismatch.Failure):
                mismatch.summary(directory, [1], T)

    def test_missing_dither_log_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            self.seed(directory, 1, (0,) * 8, (0,) * 8, [16] * 8)
            os.remove(os.path.join(directory, "seed1", "dither.log"))
            with self.assertRaises(mismatch.Failure):
                mismatch.summary(directory, [1], T)

    def test_command_reports_a_missing_file(self):
        with tempfile.TemporaryDirectory() as directory:
            self.assertEqual(mismatch.main(["params", "--seed", "1", "--edges", os.path.join(directory, "none.log"),
                                            "--params", os.path.join(directory, "none.params"),
                                            "--out", os.path.join(directory, "out.params")]), 1)


def combined_wave(origin, clock, vdd=0.7, lead=15 * PS, ramp=20 * PS):
    """Buffer input of three launches, rising at even taps, lead ahead of each clk_out edge."""
    events = sorted((origin + edge - lead + k * T, 1 if n % 2 == 0 else 0)
                    for k in (-1, 0, 1) for n, edge in enumerate(clock, 1))
    rows = []
    for step in range(3100):
        t = step * PS
        state, value = 0, None
        for at, new in events:
            if t >= at + ramp / 2:
                state = new
            elif t > at - ramp / 2:
                value = vdd * (state + (new - state) * (t - at + ramp / 2) / ramp)
                break
        rows.append("%.6e %.6e" % (t, vdd * state if value is None else value))
    return "\n".join(rows) + "\n"


def zero_log(code=37, vdd=0.7, lead=12e-12):
    answers = []
    trial_code, trial = 32, 32
    while trial:
        decision = 1 if trial_code > code else 0
        answers.append(decision)
        trial_code, trial = agreement.detector_figures.next_trial(trial_code, trial, decision)
    rows = ["step %d %g" % (index, vdd if answer else 0) for index, answer in enumerate(answers)]
    rows += ["bit %d %g" % (bit, vdd if code >> bit & 1 else 0) for bit in range(6)]
    rows += ["lead %g" % lead, "done"]
    return "\n".join(rows) + "\n"


def decisions_log(decisions, vdd=0.7, replay=None):
    rows = ["slot %d %g %g %g %g %g" % (index, vdd - 1e-4, vdd - 2e-4, vdd - 0.2, vdd - 0.201, vdd if decision else 0)
            for index, decision in enumerate(decisions)]
    edges = replay or [n * 100 * PS for n in range(9)]
    rows += ["replay " + " ".join("%.6e" % edge for edge in edges), "done"]
    return "\n".join(rows) + "\n"


class Agreement(unittest.TestCase):
    def test_signs_of_period_and_duty_errors(self):
        lengths = [201 * PS, 199 * PS, 200.5 * PS, 199.5 * PS]
        highs = [100 * PS, 100 * PS, 100.5 * PS, 99.5 * PS]
        decided = [1, 0, 1, 0, 0, 1, 1, 0]
        count, wrong = agreement.agreement(lengths, highs, T, decided)
        # high phases of cycles 0 and 1 are short of half by 0.5 and long by 0.5 ps
        self.assertEqual(count, 8)
        self.assertEqual(wrong, [])
        count, wrong = agreement.agreement(lengths, highs, T, [0, 1] + decided[2:])
        self.assertEqual(count, 6)
        self.assertEqual([(mode, select) for mode, select, _, _ in wrong], [(0, 0), (0, 1)])
        self.assertAlmostEqual(wrong[0][2] / PS, 1, places=6)
        self.assertAlmostEqual(wrong[1][2] / PS, -1, places=6)

    def test_duty_error_is_the_high_phase_less_half_the_cycle(self):
        count, wrong = agreement.agreement([200 * PS] * 4, [103 * PS, 100 * PS, 100 * PS, 100 * PS], T,
                                           [0, 0, 0, 0, 0, 0, 0, 0])
        self.assertEqual(count, 7)
        self.assertEqual(wrong[0][:2], (1, 0))
        self.assertAlmostEqual(wrong[0][2] / PS, 3, places=6)

    def test_bad_decisions_fail(self):
        for decided in ([1] * 7, [1] * 7 + [2]):
            with self.assertRaises(agreement.Failure):
                agreement.agreement([200 * PS] * 4, [100 * PS] * 4, T, decided)

    def test_logs_are_read(self):
        code, lead = agreement.zero_code(zero_log(37), 0.7)
        self.assertEqual(code, 37)
        self.assertAlmostEqual(lead / PS, 12, places=6)
        self.assertEqual(agreement.zero_code(zero_log(26), 0.7)[0], 26)
        result = agreement.decisions(decisions_log([1, 0, 1, 1, 0, 0, 1, 0]), 0.7)
        self.assertEqual([slot["decision"] for slot in result["slots"]], [1, 0, 1, 1, 0, 0, 1, 0])
        self.assertAlmostEqual(result["slots"][0]["difference_mv"], -1, places=6)
        self.assertAlmostEqual(result["slots"][0]["precharge_mv"], 0.2, places=6)
        self.assertEqual(len(result["replay"]), 9)

    def test_missing_or_garbled_logs_fail(self):
        text = zero_log(37)
        for broken in (text.replace("bit 0 0.7", "bit 0 x"), text.replace("done\n", ""),
                       text.replace("lead 1.2e-11\n", ""), text.replace("step 2", "# step 2"),
                       text + "bit 1 0\n"):
            with self.assertRaises(agreement.Failure):
                agreement.zero_code(broken, 0.7)
        text = decisions_log([1] * 8)
        for broken in (text.replace("slot 7", "# slot 7"), text.replace("done\n", ""),
                       text.replace("replay", "# replay"), text + "slot 1 0.7 0.7 0.5 0.5 0.7\n",
                       text.replace("slot 3 0.6999", "slot 3 x")):
            with self.assertRaises(agreement.Failure):
                agreement.decisions(broken, 0.7)

    def test_flops_against_the_search_fail(self):
        with self.assertRaises(agreement.Failure):
            agreement.zero_code(zero_log(37).replace("bit 0 0.7", "bit 0 0"), 0.7)

    def test_replayed_cycles(self):
        edges = [0, 95, 201, 300, 402, 500, 600, 701, 800]
        lengths, highs = agreement.replay_cycles([edge * PS for edge in edges])
        self.assertEqual([round(value / PS, 6) for value in lengths], [201, 201, 198, 200])
        self.assertEqual([round(value / PS, 6) for value in highs], [95, 99, 98, 101])
        with self.assertRaises(agreement.Failure):
            agreement.replay_cycles([edge * PS for edge in edges[:8]])
        with self.assertRaises(agreement.Failure):
            agreement.replay_cycles([edge * PS for edge in [0, 201, 95] + edges[3:]])


SLOTS = ("detector slope_mv_per_ps 1.5\ndetector zero_difference_mv -1.0\ndetector common_v 0.35\n"
         "detector threshold_select0_ps 0.2\ndetector threshold_select1_ps -0.1\n"
         "detector threshold_select2_ps 0.4\ndetector threshold_select3_ps 0\ndone\n")
THRESHOLDS = ("threshold 00 0 0.0063 0.00631\nthreshold 24 0 0.0017 0.00171\nthreshold 32 0 -0.00031 -0.0003\n"
              "threshold 32 1 -0.00011 -0.0001\nthreshold 40 0 -0.0023 -0.00229\nthreshold 63 0 -0.0063 -0.00629\n")
DETECTOR = ("detector_slope_v_per_s = 2e+09\ndetector_offset_v = -0.000695\ndetector_offset_after_high_v = -0.000895\n"
            "offset_step_v = 0.0002\nselect_threshold_s = 1.5e-13 -7.5e-14 3e-13 0\n")


class DetectorParameters(unittest.TestCase):
    def check(self, text):
        with tempfile.TemporaryDirectory() as directory:
            for name, content in (("model.params", text), ("detector.log", SLOTS), ("comparator.log", THRESHOLDS)):
                with open(os.path.join(directory, name), "w") as handle:
                    handle.write(content)
            return mismatch.detector_parameters(directory)

    def test_parameters_from_the_logs_pass_and_name_the_duty_decisions(self):
        text = self.check(DETECTOR)
        self.assertIn("detector_offset_after_high_v = -0.000895", text)
        self.assertIn("no duty measurement", text)
        self.assertIn("duty_window_s", self.check(DETECTOR + "duty_window_s = 1e-12\n"))

    def test_offsets_swapped_or_taken_from_the_edges_fail(self):
        swapped = DETECTOR.replace("-0.000695", "X").replace("-0.000895", "-0.000695").replace("X", "-0.000895")
        for text in (swapped, DETECTOR.replace("-0.000695", "1.2e-12"),
                     DETECTOR.replace("select_threshold_s = 1.5e-13 -7.5e-14", "select_threshold_s = -7.5e-14 1.5e-13")):
            with self.assertRaises(mismatch.Failure):
                self.check(text)

    def test_missing_or_garbled_parameter_fails(self):
        for text in (DETECTOR.replace("offset_step_v", "# offset_step_v"), DETECTOR.replace("2e+09", "x")):
            with self.assertRaises(mismatch.Failure):
                self.check(text)


class Resting(unittest.TestCase):
    def log(self):
        nodes = ["nbias"] + ["xintegrator." + node for node in agreement.detector.RESTING]
        return "".join("level %s %g\n" % (node, 0.3 + 0.01 * index) for index, node in enumerate(nodes)) + "done\n"

    def test_levels_are_read_and_the_deck_asks_for_each(self):
        levels = agreement.resting(self.log())
        self.assertAlmostEqual(levels["nbias"], 0.3, places=9)
        self.assertAlmostEqual(levels["xintegrator.sink"], 0.31, places=9)
        circuit, control = agreement.resting_deck(3)
        self.assertIn("Xbias nbias vdd 0 bias", circuit)
        self.assertIn("Xrange1 0 vdd range1 TIEHIx1_ASAP7_75t_R", circuit)
        self.assertEqual(control.count("echo level "), len(agreement.detector.RESTING) + 1)

    def test_missing_or_garbled_level_fails(self):
        text = self.log()
        for broken in (text.replace("level nbias", "# level nbias"), text.replace("level nbias 0.3", "level nbias x"),
                       text.replace("done\n", "")):
            with self.assertRaises(agreement.Failure):
                agreement.resting(broken)


class Replay(unittest.TestCase):
    origin = 1.9e-9
    offsets = [0, 1.5, -0.5, -2.0, 0.3, 0.8, -1.0, 0.6]

    def clock(self):
        return [300 * PS + (n - 1) * 100 * PS + self.offsets[n - 1] * PS for n in range(1, 9)]

    def test_edges_are_moved_to_lock(self):
        times, values = agreement.wave(combined_wave(self.origin, self.clock()))
        _, edges = agreement.pattern(times, values, self.origin, self.clock(), 2 * PS, T, 0.7)
        # tap n moves by -n/8 of the 2 ps, and tap 1 comes back a period later
        taps = list(range(2, 9)) + [1]
        for tap, edge in zip(taps, edges):
            want = self.clock()[tap - 1] - tap * 0.25 * PS + (T if tap == 1 else 0)
            self.assertAlmostEqual((edge - edges[0]) / PS, (want - (self.clock()[1] - 0.5 * PS)) / PS, places=3)
        lengths = [edges[2 * k + 2] - edges[2 * k] if k < 3 else edges[0] + T - edges[6] for k in range(4)]
        self.assertAlmostEqual(lengths[1] / PS, 200 + 0.8 + 2.0 - 0.5, places=3)
        self.assertAlmostEqual(lengths[3] / PS, 200 + 1.5 - 0.6 + 1.5, places=3)

    def test_frame_holds_one_period_of_both_levels(self):
        times, values = agreement.wave(combined_wave(self.origin, self.clock()))
        frame, _ = agreement.pattern(times, values, self.origin, self.clock(), 0.0, T, 0.7)
        self.assertLess(frame[-1][0], T)
        self.assertGreaterEqual(frame[0][0], 0.0)
        self.assertEqual(min(v for _, v in frame), 0.0)
        self.assertAlmostEqual(max(v for _, v in frame), 0.7, places=9)
        self.assertTrue(all(b[0] > a[0] for a, b in zip(frame, frame[1:])))

    def test_missing_edge_or_garbled_wave_fails(self):
        clock = self.clock()
        with self.assertRaises(agreement.Failure):
            agreement.pattern(*agreement.wave(combined_wave(self.origin, clock[:7] + [clock[7] + 70 * PS])),
                              self.origin, clock, 0.0, T, 0.7)
        text = combined_wave(self.origin, clock)
        for broken in (text.replace("\n", " x\n", 1), "", "\n".join(text.splitlines()[::-1]) + "\n"):
            with self.assertRaises(agreement.Failure):
                agreement.wave(broken)

    def test_decks_pick_each_cycle_from_a_tap_8_frame(self):
        times, values = agreement.wave(combined_wave(self.origin, self.clock()))
        frame, edges = agreement.pattern(times, values, self.origin, self.clock(), 0.0, T, 0.7)
        rest = {"nbias": 0.3}
        rest.update({"xintegrator." + node: 0.5 for node in agreement.detector.RESTING})
        circuit, control = agreement.zero_deck(frame, edges, T, 0.7, 3, rest)
        self.assertIn("Xbuffer combined clock clockb vdd 0 output_buffer", circuit)
        self.assertIn(") r=800.00000p", circuit)
        self.assertEqual(control.count("echo step "), 6)
        circuit, control = agreement.decision_deck(frame, edges, T, 0.7, 3, rest, 37)
        self.assertEqual(control.count("echo slot "), 8)
        self.assertIn("Xoffset5 0 vdd offset5 TIEHIx1_ASAP7_75t_R", circuit)
        self.assertIn("Xoffset4 0 vdd offset4 TIELOx1_ASAP7_75t_R", circuit)
        self.assertNotIn("DFFHQN", circuit)
        slots, end = agreement.schedule()
        for slot in slots:
            self.assertEqual(slot["frame"][0] % 4, 3)
            self.assertEqual(slot["frame"][2] - slot["frame"][0], 32)
        with self.assertRaises(agreement.Failure):
            agreement.decision_deck(frame, edges, T, 0.7, 3, rest, 64)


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
