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


# staged codes change at periods 9 and 21, apply is high over periods 13 to 17 and 25 to 29, and the
# lines take each code at period 15 and 27, so the held windows start at periods 6, 18 and 30
PERIODS = 33
STAGED = (9, 21)
APPLY = ((1, 5), (13, 17), (25, 29))
TAKEN = (15, 27)
TAP_PHASES = (0, 100, 200, 300, 400, 500, 600, 700)
# the trim output falls this long after its tap, and the register's bits settle this long after that
OUTPUT_DELAY = 30
TAKE_DELAY = 40
REFERENCE = 50


def schedule(period):
    return 15 if period < TAKEN[0] or period >= TAKEN[1] else 16


class Case(unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.directory.cleanup()

    def path(self, name):
        return os.path.join(self.directory.name, name)

    def waveform(self, disturb=None, drop=(), code_of=schedule, lock_error=2.0, columns=None):
        edges = output_edges(PERIODS, code_of, disturb)
        for time in drop:
            edges.remove(min(edges, key=lambda edge: abs(edge - time)))
        references = [period * PERIOD + REFERENCE * PS for period in range(PERIODS)]
        feedback = [time + PERIOD + lock_error * PS for time in references[:-1]]
        path = self.path("step.txt")
        waves = {"v(clock)": square(edges), "v(refs)": square(sorted(references + [t + 100 * PS for t in references])),
                 "v(fb)": square(sorted(feedback + [t + 100 * PS for t in feedback]))}
        write(path, columns or waves, PERIODS * PERIOD)
        return path

    def codes(self, bit_delays=(0, 0, 0, 0, 0), staged=STAGED, taken=TAKEN, first=15, take_delays=(0,) * 5,
              tap_phases=TAP_PHASES, apply=APPLY, drop_column=None):
        columns = {}
        for bit, delay in zip(measure.BITS, bit_delays):
            times = [period * PERIOD + (150 + delay) * PS for period in staged]
            columns["v(code%d)" % bit] = square(times, VDD if (first >> bit) & 1 else 0.0)
        columns["v(apply)"] = square([period * PERIOD + 120 * PS for pulse in apply for period in pulse])
        for line, tap_phase in enumerate(tap_phases, 1):
            rises = [period * PERIOD + tap_phase * PS for period in range(1, PERIODS)]
            edges = sorted(rises + [rise + PERIOD / 2 for rise in rises])
            columns["v(tap%d)" % line] = square(edges)
            columns["v(edge%d)" % line] = square([edge + OUTPUT_DELAY * PS for edge in edges])
            for bit, delay in zip(measure.BITS, take_delays):
                fall = (tap_phase + OUTPUT_DELAY + TAKE_DELAY + delay) * PS + PERIOD / 2
                times = [period * PERIOD + fall for period in taken]
                columns["v(held%dc%d)" % (line, bit)] = square(times, VDD if (first >> bit) & 1 else 0.0)
        if drop_column:
            del columns[drop_column]
        path = self.path("codes.txt")
        write(path, columns, PERIODS * PERIOD)
        return path

    def figures(self, waveform, codes=None):
        return dict(measure.registers(waveform, codes or self.codes(), VDD, PERIOD))


class Moves(Case):
    def test_plain_stepping_moves_by_the_smaller_step_of_a_cycle(self):
        figures = self.figures(self.waveform())
        self.assertAlmostEqual(figures["step_max_ps"], 0.6, places=6)
        self.assertAlmostEqual(figures["step_min_ps"], 0.4, places=6)
        # the wrap cycle closes on rise 0 (step 0.5) and opens on rise 3 (step 0.4)
        self.assertAlmostEqual(figures["move_max_ps"], 0.4, places=6)
        self.assertAlmostEqual(figures["move_max_steps"], 0.4 / 0.6, places=6)
        self.assertEqual(figures["output_cycles"], 103)
        self.assertGreaterEqual(figures["logic_cycles"], 6)

    def test_late_rise_gives_its_delay(self):
        figures = self.figures(self.waveform({(21, 1): 2.0}))
        self.assertAlmostEqual(figures["move_max_ps"], 2.0, places=6)
        self.assertAlmostEqual(figures["move_max_steps"], 2.0 / 0.6, places=6)
        # the cycle that closes on the late rise or the one that opens on it
        opening = (21 * PERIOD + (RISES[0] + RISE_STEPS[0]) * PS) * 1e9
        late = (21 * PERIOD + (RISES[1] + RISE_STEPS[1] + 2.0) * PS) * 1e9
        self.assertTrue(any(abs(figures["move_max_at_ns"] - time) < 1e-6 for time in (opening, late)))

    def test_early_rise_counts_below_the_span(self):
        figures = self.figures(self.waveform({(12, 2): -1.5}))
        self.assertAlmostEqual(figures["move_max_ps"], 1.5, places=6)

    def test_larger_of_two_moves_in_either_order(self):
        # rise 3 of period 22 runs at code 16, where the span of the cycles it closes and opens reaches
        # 0.1 ps toward the move
        self.assertAlmostEqual(self.figures(self.waveform({(12, 1): 1.0, (22, 3): 2.5}))["move_max_ps"], 2.4,
                               places=6)
        self.assertAlmostEqual(self.figures(self.waveform({(12, 3): 2.5, (22, 1): 1.0}))["move_max_ps"], 2.5,
                               places=6)

    def test_move_in_a_held_window_fails_as_unsettled(self):
        with self.assertRaisesRegex(measure.Failure, "not settled"):
            self.figures(self.waveform({(6, 1): 0.3}))

    def test_missing_output_pulse_fails(self):
        rise = 19 * PERIOD + RISES[2] * PS
        with self.assertRaisesRegex(measure.Failure, "missing or extra"):
            self.figures(self.waveform(drop=(rise, rise + HIGHS[2] * PS)))

    def test_merged_output_pulses_fail(self):
        fall = 23 * PERIOD + (RISES[1] + HIGHS[1]) * PS
        with self.assertRaisesRegex(measure.Failure, "missing or extra"):
            self.figures(self.waveform(drop=(fall, 23 * PERIOD + RISES[2] * PS)))

    def test_single_lost_edge_fails(self):
        with self.assertRaises(measure.Failure):
            self.figures(self.waveform(drop=(19 * PERIOD + (RISES[2] + HIGHS[2]) * PS,)))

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


class Registers(Case):
    def test_take_settling_changes_and_no_mixed_code(self):
        figures = self.figures(self.waveform(), self.codes(take_delays=(0, 5, 10, 5, 0)))
        self.assertAlmostEqual(figures["take_after_fall_max_ps"], TAKE_DELAY + 10.0, places=6)
        self.assertEqual(figures["mixed_codes_at_edges"], 0)
        self.assertEqual(figures["changes_up_min"], 1)
        self.assertEqual(figures["changes_down_min"], 1)
        self.assertEqual(figures["apply_arrivals"], 2)
        self.assertAlmostEqual(figures["apply_arrival_span_ps"], 0.0, places=6)
        self.assertAlmostEqual(figures["lock_error_ps"], 2.0, places=6)

    def test_staged_change_near_a_tap_rise(self):
        # bit 4 changes at 150 ps and the others at 170 ps, around the rise of a line at 160 ps
        phases = (160, 100, 200, 300, 400, 500, 600, 700)
        figures = self.figures(self.waveform(), self.codes(bit_delays=(0, 20, 20, 20, 20), tap_phases=phases))
        self.assertAlmostEqual(figures["code_to_edge_min_ps"], 10.0, places=6)
        self.assertEqual(figures["mixed_codes"], 2)
        self.assertEqual(figures["mixed_codes_at_edges"], 0)

    def test_bits_taken_across_an_edge_give_mixed_codes(self):
        # bit 4 settles after the next tap rise of every line, the others before it
        figures = self.figures(self.waveform(), self.codes(take_delays=(340, 0, 0, 0, 0)))
        self.assertEqual(figures["mixed_codes_at_edges"], 16)
        self.assertAlmostEqual(figures["take_after_fall_max_ps"], TAKE_DELAY + 340.0, places=6)

    def test_late_line_fails_its_held_window(self):
        with self.assertRaisesRegex(measure.Failure, "line 1 holds 15"):
            self.figures(self.waveform(), self.codes(taken=(19, 27)))

    def test_later_apply_is_a_later_arrival(self):
        # the second apply of the stepping window rises 30 ps later than the first
        codes = self.codes()
        wave = measure.read_waveform(codes)
        shifted = [(t, v) for t, v in zip(wave["time"], wave["v(apply)"])]
        columns = {}
        for name in wave:
            if name != "time":
                columns[name] = list(zip(wave["time"], wave[name]))
        late = 25 * PERIOD + 120 * PS
        columns["v(apply)"] = [(t + 30 * PS if abs(t - late) < RAMP else t, v) for t, v in shifted]
        write(codes, columns, PERIODS * PERIOD)
        figures = self.figures(self.waveform(), codes)
        self.assertEqual(figures["apply_arrivals"], 2)
        self.assertAlmostEqual(figures["apply_arrival_span_ps"], 30.0, places=3)

    def test_arrival_span_across_the_reference_edge(self):
        self.assertAlmostEqual(measure.arrival_span([790 * PS, 5 * PS], PERIOD) / PS, 15.0, places=6)
        self.assertAlmostEqual(measure.arrival_span([5 * PS, 790 * PS, 20 * PS], PERIOD) / PS, 30.0, places=6)
        self.assertAlmostEqual(measure.arrival_span([100 * PS, 300 * PS], PERIOD) / PS, 200.0, places=6)
        self.assertEqual(measure.arrival_span([], PERIOD), 0.0)

    def test_repeated_time_point_keeps_the_later_row(self):
        path = self.path("repeat.txt")
        with open(path, "w") as handle:
            handle.write("time v(clock)\n0 0\n1e-12 0.1\n1e-12 0.2\n2e-12 0.3\n")
        wave = measure.read_waveform(path)
        self.assertEqual(wave["time"], [0.0, 1e-12, 2e-12])
        self.assertEqual(wave["v(clock)"], [0.0, 0.2, 0.3])

    def test_time_going_back_fails(self):
        path = self.path("back.txt")
        with open(path, "w") as handle:
            handle.write("time v(clock)\n0 0\n2e-12 0.1\n1e-12 0.2\n")
        with self.assertRaisesRegex(measure.Failure, "time goes back"):
            measure.read_waveform(path)

    def test_held_code_other_than_15_or_16_fails(self):
        with self.assertRaisesRegex(measure.Failure, "the codes hold 31"):
            self.figures(self.waveform(), self.codes(first=31))

    def test_staged_change_inside_a_held_window_fails(self):
        with self.assertRaisesRegex(measure.Failure, "where the codes should hold"):
            self.figures(self.waveform(), self.codes(staged=(7, 9, 21)))

    def test_one_code_only_fails(self):
        with self.assertRaisesRegex(measure.Failure, "15 and 16 expected"):
            self.figures(self.waveform(), self.codes(staged=(), taken=()))

    def test_missing_register_output_fails(self):
        with self.assertRaisesRegex(measure.Failure, "no column 'v\\(held3c2\\)'"):
            self.figures(self.waveform(), self.codes(drop_column="v(held3c2)"))

    def test_missing_apply_fails(self):
        with self.assertRaisesRegex(measure.Failure, "no column 'v\\(apply\\)'"):
            self.figures(self.waveform(), self.codes(drop_column="v(apply)"))


class Lock(Case):
    def test_late_and_early_feedback(self):
        self.assertAlmostEqual(self.figures(self.waveform(lock_error=5.2))["lock_error_ps"], 5.2, places=6)
        self.assertAlmostEqual(self.figures(self.waveform(lock_error=-5.1))["lock_error_ps"], -5.1, places=6)

    def test_missing_feedback_fails(self):
        edges = square(output_edges(PERIODS, schedule))
        path = self.waveform(columns={"v(clock)": edges, "v(refs)": edges})
        with self.assertRaisesRegex(measure.Failure, "no column 'v\\(fb\\)'"):
            self.figures(path)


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
