import contextlib
import io
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "model"))
import params  # noqa: E402

VDD = 0.7


def sweep_log(stage=lambda band, point: (100e-12 + band * 10e-12, 90e-12 + point * 10e-12), skip=None):
    lines = ["Circuit: line delay against vctrl in every band at tt"]
    time = 1e-9
    for band in range(params.BANDS):
        for point in params.control_points(VDD):
            if (band, point) == skip:
                continue
            a, b = stage(band, point)
            lines.append("delay %d %g %g %g %g %g" % (band, point, time + 2e-9, a, b, time + a + b))
            time += 2e-9
    lines.append("done")
    return "\n".join(lines) + "\n"


def exponential_hold(slow, fast, rising_tau, falling_tau):
    lines = []
    for step in range(1801):
        t = step * 0.1e-9
        if t <= 60e-9:
            v = slow * (1 - math.exp(-t / 3e-9))
        elif t <= 120e-9:
            v = fast + (slow - fast) * math.exp(-(t - 60e-9) / rising_tau)
        else:
            v = slow + (fast - slow) * math.exp(-(t - 120e-9) / falling_tau)
        lines.append("%.6e %.9e" % (t, v))
    return "\n".join(lines) + "\n"


class Records(unittest.TestCase):
    def test_garbled_row_fails(self):
        with self.assertRaises(params.Failure):
            params.records("probe 1e-10 abc\n", "probe", 2, "probe.log")

    def test_short_row_fails(self):
        with self.assertRaises(params.Failure):
            params.records("probe 1e-10\n", "probe", 2, "probe.log")

    def test_missing_rows_fail(self):
        with self.assertRaises(params.Failure):
            params.records("Circuit: nothing\n", "probe", 2, "probe.log")

    def test_two_rows_where_one_is_expected_fail(self):
        with self.assertRaises(params.Failure):
            params.single("flop 1 2\nflop 1 2\n", "flop", 2, "flop.log")


class Line(unittest.TestCase):
    def test_delay_is_four_times_both_stages(self):
        points, delays = params.line_table(sweep_log(), VDD)
        self.assertEqual(points, params.control_points(VDD))
        self.assertEqual(points[-1], 0.675)
        self.assertAlmostEqual(delays[0][0], 4 * (100e-12 + 90e-12 + 0.025 * 10e-12), delta=1e-18)
        self.assertAlmostEqual(delays[15][-1], 4 * (250e-12 + 90e-12 + 0.675 * 10e-12), delta=1e-18)

    def test_points_come_back_in_rising_vctrl_for_a_descending_sweep(self):
        text = sweep_log()
        lines = text.splitlines()
        reordered = "\n".join([lines[0]] + list(reversed(lines[1:-1])) + [lines[-1]])
        self.assertEqual(params.line_table(reordered, VDD), params.line_table(text, VDD))

    def test_missing_point_fails(self):
        with self.assertRaises(params.Failure):
            params.line_table(sweep_log(skip=(7, 0.33)), VDD)

    def test_edge_past_its_slot_fails(self):
        text = sweep_log(stage=lambda band, point: (1.5e-9, 1.5e-9) if band == 3 else (1e-10, 1e-10))
        with self.assertRaises(params.Failure):
            params.line_table(text, VDD)

    def test_schedule_alternates_edges_and_measures_every_point(self):
        lines, commands, slots = params.schedule(250e-12, VDD, "0.35")
        self.assertEqual(len(slots), params.BANDS * len(params.control_points(VDD)))
        self.assertIn("v(driven) val=0.35 td=1400p rise=1 targ v(first) val=0.35 td=1400p fall=1", commands[1])
        self.assertIn("v(driven) val=0.35", commands[5])
        self.assertIn("fall=1 targ v(first)", commands[5])
        self.assertTrue(commands[0].startswith("tran 1p ") and commands[0].endswith(" 0 10p uic"))
        self.assertTrue(params.schedule(250e-12, VDD, "0.35", "5p")[1][0].endswith(" 0 5p uic"))
        self.assertTrue(lines[0].startswith("Vctrl vctrl 0 pwl(0 0.025 "))
        # band 1 runs back down from the top of the table, with slower slots than band 0
        band1 = [slot for slot in slots if slot[0] == 1]
        self.assertEqual(band1[0][1], 0.675)
        self.assertGreater(band1[0][3], slots[10][3])
        self.assertEqual(slots[10][1], 0.675)
        self.assertGreater(slots[0][3], slots[10][3])
        self.assertEqual(len([line for line in lines if line.startswith("Vband")]), 4)


def whole_log(offset=lambda band: 1e-12 * band, skip=None, late=None):
    points, delays = params.line_table(sweep_log(), VDD)
    column = points.index(params.WHOLE_LINE_V)
    lines = ["Circuit: whole line in every band at tt"]
    time = 1e-9
    for band in range(params.BANDS):
        if band == skip:
            continue
        delay = delays[band][column] + offset(band)
        rise = time + 2e-10 + delay
        end = time + 3e-9 if band != late else rise
        lines.append("whole %d %g %.12g %.12g %.12g %.12g" % (band, params.WHOLE_LINE_V, end, time + 2e-10, rise,
                                                             rise + delay / 2))
        time += 3e-9
    lines.append("done")
    return "\n".join(lines) + "\n"


def edges_log(line_delay, band=1, vctrl=0.33, skew=0.0):
    taps = [1e-9 + line_delay * n / 8 for n in range(1, 9)]
    values = [1e-9, 1e-9 + line_delay] + taps + [tap + 2e-11 for tap in taps] + [6e-11, 6e-11]
    refs, fb = 1.02e-9, 1.02e-9 + line_delay + skew
    return "edges %s\nlock %d %g %.12g %.12g\n" % (" ".join("%.12g" % value for value in values), band, vctrl, refs, fb)


class WholeLine(unittest.TestCase):
    def test_offset_of_each_band_shifts_its_row(self):
        points, delays = params.line_table(sweep_log(), VDD)
        offsets = params.whole_line_offsets(whole_log(), points, delays)
        self.assertAlmostEqual(offsets[0], 0.0, delta=1e-18)
        self.assertAlmostEqual(offsets[15], 15e-12, delta=1e-18)
        with tempfile.TemporaryDirectory() as directory:
            for name, text in (("sweep.log", sweep_log()), ("whole.log", whole_log())):
                with open(os.path.join(directory, name), "w") as handle:
                    handle.write(text)
            _, shifted, _ = params.whole_line_table(directory, VDD)
        self.assertAlmostEqual(shifted[15][0], delays[15][0] + 15e-12, delta=1e-18)
        self.assertAlmostEqual(shifted[3][-1], delays[3][-1] + 3e-12, delta=1e-18)

    def test_offsets_of_either_sign_in_either_order(self):
        points, delays = params.line_table(sweep_log(), VDD)
        falling = params.whole_line_offsets(whole_log(offset=lambda band: 5e-12 - 1e-12 * band), points, delays)
        self.assertAlmostEqual(falling[0], 5e-12, delta=1e-18)
        self.assertAlmostEqual(falling[15], -10e-12, delta=1e-18)

    def test_missing_late_or_garbled_edges_fail(self):
        points, delays = params.line_table(sweep_log(), VDD)
        for text in (whole_log(skip=4), whole_log(late=6), whole_log(offset=lambda band: 500e-12),
                     whole_log().replace("whole 5 ", "whole 5 x ", 1), "Circuit: nothing\n"):
            with self.assertRaises(params.Failure):
                params.whole_line_offsets(text, points, delays)
        swapped = whole_log().splitlines()
        words = swapped[3].split()
        words[4], words[5] = words[5], words[4]
        swapped[3] = " ".join(words)
        with self.assertRaises(params.Failure):
            params.whole_line_offsets("\n".join(swapped), points, delays)

    def test_schedule_gives_every_band_one_rising_edge_and_its_fall(self):
        points, delays = params.line_table(sweep_log(), VDD)
        lines, commands, slots = params.whole_line_schedule(points, delays, "0.35")
        self.assertEqual([slot[0] for slot in slots], list(range(params.BANDS)))
        self.assertEqual(lines[0], "Vctrl vctrl 0 %g" % params.WHOLE_LINE_V)
        reference = lines[1]
        self.assertEqual(reference.count("{vdd}"), 2 * params.BANDS)
        column = points.index(params.WHOLE_LINE_V)
        fall = 650 + round(delays[0][column] * 1e12 / 2)
        self.assertIn("650p 0 670p {vdd} %dp {vdd} %dp 0" % (fall, fall + 20), reference)
        self.assertEqual(len([line for line in lines if line.startswith("Vband")]), 4)
        self.assertIn("v(xline.tap0)=0.35 td=600p rise=1", commands[1])
        self.assertIn("v(tap8)=0.35 td=600p rise=1", commands[2])
        self.assertIn("v(tap8)=0.35 td=600p fall=1", commands[3])
        self.assertGreater(slots[15][2], 1.75 * delays[15][column] * 1e12)
        self.assertGreater(slots[15][2], slots[0][2])
        self.assertTrue(commands[0].startswith("tran 1p ") and commands[0].endswith(" 0 5p uic"))

    def test_lock_point_reads_the_table_it_is_given(self):
        with tempfile.TemporaryDirectory() as directory:
            for name, text in (("sweep.log", sweep_log()), ("whole.log", whole_log(offset=lambda band: 36e-12)),
                               ("hold_wave.txt", exponential_hold(0.26, 0.41, 5e-9, 5e-9))):
                with open(os.path.join(directory, name), "w") as handle:
                    handle.write(text)
            found = {}
            for table in ("chain", "whole"):
                arguments = ["lock-point", "--directory", directory, "--vdd", "0.7", "--period", "0.98e-9",
                             "--table", table]
                output = io.StringIO()
                with contextlib.redirect_stdout(output):
                    self.assertEqual(params.main(arguments), 0)
                band, vctrl = output.getvalue().split()
                found[table] = (int(band), float(vctrl))
            points, delays = params.line_table(sweep_log(), VDD)
            shifted = [[delay + 36e-12 for delay in row] for row in delays]
            expected = params.lock_point(points, shifted, 0.41, 0.98e-9)
            self.assertEqual(found["whole"][0], expected[0])
            self.assertAlmostEqual(found["whole"][1], expected[1], delta=1e-4)
            self.assertNotEqual(found["whole"][0], found["chain"][0])
            os.remove(os.path.join(directory, "whole.log"))
            with contextlib.redirect_stderr(io.StringIO()):
                self.assertEqual(params.main(["lock-point", "--directory", directory, "--vdd", "0.7", "--period",
                                              "0.98e-9", "--table", "whole"]), 1)

    def test_rate_offset_is_fb_less_refs_less_the_table_at_the_lock_point(self):
        points = [0.25, 0.35, 0.45]
        delays = [[900e-12, 800e-12, 700e-12]] * params.BANDS
        self.assertAlmostEqual(params.lock_rate_offset(edges_log(810e-12, 1, 0.35), points, delays), 10e-12,
                               delta=1e-18)
        self.assertAlmostEqual(params.lock_rate_offset(edges_log(790e-12, 1, 0.35), points, delays), -10e-12,
                               delta=1e-18)
        self.assertAlmostEqual(params.lock_rate_offset(edges_log(760e-12, 2, 0.40), points, delays), 10e-12,
                               delta=1e-18)
        self.assertAlmostEqual(params.lock_rate_offset(edges_log(800e-12, 1, 0.35, skew=-4e-12), points, delays),
                               -4e-12, delta=1e-18)
        self.assertAlmostEqual(params.lock_rate_offset(edges_log(800e-12, 1, 0.35, skew=4e-12), points, delays),
                               4e-12, delta=1e-18)
        for text in (edges_log(400e-12), edges_log(800e-12, 16), edges_log(800e-12, skew=800e-12), "edges 1e-9 x\n",
                     "", edges_log(800e-12).split("lock")[0]):
            with self.assertRaises(params.Failure):
                params.lock_rate_offset(text, points, delays)


def lag_log(tau, slope=-1.2e-9, lead=130e-12, noise=0.005e-12, skip=None):
    """Steps of the lag schedule, and edges of 930 ps that take the share of each step that the stages ahead of
    them take through one lag tau, with refs lead after each reference rise."""
    _, commands = params.lag_schedule(4, 0.4, "0.35", 800e-12)
    steps = [(float(line.split()[3]), float(line.split()[4])) for line in commands if line.startswith("echo step")]
    rises = sum(1 for line in commands if line.startswith("echo edge"))
    lines = ["line lag behind vctrl, band 4 at 0.4 V"] + ["step %d %g %g" % (j, time, change)
                                                           for j, (time, change) in enumerate(steps)]
    for rise in range(rises):
        launch = 1.01e-9 + rise * 800e-12
        # an even pace through the line over the edge's own delay, each stage one lag behind vctrl
        delay = 930e-12
        for _ in range(20):
            delay = 930e-12 + noise * (-1) ** rise + sum(slope * change * params.flight_share(launch, delay, time, tau)
                                                         for time, change in steps)
        if rise != skip:
            lines.append("edge %d %.6e %.6e %.6e" % (rise, launch, delay, lead))
    lines.append("done")
    return "\n".join(lines) + "\n"


class Lag(unittest.TestCase):
    def test_known_lag_comes_back(self):
        for tau in (8e-12, 30e-12, 150e-12):
            found, rms, slope, lead = params.line_lag(lag_log(tau))
            self.assertAlmostEqual(found / tau, 1.0, delta=0.1)
            self.assertLess(rms, 0.05e-12)
            self.assertAlmostEqual(slope, -1.2e-9, delta=0.01e-9)
            self.assertAlmostEqual(lead, 130e-12, delta=1e-15)

    def test_doubled_lag_is_told_apart(self):
        self.assertGreater(params.line_lag(lag_log(60e-12))[0], 1.8 * params.line_lag(lag_log(30e-12))[0])

    def test_share_of_an_edge_in_flight(self):
        # a step a quarter of the way through a 1 ns flight, with no lag to speak of, moves three quarters of it
        self.assertAlmostEqual(params.flight_share(0.0, 1e-9, 0.25e-9, 1e-15), 0.75, delta=1e-6)
        self.assertAlmostEqual(params.flight_share(0.0, 1e-9, 1.2e-9, 10e-12), 0.0)
        self.assertAlmostEqual(params.flight_share(0.0, 1e-9, -1e-9, 10e-12), 1.0, delta=1e-9)
        # a lag of 100 ps on a step at launch leaves a tenth of the flight behind
        self.assertAlmostEqual(params.flight_share(0.0, 1e-9, 0.0, 100e-12), 1 - 0.1 * (1 - math.exp(-10)), delta=1e-9)

    def test_schedule_steps_both_ways_ahead_of_reference_rises(self):
        lines, commands = params.lag_schedule(5, 0.35, "0.35", 800e-12)
        steps = [line.split() for line in commands if line.startswith("echo step")]
        self.assertEqual(len(steps), len(params.LAG_LEADS))
        changes = [float(step[4]) for step in steps]
        self.assertEqual(changes, [params.LAG_STEP_V * (-1) ** j for j in range(len(steps))])
        for step, lead in zip(steps, params.LAG_LEADS):
            ahead = (1000e-12 - float(step[3])) % 800e-12
            self.assertAlmostEqual(ahead / 800e-12, lead, delta=1e-6)
        self.assertIn("Vband0 band_source0 0 0", lines)
        self.assertIn("Vband1 band_source1 0 {vdd}", lines)
        self.assertIn("Vband2 band_source2 0 0", lines)
        self.assertTrue(lines[0].startswith("Vctrl vctrl 0 pwl(0 0.35 "))
        self.assertTrue(commands[0].startswith("tran 1p "))
        self.assertTrue(any("v(refs)" in command for command in commands))

    def test_garbled_or_missing_log_fails(self):
        good = lag_log(30e-12)
        broken = [
            "",
            good.replace("edge 7 ", "edge 7 x"),
            good.replace("step 3 ", "step 3 1e-9 "),
            "\n".join(line for line in good.splitlines() if not line.startswith("step")),
            lag_log(30e-12, skip=12),
            lag_log(30e-12, slope=1.2e-9),
            lag_log(30e-12, lead=-10e-12),
            good.replace("edge 20 ", "edge 20 1e-9 "),
        ]
        for text in broken:
            with self.assertRaises(params.Failure):
                params.line_lag(text)

    def test_lag_without_a_log_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            with self.assertRaises(params.Failure):
                params.line_lag(params.read_log(directory, "lag.log"))


NETLIST = """* cells
.subckt line_bias vctrl vbn vbp icp vdd vss
Ndiode_n vbn vbn vss vss nmos_slvt nfin=64 l=40n
Npump icp vbn vss vss nmos_slvt nfin=64 l=40n
.ends
.subckt charge_pump up upb dn dnb hold_slow hold_fast icp vctrl vdd vss
Nicp icp icp vdd vdd pmos_lvt nfin=108 l=40n
Nup_source up_drain icp vdd vdd pmos_lvt nfin=32 l=40n
Nreplica_source replica_up icp vdd vdd pmos_lvt nfin=32 l=40n
Ndn_source dn_drain bias_n vss vss nmos_lvt nfin=32 l=40n
Nreplica_sink replica_dn bias_n vss vss nmos_lvt nfin=32 l=40n
.ends
"""


class Mirror(unittest.TestCase):
    def test_deck_shifts_one_device_a_case(self):
        copies, lines, measures = params.mirror_deck(NETLIST)
        self.assertEqual(len(measures), len(params.MIRROR) + 1)
        shifted = [line for line in copies if "delvtrand" in line]
        self.assertEqual(len(shifted), len(params.MIRROR))
        self.assertIn("Npump icp vbn vss vss nmos_slvt nfin=64 l=40n delvtrand={0.125000*vtsigma}", shifted)
        self.assertIn("Nicp icp icp vdd vdd pmos_lvt nfin=108 l=40n delvtrand={0.096225*vtsigma}", shifted)
        self.assertIn(".subckt line_bias_mirror1 vctrl vbn vbp icp vdd vss", copies)
        self.assertIn("Xbias_up1 vctrl vbn_up1 vbp_up1 icp_up1 vdd 0 line_bias_mirror1", lines)
        self.assertIn("Xup2 high low low high low low icp_up2 out_up2 vdd 0 charge_pump_mirror2", lines)
        self.assertIn("Xdown0 low high high low low low icp_down0 out_down0 vdd 0 charge_pump", lines)

    def test_deck_fails_on_a_missing_device(self):
        for broken in (NETLIST.replace("Npump", "Nother"), NETLIST.replace(".subckt charge_pump", ".subckt other")):
            with self.assertRaises(params.Failure):
                params.mirror_deck(broken)

    def log(self, shifts, up=60e-6, down=-60e-6):
        lines = ["mirror 0 %g %g" % (up, down)]
        for case, (up_shift, down_shift) in enumerate(shifts, 1):
            lines.append("mirror %d %g %g" % (case, up * (1 + up_shift), down * (1 + down_shift)))
        return "\n".join(lines) + "\n"

    def test_sigma_of_the_mean_current(self):
        # 6% on both currents and 8% on one of them alone: 6% and 4% in the mean, 7.2% together
        shifts = [(0.06, 0.06), (0.08, 0.0)] + [(0.0, 0.0)] * (len(params.MIRROR) - 2)
        self.assertAlmostEqual(params.mirror_sigma(self.log(shifts)), math.sqrt(0.06 ** 2 + 0.04 ** 2), delta=1e-9)
        reversed_shifts = [(0.0, 0.08), (-0.06, -0.06)] + [(0.0, 0.0)] * (len(params.MIRROR) - 2)
        self.assertAlmostEqual(params.mirror_sigma(self.log(reversed_shifts)), math.sqrt(0.06 ** 2 + 0.04 ** 2),
                               delta=1e-9)

    def test_garbled_or_missing_cases_fail(self):
        good = self.log([(0.05, 0.05)] * len(params.MIRROR))
        for broken in ("", good.replace("mirror 3 ", "mirror 3 x"), "\n".join(good.splitlines()[:-1]),
                       self.log([(0.05, 0.05)] * len(params.MIRROR), up=-60e-6, down=60e-6),
                       good + "mirror 2 6e-05 -6e-05\n"):
            with self.assertRaises(params.Failure):
                params.mirror_sigma(broken)


class Pump(unittest.TestCase):
    def sweep(self, up_sign=1.0, down_sign=-1.0):
        rows = []
        for step in range(141):
            v = step * 0.005
            rows.append("%g %g %g %g" % (v, up_sign * (40e-6 + 1e-4 * v), v, down_sign * (30e-6 + 2e-4 * v)))
        return "\n".join(rows) + "\n"

    def test_currents_at_the_table_points(self):
        points = params.control_points(VDD)
        up, down = params.pump_table(self.sweep(), points)
        self.assertAlmostEqual(up[5], 40e-6 + 1e-4 * 0.33, delta=1e-12)
        self.assertAlmostEqual(down[5], 30e-6 + 2e-4 * 0.33, delta=1e-12)

    def test_swapped_meter_sign_fails(self):
        with self.assertRaises(params.Failure):
            params.pump_table(self.sweep(up_sign=-1.0), params.control_points(VDD))
        with self.assertRaises(params.Failure):
            params.pump_table(self.sweep(down_sign=1.0), params.control_points(VDD))

    def test_garbled_sweep_fails(self):
        with self.assertRaises(params.Failure):
            params.pump_table("0 1e-5 0\n", params.control_points(VDD))
        with self.assertRaises(params.Failure):
            params.pump_table("", params.control_points(VDD))

    def test_capacitance_at_mid_window(self):
        self.assertEqual(params.capacitance("capacitance 0.35 3.5e-13\n"), 3.5e-13)
        with self.assertRaises(params.Failure):
            params.capacitance("capacitance 0.25 3.4e-13\n")
        with self.assertRaises(params.Failure):
            params.capacitance("capacitance 0.35 3.5e-13 3.5e-13\n")


class Hold(unittest.TestCase):
    def test_levels_and_slower_time_constant(self):
        slow, fast, tau = params.hold(exponential_hold(0.25, 0.45, 5e-9, 7e-9))
        self.assertAlmostEqual(slow, 0.25, delta=1e-4)
        self.assertAlmostEqual(fast, 0.45, delta=1e-4)
        self.assertAlmostEqual(tau, 7e-9, delta=0.05e-9)

    def test_slower_step_first(self):
        _, _, tau = params.hold(exponential_hold(0.25, 0.45, 7e-9, 5e-9))
        self.assertAlmostEqual(tau, 7e-9, delta=0.05e-9)

    def test_unsettled_hold_fails(self):
        with self.assertRaises(params.Failure):
            params.hold(exponential_hold(0.25, 0.45, 20e-9, 5e-9))

    def test_backwards_time_fails(self):
        with self.assertRaises(params.Failure):
            params.hold("0 0.1\n1e-9 0.2\n0.5e-9 0.3\n")


class Timing(unittest.TestCase):
    def test_race_flips_between_offsets(self):
        text = "race -2 0\nrace -1 0.01\nrace 0 0.02\nrace 1 0.69\nrace 2 0.7\n"
        self.assertAlmostEqual(params.race_threshold(text, 0.35), 0.5e-12, delta=1e-18)
        text = "race 2 0.7\nrace 1 0.7\nrace 0 0.7\nrace -1 0.7\nrace -2 0\n"
        self.assertAlmostEqual(params.race_threshold(text, 0.35), -1.5e-12, delta=1e-18)

    def test_race_without_one_flip_fails(self):
        with self.assertRaises(params.Failure):
            params.race_threshold("race -2 0.7\nrace -1 0.7\nrace 0 0\nrace 1 0\nrace 2 0\n", 0.35)
        with self.assertRaises(params.Failure):
            params.race_threshold("race -2 0\nrace -1 0.7\nrace 0 0\nrace 1 0.7\nrace 2 0.7\n", 0.35)
        with self.assertRaises(params.Failure):
            params.race_threshold("race -2 0\nrace -1 0\nrace 0 0\nrace 1 0\nrace 2 0\n", 0.35)

    def lockdet(self, late_edge, early_edge):
        rows = []
        for cycle in range(12):
            offset = 8 + 3 * cycle
            late = 0.7 if offset < late_edge else 0.0
            early = 0.7 if offset < early_edge else 0.0
            rows.append("window %d %g %g" % (offset, late, early))
        return "\n".join(rows) + "\n"

    def test_lock_window_is_the_mean_of_both_sides(self):
        self.assertAlmostEqual(params.lock_window(self.lockdet(25, 22), 0.35), (24.5 + 21.5) / 2 * 1e-12, delta=1e-18)
        self.assertAlmostEqual(params.lock_window(self.lockdet(22, 25), 0.35), (24.5 + 21.5) / 2 * 1e-12, delta=1e-18)

    def test_narrow_lock_window(self):
        self.assertAlmostEqual(params.lock_window(self.lockdet(16, 15), 0.35), 15.5e-12, delta=1e-18)

    def test_lock_window_that_never_closes_fails(self):
        with self.assertRaises(params.Failure):
            params.lock_window(self.lockdet(99, 25), 0.35)
        with self.assertRaises(params.Failure):
            params.lock_window(self.lockdet(12, 25), 0.35)

    def test_refmon_trip_from_the_last_edge(self):
        self.assertAlmostEqual(params.refmon_trip("refmon 3.65e-9 0.001 7.6e-9\n", 0.35), 3.95e-9, delta=1e-15)
        with self.assertRaises(params.Failure):
            params.refmon_trip("refmon 3.65e-9 0.7 7.6e-9\n", 0.35)

    def test_trims_in_code_order(self):
        text = "".join("trim %d %g %g\n" % (code, 20e-12 + code * 0.5e-12, 21e-12 + code * 0.4e-12)
                       for code in reversed(range(32)))
        rise, fall = params.trims(text)
        self.assertAlmostEqual(rise[31] - rise[0], 15.5e-12, delta=1e-18)
        self.assertAlmostEqual(fall[1], 21.4e-12, delta=1e-18)
        with self.assertRaises(params.Failure):
            params.trims("".join("trim %d 2e-11 2e-11\n" % code for code in range(31)))

    def test_pfd_offset_over_the_up_current(self):
        reset, offset = params.pfd("pfd 4.8e-11 -3e-17\n", 60e-6)
        self.assertEqual(reset, 4.8e-11)
        self.assertAlmostEqual(offset, -0.5e-12, delta=1e-18)
        with self.assertRaises(params.Failure):
            params.pfd("pfd -1e-12 0\n", 60e-6)


class Detector(unittest.TestCase):
    def edges_line(self, taps, trimmed, set_delay=77e-12, clear_delay=77e-12):
        return "edges %s\n" % " ".join("%g" % value for value in [0.0, taps[-1]] + taps + trimmed + [set_delay, clear_delay])

    def test_edge_offsets_of_an_even_line_are_zero(self):
        taps = [n * 100e-12 for n in range(1, 9)]
        trimmed = [tap + 90e-12 for tap in taps]
        for offset in params.edge_offsets(self.edges_line(taps, trimmed)):
            self.assertAlmostEqual(offset, 0.0, delta=1e-18)

    def test_edge_offsets_follow_slow_rises_and_clear_path(self):
        taps = [n * 100e-12 for n in range(1, 9)]
        trimmed = [tap + (95e-12 if n % 2 == 0 else 88e-12) for n, tap in enumerate(taps, 1)]
        offsets = params.edge_offsets(self.edges_line(taps, trimmed, set_delay=78e-12, clear_delay=77e-12))
        # rising edges are 7 ps slower through the trims and 1 ps slower through the combiner
        for n, offset in enumerate(offsets, 1):
            self.assertAlmostEqual(offset, 4e-12 if n % 2 == 0 else -4e-12, delta=1e-18)
        swapped = params.edge_offsets(self.edges_line(taps, trimmed, set_delay=77e-12, clear_delay=78e-12))
        self.assertAlmostEqual(swapped[1] - swapped[0], 6e-12, delta=1e-18)

    def test_edge_offsets_reject_out_of_order_or_missing(self):
        taps = [n * 100e-12 for n in range(1, 9)]
        trimmed = [tap + 90e-12 for tap in taps]
        disordered = list(taps)
        disordered[3], disordered[4] = disordered[4], disordered[3]
        with self.assertRaises(params.Failure):
            params.edge_offsets(self.edges_line(disordered, trimmed))
        with self.assertRaises(params.Failure):
            params.edge_offsets(self.edges_line(taps, trimmed, set_delay=-1e-12))
        with self.assertRaises(params.Failure):
            params.edge_offsets("edges 0 8e-10 1e-10\n")
        with self.assertRaises(params.Failure):
            params.edge_offsets("edges %s x\n" % " ".join(["1e-10"] * 19))

    def test_lock_point_keeps_the_slowest_early_band(self):
        points = [0.25, 0.35, 0.45]
        delays = [[1.25 * d, 1.1 * d, d] for d in (700e-12 + 60e-12 * band for band in range(params.BANDS))]
        band, vctrl = params.lock_point(points, delays, 0.44, 800e-12)
        self.assertEqual(band, 1)
        self.assertGreater(vctrl, 0.35)
        self.assertLess(vctrl, 0.45)
        self.assertAlmostEqual(params.interpolate(points, delays[band], vctrl), 800e-12, delta=1e-16)
        with self.assertRaises(params.Failure):
            params.lock_point(points, delays, 0.44, 600e-12)

    def test_flop_takes_the_slower_edge(self):
        self.assertEqual(params.flop("flop 3e-11 2e-11\n"), 3e-11)
        self.assertEqual(params.flop("flop 2e-11 3e-11\n"), 3e-11)


class TapRamps(unittest.TestCase):
    def test_tap_ramps_from_unequal_edges(self):
        rise, fall, high = params.tap_ramps("tap 1.0e-9 1.06e-9 2.0e-9 2.12e-9\n")
        self.assertAlmostEqual(rise, 100.0, delta=1e-6)
        self.assertAlmostEqual(fall, 200.0, delta=1e-6)
        self.assertAlmostEqual(high, 200.0, delta=1e-6)

    def test_tap_ramps_with_swapped_levels_fail(self):
        with self.assertRaises(params.Failure):
            params.tap_ramps("tap 1.06e-9 1.0e-9 2.0e-9 2.12e-9\n")
        with self.assertRaises(params.Failure):
            params.tap_ramps("tap 1.0e-9 1.06e-9 2.12e-9 2.0e-9\n")

    def test_tap_ramps_missing_or_garbled_fail(self):
        for text in ("", "tap 1e-9 1.06e-9 2e-9\n", "tap 1e-9 x 2e-9 2.1e-9\n"):
            with self.assertRaises(params.Failure):
                params.tap_ramps(text)


class Assembly(unittest.TestCase):
    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            with open(os.path.join(directory, "sweep.log"), "w") as handle:
                handle.write(sweep_log())
            with self.assertRaises(params.Failure):
                params.assemble(directory, "tt", VDD, 25, 1.0)

    def test_loop_scope_still_needs_the_pump_log(self):
        with tempfile.TemporaryDirectory() as directory:
            with open(os.path.join(directory, "sweep.log"), "w") as handle:
                handle.write(sweep_log())
            with self.assertRaises(params.Failure):
                params.assemble(directory, "tt", VDD, 25, 1.0, scope="loop")

    def test_unknown_scope_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            with self.assertRaises(SystemExit):
                params.main(["assemble", "--scope", "detector", "--corner", "tt", "--vdd", "0.7", "--temperature", "25",
                             "--cscale", "1", "--directory", directory, "--out", os.path.join(directory, "model.params")])

    def test_command_line_error_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as directory:
            status = params.main(["assemble", "--corner", "tt", "--vdd", "0.7", "--temperature", "25", "--cscale", "1",
                                  "--directory", directory, "--out", os.path.join(directory, "model.params")])
            self.assertEqual(status, 1)
            self.assertFalse(os.path.exists(os.path.join(directory, "model.params")))


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=1).result
    failed = len(result.failures) + len(result.errors)
    print("%d passed, %d failed" % (result.testsRun - failed, failed))
    sys.exit(1 if failed or not result.testsRun else 0)
