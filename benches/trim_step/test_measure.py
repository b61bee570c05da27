import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
import protocol  # noqa: E402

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
    # three more points on every ramp of the output clock, so that the cubic through the four points
    # around its crossings is the ramp itself
    times = {round(t, 16) for points in columns.values() for t, _ in points if 0 <= t <= end} | {0.0, end}
    clock = [t for t, _ in columns.get("v(clock)", [])[1::2]]
    times |= {round(t + RAMP * k / 4, 16) for t in clock for k in (1, 2, 3) if 0 <= t and t + RAMP <= end}
    times = sorted(times)
    with open(path, "w") as handle:
        handle.write("time " + " ".join(columns) + "\n")
        for time in times:
            handle.write("%.9e %s\n" % (time, " ".join("%.6f" % evaluate(points, time) for points in columns.values())))


def output_edges(periods, code_of, disturb=None, drift=0.0):
    """Output rise and fall times; code_of(period) gives 15 or 16, disturb maps (period, label) to an
    extra delay of that rise in ps, and every edge runs drift ps later each period."""
    disturb = disturb or {}
    edges = []
    for period in range(periods):
        code = code_of(period)
        for label in range(4):
            rise = period * PERIOD + (RISES[label] + (RISE_STEPS[label] if code == 16 else 0)) * PS
            fall = period * PERIOD + (RISES[label] + HIGHS[label] + (FALL_STEPS[label] if code == 16 else 0)) * PS
            edges += [rise + disturb.get((period, label), 0.0) * PS, fall]
    return [edge + drift * PS * edge / PERIOD for edge in edges]


# the lines start from the reset code 16 and the first staged code is 15 from the start; the staged
# codes change at periods 12 and 24, apply is high over periods 4 to 8, 16 to 20 and 28 to 32, and
# the lines take each code at periods 5, 17 and 29, so the held windows end at periods 4, 16 and 28
# and the last starts at period 32
PERIODS = 36
STAGED = (12, 24)
APPLY = ((4, 8), (16, 20), (28, 32))
TAKEN = (5, 17, 29)
TAP_PHASES = (0, 100, 200, 300, 400, 500, 600, 700)
# the trim output falls this long after its tap, and the register's bits settle this long after that
OUTPUT_DELAY = 30
TAKE_DELAY = 40
REFERENCE = 50


def schedule(period):
    return 16 if period < TAKEN[0] or TAKEN[1] <= period < TAKEN[2] else 15


class Case(unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.directory.cleanup()

    def path(self, name):
        return os.path.join(self.directory.name, name)

    def waveform(self, disturb=None, drop=(), code_of=schedule, lock_error=2.0, columns=None, drift=0.0):
        edges = output_edges(PERIODS, code_of, disturb, drift)
        for time in drop:
            edges.remove(min(edges, key=lambda edge: abs(edge - time)))
        references = [period * PERIOD + REFERENCE * PS for period in range(PERIODS)]
        feedback = [time + PERIOD + lock_error * PS for time in references[:-1]]
        path = self.path("step.txt")
        waves = {"v(clock)": square(edges), "v(refs)": square(sorted(references + [t + 100 * PS for t in references])),
                 "v(fb)": square(sorted(feedback + [t + 100 * PS for t in feedback]))}
        write(path, columns or waves, PERIODS * PERIOD)
        return path

    def codes(self, bit_delays=(0, 0, 0, 0, 0), staged=STAGED, taken=TAKEN, first=16, first_staged=15,
              take_delays=(0,) * 5, tap_phases=TAP_PHASES, apply=APPLY, drop_column=None):
        columns = {}
        for bit, delay in zip(measure.BITS, bit_delays):
            times = [period * PERIOD + (150 + delay) * PS for period in staged]
            columns["v(code%d)" % bit] = square(times, VDD if (first_staged >> bit) & 1 else 0.0)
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
        self.assertEqual(figures["output_cycles"], 127)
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
            self.figures(self.waveform({(15, 1): 0.3}))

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

    def test_slow_drift_cancels_in_the_step(self):
        # 0.02 ps a period is 0.48 ps between the two windows of code 16
        figures = self.figures(self.waveform(drift=0.02))
        self.assertAlmostEqual(figures["step_max_ps"], 0.6, places=4)
        self.assertAlmostEqual(figures["step_min_ps"], 0.4, places=4)
        self.assertAlmostEqual(figures["held_drift_ps"], 0.48, places=3)
        self.assertAlmostEqual(self.figures(self.waveform())["held_drift_ps"], 0.0, places=6)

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


class Crossings(unittest.TestCase):
    @staticmethod
    def edge(centre, sign):
        time = [k * 4 * PS for k in range(40)]
        return time, [VDD / 2 * (1 + sign * math.tanh((t - centre) / (12 * PS))) for t in time]

    def test_cubic_places_a_coarsely_sampled_edge(self):
        for sign, index in ((1, 0), (-1, 1)):
            time, value = self.edge(81.3 * PS, sign)
            cubic = measure.crossings(time, value, VDD, cubic=True)[index]
            linear = measure.crossings(time, value, VDD)[index]
            self.assertEqual(len(cubic), 1)
            self.assertEqual(measure.crossings(time, value, VDD, cubic=True)[1 - index], [])
            self.assertAlmostEqual(cubic[0] / PS, 81.3, delta=0.01)
            self.assertGreater(abs(linear[0] / PS - 81.3), 5 * abs(cubic[0] / PS - 81.3))

    def test_edge_in_the_last_interval_falls_back_to_the_line(self):
        time = [0.0, 4 * PS, 8 * PS, 12 * PS]
        self.assertAlmostEqual(measure.crossings(time, [0.0, 0.0, 0.0, VDD], VDD, cubic=True)[0][0] / PS, 10.0,
                               places=9)


class Registers(Case):
    def test_take_settling_changes_and_no_mixed_code(self):
        figures = self.figures(self.waveform(), self.codes(take_delays=(0, 5, 10, 5, 0)))
        self.assertAlmostEqual(figures["take_after_fall_max_ps"], TAKE_DELAY + 10.0, places=6)
        self.assertEqual(figures["mixed_codes_at_edges"], 0)
        self.assertEqual(figures["changes_up_min"], 1)
        self.assertEqual(figures["changes_down_min"], 2)
        self.assertEqual(figures["apply_arrivals"], 3)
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
        # three takes of eight lines
        self.assertEqual(figures["mixed_codes_at_edges"], 24)
        self.assertAlmostEqual(figures["take_after_fall_max_ps"], TAKE_DELAY + 340.0, places=6)

    def test_late_line_fails_its_held_window(self):
        with self.assertRaisesRegex(measure.Failure, "line 1 holds 16 at .* where line 1 holds 15"):
            self.figures(self.waveform(), self.codes(taken=(5, 27, 29)))

    def test_later_apply_is_a_later_arrival(self):
        # the last apply rises 30 ps later than the others
        codes = self.codes()
        wave = measure.read_waveform(codes)
        shifted = [(t, v) for t, v in zip(wave["time"], wave["v(apply)"])]
        columns = {}
        for name in wave:
            if name != "time":
                columns[name] = list(zip(wave["time"], wave[name]))
        late = 28 * PERIOD + 120 * PS
        columns["v(apply)"] = [(t + 30 * PS if abs(t - late) < RAMP else t, v) for t, v in shifted]
        write(codes, columns, PERIODS * PERIOD)
        figures = self.figures(self.waveform(), codes)
        self.assertEqual(figures["apply_arrivals"], 3)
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
        with self.assertRaisesRegex(measure.Failure, "the lines hold 31"):
            self.figures(self.waveform(), self.codes(first=31))

    def test_staged_change_inside_a_held_window_fails(self):
        with self.assertRaisesRegex(measure.Failure, "where the codes should hold"):
            self.figures(self.waveform(), self.codes(staged=(3, 12, 24)))

    def test_one_code_only_fails(self):
        with self.assertRaisesRegex(measure.Failure, "15 and 16 expected"):
            self.figures(self.waveform(), self.codes(staged=(), taken=()))

    def test_missing_register_output_fails(self):
        with self.assertRaisesRegex(measure.Failure, "no column 'v\\(held3c2\\)'"):
            self.figures(self.waveform(), self.codes(drop_column="v(held3c2)"))

    def test_apply_that_never_rises_fails(self):
        with self.assertRaisesRegex(measure.Failure, "apply never rises"):
            self.figures(self.waveform(), self.codes(apply=()))

    def test_held_window_before_the_run_fails(self):
        with self.assertRaisesRegex(measure.Failure, "starts before the run"):
            self.figures(self.waveform(), self.codes(apply=((1, 8), (16, 20), (28, 32))))

    def test_run_that_ends_inside_the_last_window_fails(self):
        with self.assertRaisesRegex(measure.Failure, "ends inside the held window"):
            self.figures(self.waveform(), self.codes(apply=((4, 8), (16, 20), (28, 35))))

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


class Steps(unittest.TestCase):
    @staticmethod
    def window(centre, code, shift):
        rises = [RISES[k] * PS + shift + (RISE_STEPS[k] * PS if code == 16 else 0) for k in range(4)]
        falls = [(RISES[k] + HIGHS[k]) * PS + shift + (FALL_STEPS[k] * PS if code == 16 else 0) for k in range(4)]
        return (centre, code, rises, falls)

    def test_interpolated_step_in_either_order(self):
        expected = [s * PS for s in RISE_STEPS + FALL_STEPS]
        for first in (15, 16):
            other = 31 - first
            windows = [self.window(0, first, 0), self.window(10e-9, other, 0.3 * PS),
                       self.window(15e-9, first, 0.45 * PS)]
            for got, want in zip(measure.window_steps(windows, PERIOD), expected):
                self.assertAlmostEqual(got / PS, want / PS, places=9)

    def test_two_windows_give_the_plain_difference(self):
        windows = [self.window(0, 15, 0), self.window(10e-9, 16, 0.3 * PS)]
        steps = measure.window_steps(windows, PERIOD)
        self.assertAlmostEqual(steps[0] / PS, RISE_STEPS[0] + 0.3, places=9)
        self.assertAlmostEqual(steps[4] / PS, FALL_STEPS[0] + 0.3, places=9)

    def test_windows_of_one_code_fail(self):
        with self.assertRaisesRegex(measure.Failure, "15 and 16 expected"):
            measure.window_steps([self.window(0, 15, 0), self.window(10e-9, 15, 0)], PERIOD)

    def test_drift_across_the_period_end(self):
        # a rise near the period's end that drifts past it is still a small shift
        windows = [(0, 15, [799.9 * PS] * 4, [100 * PS] * 4), (1e-9, 16, [0.5 * PS] * 4, [100.6 * PS] * 4)]
        self.assertAlmostEqual(measure.window_steps(windows, PERIOD)[0] / PS, 0.6, places=9)
        self.assertAlmostEqual(measure.held_drift([(0, 15, [799.9 * PS] * 4, [0.0] * 4),
                                                   (1e-9, 15, [0.2 * PS] * 4, [0.0] * 4)], PERIOD) / PS, 0.3, places=9)


class Protocol(unittest.TestCase):
    def test_plan_follows_the_update_protocol(self):
        steps, stop = protocol.plan(PERIOD, 3, 65 * PS, 100 * PS)
        logic = 4 * PERIOD
        self.assertEqual([step["code"] for step in steps], [15, 16, 15])
        self.assertAlmostEqual(steps[0]["rise"] / PS, 400 + 1600 + 3200 + 65, places=6)
        self.assertAlmostEqual((steps[0]["rise"] - 2 * PERIOD - 400 * PS) / PERIOD, protocol.START_PERIODS + 65 * PS / PERIOD, places=6)
        for step in steps:
            self.assertAlmostEqual((step["fall"] - step["rise"]) / PS, logic / PS, places=6)
        for step in steps[1:]:
            self.assertAlmostEqual((step["rise"] - step["staged"]) / PS, logic / PS, places=6)
        for before, after in zip(steps, steps[1:]):
            # never in the logic cycle in which apply falls
            self.assertGreaterEqual(after["staged"] - before["fall"], logic - 1 * PS)
        for step, want in zip(steps, (65, 65 + 100 / 3, 65 + 200 / 3)):
            self.assertAlmostEqual(step["arrival"] / PS, want, places=6)
        self.assertAlmostEqual(stop / PS, (steps[-1]["fall"] + 2.25 * PERIOD) / PS, places=6)

    def test_arrivals_repeat_for_two_changes_each_way(self):
        steps, _ = protocol.plan(PERIOD, 8, 65 * PS, 100 * PS, arrivals=2)
        self.assertEqual([round(step["arrival"] / PS, 6) for step in steps], [65.0] * 4 + [115.0] * 4)
        self.assertEqual([step["code"] for step in steps[:4]], [15, 16, 15, 16])
        with self.assertRaisesRegex(protocol.Failure, "do not divide"):
            protocol.plan(PERIOD, 6, 65 * PS, 100 * PS, arrivals=4)

    @staticmethod
    def level(line, time):
        expression = line.split("V=", 1)[1].replace("{vdd}", "0.7")
        return eval(expression, {"tanh": math.tanh, "time": time})

    def test_sources_stage_the_code_before_apply(self):
        steps, _ = protocol.plan(PERIOD, 2, 65 * PS, 100 * PS)
        lines = {line.split()[0]: line for line in protocol.sources(steps)}
        change = steps[1]["staged"]
        # bit 4 leaves 20 ps after bit 3 and rises from 0, the others fall
        self.assertAlmostEqual(self.level(lines["Bstaged4"], 0.0), 0.0, places=9)
        self.assertAlmostEqual(self.level(lines["Bstaged3"], 0.0), 0.7, places=9)
        self.assertAlmostEqual(self.level(lines["Bstaged4"], change + 30 * PS), 0.35, places=9)
        self.assertAlmostEqual(self.level(lines["Bstaged3"], change + 10 * PS), 0.35, places=9)
        self.assertAlmostEqual(self.level(lines["Bstaged4"], change + 20 * PS), 0.07, places=4)
        self.assertAlmostEqual(self.level(lines["Bstaged4"], change + 40 * PS), 0.63, places=4)
        self.assertAlmostEqual(self.level(lines["Bstaged2"], change + 200 * PS), 0.0, places=9)
        apply = lines["Bapply"]
        for step in steps:
            self.assertAlmostEqual(self.level(apply, step["rise"] - 100 * PS), 0.0, places=9)
            self.assertAlmostEqual(self.level(apply, step["rise"] + 10 * PS), 0.35, places=9)
            self.assertAlmostEqual(self.level(apply, step["rise"] + 200 * PS), 0.7, places=9)
            self.assertAlmostEqual(self.level(apply, step["fall"] + 10 * PS), 0.35, places=9)
            self.assertAlmostEqual(self.level(apply, step["fall"] + 200 * PS), 0.0, places=9)
        self.assertNotIn("pwl", apply + lines["Bstaged0"])

    def test_too_few_changes_or_too_wide_a_spread_fail(self):
        with self.assertRaisesRegex(protocol.Failure, "at least one each way"):
            protocol.plan(PERIOD, 1, 65 * PS, 100 * PS)
        with self.assertRaisesRegex(protocol.Failure, "does not fit one period"):
            protocol.plan(PERIOD, 2, 65 * PS, PERIOD)
        with self.assertRaisesRegex(protocol.Failure, "before its logic edge"):
            protocol.plan(PERIOD, 2, -5 * PS, 100 * PS)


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
