import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402

VDD = 0.7
PERIOD = 800e-12
RAMP = 10e-12
PS = 1e-12

# phases of the four output rises and the high phase that follows each, code 15
RISES = (100, 290, 510, 700)
HIGHS = (95, 105, 100, 98)
# shift of each rise and each fall from code 15 to 16
RISE_STEPS = (0.5, 0.6, 0.5, 0.4)
FALL_STEPS = (0.5, 0.5, 0.6, 0.5)


def square(edges, first_level=0.0):
    """Breakpoints of a waveform that switches at each edge time with a ramp of RAMP centred there."""
    points = [(0.0, first_level)]
    level = first_level
    for time in sorted(edges):
        target = VDD - level
        points.append((time - RAMP / 2, level))
        points.append((time + RAMP / 2, target))
        level = target
    return points


def evaluate(points, time):
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def write(path, columns, end):
    times = sorted({round(t, 16) for points in columns.values() for t, _ in points if 0 <= t <= end} | {0.0, end})
    with open(path, "w") as handle:
        handle.write("time " + " ".join(columns) + "\n")
        for time in times:
            handle.write("%.9e %s\n" % (time, " ".join("%.6f" % evaluate(points, time) for points in columns.values())))


def output_edges(periods, code_of, disturb=None):
    """Output rise and fall times; code_of(period) gives 15 or 16, disturb maps (period, label) to an
    extra delay of that rise in ps."""
    disturb = disturb or {}
    edges = []
    for period in range(periods):
        code = code_of(period)
        for label in range(4):
            rise = period * PERIOD + (RISES[label] + (RISE_STEPS[label] if code == 16 else 0)) * PS
            fall = period * PERIOD + (RISES[label] + HIGHS[label] + (FALL_STEPS[label] if code == 16 else 0)) * PS
            edges += [rise + disturb.get((period, label), 0.0) * PS, fall]
    return edges


# held at 15 over periods 2 to 7 and at 16 over 10 to 15, then stepping every four periods from 16
PERIODS = 26
HELD = (2 * PERIOD, 10 * PERIOD)
HELD_PERIODS = 5
START = 15.5 * PERIOD
CHANGES = (8, 16, 20, 24)


def schedule(period):
    if period < 8:
        return 15
    if period < 16:
        return 16
    return 15 if ((period - 16) // 4) % 2 == 0 else 16


class Case(unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.logic_cycles = 2

    def tearDown(self):
        self.directory.cleanup()

    def path(self, name):
        return os.path.join(self.directory.name, name)

    def waveform(self, disturb=None, drop=(), code_of=schedule):
        edges = output_edges(PERIODS, code_of, disturb)
        for time in drop:
            edges.remove(min(edges, key=lambda edge: abs(edge - time)))
        path = self.path("step.txt")
        write(path, {"v(clock)": square(edges)}, PERIODS * PERIOD)
        return path

    def codes(self, bit_delays=(0, 0, 0, 0, 0), tap_phases=(0, 100, 200, 300, 400, 500, 600, 700),
              changes=CHANGES, first=15, enables=True):
        columns = {}
        for line, tap_phase in enumerate(tap_phases, 1):
            rises = [period * PERIOD + tap_phase * PS for period in range(1, PERIODS)]
            edges = sorted(rises + [rise + PERIOD / 2 for rise in rises])
            columns["v(tap%d)" % line] = square(edges)
            if enables:
                # latch open from 20 to 120 ps after each tap fall
                falls = [rise + PERIOD / 2 for rise in rises]
                windows = sorted([fall + 20 * PS for fall in falls] + [fall + 120 * PS for fall in falls])
                columns["v(xtrim%d.enable)" % line] = square(windows)
        for bit, delay in zip(measure.BITS, bit_delays):
            times = [period * PERIOD + (150 + delay) * PS for period in changes]
            columns["v(code%d)" % bit] = square(times, VDD if (first >> bit) & 1 else 0.0)
        path = self.path("codes.txt")
        write(path, columns, PERIODS * PERIOD)
        return path

    def figures(self, waveform, codes=None):
        values = measure.measure(waveform, codes or self.codes(), VDD, PERIOD, HELD, HELD_PERIODS, START,
                                 self.logic_cycles, 0.1 * PS)
        return dict(values)


class Moves(Case):
    def test_plain_stepping_moves_by_the_smaller_step_of_a_cycle(self):
        figures = self.figures(self.waveform())
        self.assertAlmostEqual(figures["step_max_ps"], 0.6, places=6)
        self.assertAlmostEqual(figures["step_min_ps"], 0.4, places=6)
        # the wrap cycle closes on rise 0 (step 0.5) and opens on rise 3 (step 0.4)
        self.assertAlmostEqual(figures["move_max_ps"], 0.4, places=6)
        self.assertAlmostEqual(figures["move_max_steps"], 0.4 / 0.6, places=6)
        self.assertEqual(figures["output_cycles"], 33)
        self.assertGreaterEqual(figures["logic_cycles"], self.logic_cycles)

    def test_late_rise_gives_its_delay(self):
        figures = self.figures(self.waveform({(21, 1): 2.0}))
        self.assertAlmostEqual(figures["move_max_ps"], 2.0, places=6)
        self.assertAlmostEqual(figures["move_max_steps"], 2.0 / 0.6, places=6)
        # the cycle that opens on the code-16 rise 0 before it
        self.assertAlmostEqual(figures["move_max_at_ns"], (21 * PERIOD + (RISES[0] + RISE_STEPS[0]) * PS) * 1e9,
                               places=6)

    def test_early_rise_counts_below_the_span(self):
        figures = self.figures(self.waveform({(18, 2): -1.5}))
        self.assertAlmostEqual(figures["move_max_ps"], 1.5, places=6)

    def test_larger_of_two_moves_in_either_order(self):
        # rise 3 of period 22 runs at code 16, where the span of the cycles it closes and opens reaches
        # 0.1 ps toward the move
        self.assertAlmostEqual(self.figures(self.waveform({(18, 1): 1.0, (22, 3): 2.5}))["move_max_ps"], 2.4,
                               places=6)
        self.assertAlmostEqual(self.figures(self.waveform({(18, 3): 2.5, (22, 1): 1.0}))["move_max_ps"], 2.5,
                               places=6)

    def test_move_in_a_held_window_is_no_move_of_the_stepping(self):
        with self.assertRaisesRegex(measure.Failure, "not settled"):
            self.figures(self.waveform({(4, 1): 0.3}))

    def test_missing_output_pulse_fails(self):
        rise = 19 * PERIOD + RISES[2] * PS
        with self.assertRaisesRegex(measure.Failure, "missing or extra"):
            self.figures(self.waveform(drop=(rise, rise + HIGHS[2] * PS)))

    def test_merged_output_pulses_fail(self):
        fall = 19 * PERIOD + (RISES[1] + HIGHS[1]) * PS
        with self.assertRaisesRegex(measure.Failure, "missing or extra"):
            self.figures(self.waveform(drop=(fall, 19 * PERIOD + RISES[2] * PS)))

    def test_single_lost_edge_fails(self):
        with self.assertRaises(measure.Failure):
            self.figures(self.waveform(drop=(19 * PERIOD + (RISES[2] + HIGHS[2]) * PS,)))

    def test_short_stepping_run_fails(self):
        self.logic_cycles = 3
        with self.assertRaisesRegex(measure.Failure, "before 3 logic cycles"):
            self.figures(self.waveform())

    def test_equal_codes_fail(self):
        with self.assertRaisesRegex(measure.Failure, "trim step is about zero"):
            self.figures(self.waveform(code_of=lambda period: 15))

    def test_garbled_waveform_fails(self):
        path = self.path("garbled.txt")
        with open(path, "w") as handle:
            handle.write("time v(clock)\n0 0\n1e-12 zero\n")
        with self.assertRaisesRegex(measure.Failure, "not a number"):
            self.figures(path)

    def test_missing_waveform_fails(self):
        with self.assertRaises(measure.Failure):
            self.figures(self.path("absent.txt"))

    def test_missing_column_fails(self):
        path = self.path("other.txt")
        write(path, {"v(out)": square(output_edges(PERIODS, schedule))}, PERIODS * PERIOD)
        with self.assertRaisesRegex(measure.Failure, "no column 'v\\(clock\\)'"):
            self.figures(path)


class Codes(Case):
    def test_nearest_change_and_no_mixed_code(self):
        figures = self.figures(self.waveform(), self.codes())
        self.assertAlmostEqual(figures["code_to_edge_min_ps"], 50.0, places=6)
        self.assertEqual(figures["mixed_codes"], 0)
        # the nearest latch to shut, on the line rising at 400 ps, shuts at 120 ps
        self.assertAlmostEqual(figures["code_to_shut_min_ps"], 30.0, places=6)
        self.assertEqual(figures["mixed_codes_at_shut"], 0)

    def test_latch_shutting_between_bits_finds_a_mixed_code(self):
        # the line rising at 440 ps shuts its latch at 160 ps, between bit 4 at 150 and the rest at 170
        tap_phases = (440, 100, 200, 300, 400, 500, 600, 700)
        figures = self.figures(self.waveform(), self.codes(bit_delays=(0, 20, 20, 20, 20), tap_phases=tap_phases))
        self.assertAlmostEqual(figures["code_to_shut_min_ps"], 10.0, places=6)
        self.assertEqual(figures["mixed_codes_at_shut"], 2)
        self.assertEqual(figures["mixed_codes"], 0)

    def test_missing_latch_enable_fails(self):
        with self.assertRaisesRegex(measure.Failure, "no column 'v\\(xtrim1.enable\\)'"):
            self.figures(self.waveform(), self.codes(enables=False))

    def test_tap_rise_between_bits_finds_a_mixed_code(self):
        tap_phases = (160, 100, 200, 300, 400, 500, 600, 700)
        figures = self.figures(self.waveform(), self.codes(bit_delays=(0, 20, 20, 20, 20), tap_phases=tap_phases))
        self.assertAlmostEqual(figures["code_to_edge_min_ps"], 10.0, places=6)
        # the stepping window holds the code changes of periods 16 and 20
        self.assertEqual(figures["mixed_codes"], 2)

    def test_codes_that_never_step_fail(self):
        with self.assertRaisesRegex(measure.Failure, "changed 0 times"):
            self.figures(self.waveform(), self.codes(changes=(8,)))

    def test_code_change_inside_a_held_window_fails(self):
        with self.assertRaisesRegex(measure.Failure, "where the codes should hold"):
            self.figures(self.waveform(), self.codes(changes=(5, 8, 16, 20, 24)))

    def test_held_windows_with_one_code_fail(self):
        with self.assertRaisesRegex(measure.Failure, "15 and 16 expected"):
            self.figures(self.waveform(), self.codes(changes=(16, 20, 24)))

    def test_held_code_other_than_15_or_16_fails(self):
        with self.assertRaisesRegex(measure.Failure, "the codes hold 31"):
            self.figures(self.waveform(), self.codes(first=31))


class Lock(Case):
    def log(self, text):
        path = self.path("lock.log")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_error_of_the_second_pair(self):
        path = self.log("x\nlock 1e-9 1.8050e-9 1.8e-9 2.6052e-9\n")
        self.assertAlmostEqual(measure.lock_error(path, PERIOD) / PS, 5.2, places=6)

    def test_early_feedback_is_negative(self):
        path = self.log("lock 1e-9 1.7949e-9 1.8e-9 2.5949e-9\n")
        self.assertAlmostEqual(measure.lock_error(path, PERIOD) / PS, -5.1, places=6)

    def test_moving_error_fails(self):
        with self.assertRaisesRegex(measure.Failure, "not settled"):
            measure.lock_error(self.log("lock 1e-9 1.805e-9 1.8e-9 2.607e-9\n"), PERIOD)

    def test_missing_or_garbled_line_fails(self):
        with self.assertRaises(measure.Failure):
            measure.lock_error(self.log("done\n"), PERIOD)
        with self.assertRaises(measure.Failure):
            measure.lock_error(self.log("lock 1e-9 x 1.8e-9 2.6e-9\n"), PERIOD)


class Search(unittest.TestCase):
    @staticmethod
    def error(vctrl):
        # 1.2 ps faster per mV, lock at 0.43 V
        return -1.2e-12 * (vctrl - 0.43) * 1000

    def test_secant_reaches_lock(self):
        history = [(0.40, self.error(0.40))]
        while True:
            vctrl = measure.next_vctrl(history, 0.5e-12)
            if vctrl is None:
                break
            history.append((vctrl, self.error(vctrl)))
        self.assertLessEqual(len(history), 3)
        self.assertAlmostEqual(history[-1][0], 0.43, places=4)

    def test_probe_goes_up_for_a_slow_line_and_down_for_a_fast_one(self):
        self.assertGreater(measure.next_vctrl([(0.40, 10e-12)], 1e-12), 0.40)
        self.assertLess(measure.next_vctrl([(0.40, -10e-12)], 1e-12), 0.40)

    def test_wrong_slope_fails(self):
        with self.assertRaisesRegex(measure.Failure, "does not fall"):
            measure.next_vctrl([(0.40, 10e-12), (0.405, 12e-12)], 1e-12)

    def test_search_without_end_fails(self):
        history = [(0.40 + 0.001 * k, 10e-12 - 1e-15 * k) for k in range(6)]
        with self.assertRaisesRegex(measure.Failure, "after 6 runs"):
            measure.next_vctrl(history, 1e-12)


if __name__ == "__main__":
    unittest.main()
