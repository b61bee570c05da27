import json
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "flow"))
import reports  # noqa: E402

UNITS_PS = """ time 1ps
 capacitance 1fF
 resistance 1kohm
 voltage 1v
 current 1mA
 power 1pW
 distance 1um
"""


def path(slack, verdict=None, endpoint="calibration.strobe$_DFF_PN0_"):
    verdict = verdict or ("MET" if slack >= 0 else "VIOLATED")
    return """Startpoint: reset_sync.reset_n$_DFF_PN0_
            (rising edge-triggered flip-flop clocked by clk_logic)
Endpoint: %s
          (removal check against rising-edge clock clk_logic)
Path Group: asynchronous
Path Type: min

  Delay    Time   Description
---------------------------------------------------------
   0.00    0.00   clock clk_logic (rise edge)
  66.63   66.63   clock network delay (propagated)
   1.01  135.65 ^ %s/RESETN (DFFASRHQNx1_ASAP7_75t_R)
         135.65   data arrival time
---------------------------------------------------------
         115.86   data required time
        -135.65   data arrival time
---------------------------------------------------------
%15.2f   slack (%s)


""" % (endpoint, endpoint, slack, verdict)


ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100%% with 612 violations.
[INFO DRT-0199]   Number of violations = 612.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100%% with 46 violations.
[INFO DRT-0199]   Number of violations = 46.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = %d.
[INFO DRT-0267] cpu time = 00:15:15, elapsed time = 00:08:10, memory = 1314.46 (MB), peak = 1721.39 (MB)
[INFO DRT-0198] Complete detail routing.
"""

DRC_ENTRY = """violation type: Short
	srcs: net_%d VSS
	bbox = ( 10.1, 4.32 ) - ( 10.2, 4.41 ) on Layer M2
"""

POWER = UNITS_PS + """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           7.3696e-05 5.3655e-06 4.2923e-08 7.9104e-05  36.9%
Combinational        2.4523e-05 3.8483e-05 1.2104e-07 6.3128e-05  29.4%
Clock                3.7435e-05 3.4916e-05 9.5639e-09 7.2360e-05  33.7%
Macro                0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
Pad                  0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
----------------------------------------------------------------
Total                1.3565e-04 7.8765e-05 1.7353e-07 2.1459e-04 100.0%
                          63.2%      36.7%       0.1%
"""

CLOCKS = UNITS_PS + """Clock                   Period          Waveform
----------------------------------------------------
clk_logic              3200.00        0.00   1600.00
"""

SDC = """create_clock -name clk_logic -period 3200.0000 [get_ports {clk_logic}]
set_propagated_clock [get_clocks {clk_logic}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


class Slack(unittest.TestCase):
    def test_known_slack_in_ns(self):
        self.assertAlmostEqual(reports.worst_slack_ns(UNITS_PS + path(19.79), "hold"), 0.01979, places=9)

    def test_nanosecond_library_is_not_scaled(self):
        text = UNITS_PS.replace("time 1ps", "time 1ns") + path(0.25)
        self.assertAlmostEqual(reports.worst_slack_ns(text, "hold"), 0.25, places=9)

    def test_worse_of_two_paths_in_both_orders(self):
        first, second = path(688.06), path(-12.5)
        self.assertAlmostEqual(reports.worst_slack_ns(UNITS_PS + first + second, "setup"), -0.0125, places=9)
        self.assertAlmostEqual(reports.worst_slack_ns(UNITS_PS + second + first, "setup"), -0.0125, places=9)

    def test_smaller_positive_slack_wins_in_both_orders(self):
        first, second = path(940.24), path(63.53)
        self.assertAlmostEqual(reports.worst_slack_ns(UNITS_PS + first + second, "hold"), 0.06353, places=9)
        self.assertAlmostEqual(reports.worst_slack_ns(UNITS_PS + second + first, "hold"), 0.06353, places=9)

    def test_no_paths_fails(self):
        with self.assertRaises(reports.Failure):
            reports.worst_slack_ns(UNITS_PS + "No paths found.\n", "setup")

    def test_empty_report_fails(self):
        with self.assertRaises(reports.Failure):
            reports.worst_slack_ns(UNITS_PS, "setup")

    def test_missing_units_fail(self):
        with self.assertRaises(reports.Failure):
            reports.worst_slack_ns(path(19.79), "setup")

    def test_garbled_slack_fails(self):
        text = UNITS_PS + path(19.79).replace("19.79   slack", "19.7x9   slack")
        with self.assertRaises(reports.Failure):
            reports.worst_slack_ns(text, "setup")

    def test_negative_slack_marked_met_fails(self):
        with self.assertRaises(reports.Failure):
            reports.worst_slack_ns(UNITS_PS + path(-5.0, "MET"), "setup")


class Check(unittest.TestCase):
    def test_units_alone_are_clean(self):
        reports.check_clean(UNITS_PS, "check")

    def test_warning_fails(self):
        with self.assertRaises(reports.Failure):
            reports.check_clean(UNITS_PS + "Warning: There are 3 unconstrained endpoints.\n", "check")


class Period(unittest.TestCase):
    def test_known_period(self):
        self.assertAlmostEqual(reports.period_ns(CLOCKS, "clocks", "clk_logic"), 3.2, places=9)

    def test_missing_clock_fails(self):
        with self.assertRaises(reports.Failure):
            reports.period_ns(CLOCKS, "clocks", "clk_ref")


class Derate(unittest.TestCase):
    def test_known_derate(self):
        self.assertAlmostEqual(reports.derate_pct(SDC, "sdc"), 5.0, places=6)

    def test_smaller_side_wins_in_both_orders(self):
        late_first = "set_timing_derate -late 1.0300\nset_timing_derate -early 0.9500\n"
        early_first = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0300\n"
        self.assertAlmostEqual(reports.derate_pct(late_first, "sdc"), 3.0, places=6)
        self.assertAlmostEqual(reports.derate_pct(early_first, "sdc"), 3.0, places=6)

    def test_late_only_fails(self):
        with self.assertRaises(reports.Failure):
            reports.derate_pct("set_timing_derate -late 1.0500\n", "sdc")

    def test_cells_only_fail(self):
        text = "set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05\n"
        with self.assertRaises(reports.Failure):
            reports.derate_pct(text, "sdc")

    def test_no_derate_fails(self):
        with self.assertRaises(reports.Failure):
            reports.derate_pct("create_clock -period 3200 [get_ports clk_logic]\n", "sdc")


class Route(unittest.TestCase):
    def test_last_iteration_counts(self):
        self.assertEqual(reports.route_violations(ROUTE_LOG % 0, "", "route"), 0)

    def test_count_agrees_with_report(self):
        drc = DRC_ENTRY % 1 + DRC_ENTRY % 2
        self.assertEqual(reports.route_violations(ROUTE_LOG % 2, drc, "route"), 2)

    def test_count_against_report_fails(self):
        with self.assertRaises(reports.Failure):
            reports.route_violations(ROUTE_LOG % 0, DRC_ENTRY % 1, "route")

    def test_unfinished_routing_fails(self):
        log = (ROUTE_LOG % 0).replace("[INFO DRT-0198] Complete detail routing.\n", "")
        with self.assertRaises(reports.Failure):
            reports.route_violations(log, "", "route")

    def test_missing_count_fails(self):
        with self.assertRaises(reports.Failure):
            reports.route_violations("[INFO DRT-0198] Complete detail routing.\n", "", "route")


class Metrics(unittest.TestCase):
    def test_known_area(self):
        text = json.dumps({"finish__design__instance__area__stdcell": 318.544})
        self.assertEqual(reports.metric(text, "finish__design__instance__area__stdcell", "metrics"), 318.544)

    def test_missing_key_fails(self):
        with self.assertRaises(reports.Failure):
            reports.metric("{}", "finish__design__instance__area__stdcell", "metrics")

    def test_garbled_json_fails(self):
        with self.assertRaises(reports.Failure):
            reports.metric('{"finish__design__instance__area__stdcell": 3', "finish__design__instance__area__stdcell",
                           "metrics")

    def test_text_value_fails(self):
        text = json.dumps({"finish__design__instance__area__stdcell": "N/A"})
        with self.assertRaises(reports.Failure):
            reports.metric(text, "finish__design__instance__area__stdcell", "metrics")


class Power(unittest.TestCase):
    def test_known_total(self):
        self.assertAlmostEqual(reports.power_uw(POWER, "power"), 214.59, places=6)

    def test_missing_total_fails(self):
        text = "\n".join(line for line in POWER.splitlines() if not line.startswith("Total"))
        with self.assertRaises(reports.Failure):
            reports.power_uw(text, "power")

    def test_garbled_total_fails(self):
        with self.assertRaises(reports.Failure):
            reports.power_uw(POWER.replace("2.1459e-04", "2.1459e-0x"), "power")


class Command(unittest.TestCase):
    def write(self, folder, name, text):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)
        return os.path.join(folder, name)

    def run_reports(self, folder, skip=None):
        files = {
            "clocks": CLOCKS, "sdc": SDC, "check-slow": UNITS_PS, "check-fast": UNITS_PS,
            "setup-slow": UNITS_PS + path(688.06), "hold-slow": UNITS_PS + path(63.53),
            "setup-fast": UNITS_PS + path(971.76), "hold-fast": UNITS_PS + path(19.48),
            "route-log": ROUTE_LOG % 0, "drc": "",
            "metrics": json.dumps({"finish__design__instance__area__stdcell": 318.544,
                                   "finish__design__instance__count__stdcell": 2903}),
            "power": POWER,
        }
        command = [sys.executable, os.path.join(HERE, "..", "benches", "flow", "reports.py")]
        for name, text in files.items():
            target = os.path.join(folder, name + ".rpt")
            if name != skip:
                self.write(folder, name + ".rpt", text)
            command += ["--" + name, target]
        return subprocess.run(command, capture_output=True, text=True)

    def test_every_figure_printed(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_reports(folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        printed = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertEqual(printed["period_ns"], "3.2")
        self.assertEqual(printed["derate_pct"], "5")
        self.assertEqual(printed["hold_slack_fast_ns"], "0.01948")
        self.assertEqual(printed["setup_slack_slow_ns"], "0.68806")
        self.assertEqual(printed["route_violations"], "0")
        self.assertEqual(printed["cells"], "2903")
        self.assertEqual(printed["power_uw"], "214.59")

    def test_missing_report_fails_without_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_reports(folder, skip="hold-fast")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
