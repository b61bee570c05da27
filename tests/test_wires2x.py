import json
import os
import subprocess
import sys
import tempfile
import textwrap
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL = os.path.join(ROOT, "tools", "wires2x", "wires2x.py")
sys.path.insert(0, os.path.dirname(TOOL))

import margins  # noqa: E402

LIMITS = """
kind = "models"

[[corner]]
name = "tt"
params = { cwire = 0.15e-15 }

[[corner]]
name = "ss"
params = { cwire = 0.15e-15 }

[[spec]]
name = "alpha_low"
figure = "alpha.x"
min = 4
unit = "ps"

[[spec]]
name = "alpha_high"
figure = "alpha.y"
max = 8
unit = "ps"

[[spec]]
name = "beta_window"
figure = "beta.z"
min = 1
max = 3
corners = ["tt"]
reason = "one corner"

[[spec]]
name = "beta_stretch"
figure = "beta.z"
max = 2
stretch = true

[[spec]]
name = "gamma_row"
figure = "gamma.w"
max = 1
"""

PARTS = """
[[bench]]
name = "alpha"
command = "true"

[[bench]]
name = "beta"
command = "true"
"""


def read(path):
    with open(path) as handle:
        return handle.read()


class Project(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = self.folder.name
        self.write("limits.toml", LIMITS)
        self.write("parts.toml", PARTS)
        self.config = self.path("top.toml")
        self.write("top.toml", 'include = ["%s", "%s"]\n' % (self.path("limits.toml"), self.path("parts.toml")))
        self.runs = self.path("runs")

    def tearDown(self):
        self.folder.cleanup()

    def path(self, *parts):
        return os.path.join(self.root, *parts)

    def write(self, name, text):
        path = self.path(name)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as handle:
            handle.write(textwrap.dedent(text))
        return path

    def result(self, load, bench, corner, rows, exit_code=0, log_text=""):
        """A finished run as the runner leaves it: status, console log and values.csv."""
        base = margins.run_path(self.runs, load, bench, corner)
        where = corner if load == margins.NOMINAL else corner + " cwire=3e-16"
        lines = ["row,where,value,unit,netlist"] + ["%s,%s,%s,ps,schematic" % (row, where, value)
                                                  for row, value in rows]
        self.write(os.path.join(base, "spec", "values.csv"), "\n".join(lines) + "\n")
        self.write(base + ".log", log_text)
        status = {"bench": bench, "corner": corner, "load": load, "exit": exit_code, "cpu_seconds": 12.5,
                  "wall_seconds": 13.0, "log": base + ".log", "command": []}
        self.write(base + ".json", json.dumps(status))

    def full_set(self, skip=()):
        figures = {
            (margins.NOMINAL, "alpha", "tt"): [("alpha_low", 10), ("alpha_high", 3)],
            (margins.NOMINAL, "alpha", "ss"): [("alpha_low", 6), ("alpha_high", 5)],
            (margins.DOUBLE, "alpha", "tt"): [("alpha_low", 7), ("alpha_high", 5)],
            (margins.DOUBLE, "alpha", "ss"): [("alpha_low", 5), ("alpha_high", 9)],
            (margins.NOMINAL, "beta", "tt"): [("beta_window", 2.5), ("beta_stretch", 2.5)],
            (margins.NOMINAL, "beta", "ss"): [("beta_stretch", 1.5)],
            (margins.DOUBLE, "beta", "tt"): [("beta_window", 3.5), ("beta_stretch", 3.5)],
            (margins.DOUBLE, "beta", "ss"): [("beta_stretch", 1.0)],
        }
        for key, rows in figures.items():
            if key not in skip:
                self.result(*key, rows=[row for row in rows if (key, row[0]) not in skip])

    def collect(self, benches=("alpha", "beta"), restricted=True, nominal=None):
        configuration = margins.Configuration(self.config)
        corners = ["tt", "ss"]
        loads = (margins.DOUBLE,) if nominal else margins.LOADS
        runs = margins.plan(configuration, list(benches), corners, loads)
        results, outside, errors, statuses = margins.collect(configuration, list(benches), corners, self.runs, runs,
                                                             nominal, restricted)
        text, failed = margins.render(configuration, list(benches), corners, results, outside, errors, statuses,
                                      ["# test"], nominal, restricted)
        return {result.row.name: result for result in results}, text, failed

    def report(self, *extra):
        out = self.path("report.md")
        command = [sys.executable, TOOL, "report", "--config", self.config, "--corners", "tt ss",
                   "--directory", self.runs, "--out", out, "--command", "make wires2x"] + list(extra)
        done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
        text = read(out) if os.path.exists(out) else ""
        return done.returncode, text, done.stderr


class Margins(Project):
    def test_min_and_max_rows(self):
        self.full_set()
        results, _, failed = self.collect()
        self.assertFalse(failed)
        low, high = results["alpha_low"], results["alpha_high"]
        # min 4: 10 and 6 give 6 and 2, doubled 7 and 5 give 3 and 1
        self.assertEqual(low.worst(margins.NOMINAL), ("ss", 6, 2))
        self.assertEqual(low.worst(margins.DOUBLE), ("ss", 5, 1))
        self.assertEqual(low.move(), -1)
        # max 8: 3 and 5 give 5 and 3, doubled 5 and 9 give 3 and -1
        self.assertEqual(high.worst(margins.NOMINAL), ("ss", 5, 3))
        self.assertEqual(high.worst(margins.DOUBLE), ("ss", 9, -1))
        self.assertEqual(high.move(), -4)

    def test_two_sided_row_takes_the_nearer_limit(self):
        self.full_set()
        results, _, _ = self.collect()
        window = results["beta_window"]
        self.assertEqual(window.corners, ["tt"])
        self.assertEqual(window.worst(margins.NOMINAL), ("tt", 2.5, 0.5))
        self.assertEqual(window.worst(margins.DOUBLE), ("tt", 3.5, -0.5))

    def test_worse_corner_in_both_orders(self):
        row = margins.Row({"name": "r", "figure": "b.f", "max": 10}, "test")
        first = [("tt", 4, row.margin(4)), ("ss", 7, row.margin(7))]
        self.assertEqual(margins.worst(first)[0], "ss")
        self.assertEqual(margins.worst(list(reversed(first)))[0], "ss")
        second = [("tt", 7, row.margin(7)), ("ss", 4, row.margin(4))]
        self.assertEqual(margins.worst(second)[0], "tt")
        self.assertEqual(margins.worst(list(reversed(second)))[0], "tt")

    def test_failing_rows_come_first_and_stretch_is_marked(self):
        self.full_set()
        _, text, _ = self.collect()
        first = text.split("## Rows that miss a limit with doubled wire loads")[1].split("##")[0]
        self.assertIn("| alpha_high |", first)
        self.assertIn("| beta_window |", first)
        self.assertIn("| beta_stretch (stretch) |", first)
        self.assertNotIn("alpha_low", first)
        self.assertIn("| alpha_high | at most 8 | ps | 5 (ss) | 9 (ss) | 3 | -1 | -4 |", text)

    def test_row_outside_the_corners_and_row_without_bench(self):
        self.full_set()
        results, text, failed = self.collect(restricted=False)
        self.assertTrue(failed)
        self.assertIn("the configuration has no bench gamma", results["gamma_row"].missing[0][2])


class Missing(Project):
    def test_missing_figure_fails(self):
        self.full_set(skip={((margins.DOUBLE, "alpha", "ss"), "alpha_high")})
        results, text, failed = self.collect()
        self.assertTrue(failed)
        self.assertFalse(results["alpha_high"].complete())
        self.assertIn("| alpha_high | ss | doubled |", text)

    def test_incomplete_row_that_misses_is_still_listed_first(self):
        self.full_set(skip={((margins.DOUBLE, "alpha", "tt"), "alpha_high")})
        _, text, failed = self.collect()
        self.assertTrue(failed)
        first = text.split("## Rows that miss a limit with doubled wire loads")[1].split("##")[0]
        self.assertIn("| alpha_high (incomplete) | at most 8 | ps | 5 (ss) | 9 (ss) | 3 | -1 | -4 |", first)

    def test_missing_run_fails_with_its_reason(self):
        self.full_set(skip={(margins.DOUBLE, "beta", "tt")})
        results, text, failed = self.collect()
        self.assertTrue(failed)
        self.assertIn("left no status", results["beta_window"].missing[0][2])

    def test_unmeasured_row_gives_the_console_reason(self):
        self.full_set(skip={(margins.DOUBLE, "alpha", "tt")})
        self.result(margins.DOUBLE, "alpha", "tt", [("alpha_low", 7)], exit_code=1,
                    log_text="row alpha_high, not measured: the command exited with 1\n")
        results, _, failed = self.collect()
        self.assertTrue(failed)
        self.assertIn("signoff sim exited 1: row alpha_high, not measured", results["alpha_high"].missing[0][2])

    def test_garbled_values_file_fails(self):
        self.full_set()
        self.write(os.path.join(margins.run_path(self.runs, margins.DOUBLE, "alpha", "tt"), "spec", "values.csv"),
                   "row,where,value,unit,netlist\nalpha_low,tt cwire=3e-16,seven,ps,schematic\n")
        results, text, failed = self.collect()
        self.assertTrue(failed)
        self.assertIn("unreadable: double:", text)
        self.assertFalse(results["alpha_low"].complete())

    def test_wrong_header_fails(self):
        path = self.write("values.csv", "name,value\nalpha_low,7\n")
        with self.assertRaisesRegex(margins.Failure, "header"):
            margins.read_values(path)

    def test_short_record_fails(self):
        path = self.write("values.csv", "row,where,value,unit,netlist\nalpha_low,tt\n")
        with self.assertRaisesRegex(margins.Failure, "fields"):
            margins.read_values(path)

    def test_doubled_run_at_another_load_is_not_taken(self):
        self.full_set()
        base = margins.run_path(self.runs, margins.DOUBLE, "alpha", "tt")
        self.write(os.path.join(base, "spec", "values.csv"),
                   "row,where,value,unit,netlist\nalpha_low,tt cwire=4.5e-16,7,ps,schematic\n"
                   "alpha_high,tt cwire=4.5e-16,5,ps,schematic\n")
        results, _, failed = self.collect()
        self.assertTrue(failed)
        self.assertFalse(results["alpha_low"].complete())


class Nominal(Project):
    def test_nominal_from_a_signoff_run(self):
        self.full_set()
        path = self.write("signoff/spec/values.csv", "row,where,value,unit,netlist\n"
                          "alpha_low,tt,11,ps,schematic\nalpha_low,ss,8,ps,schematic\n"
                          "alpha_high,tt,2,ps,schematic\nalpha_high,ss,2,ps,schematic\n")
        results, text, failed = self.collect(benches=("alpha",), nominal=path)
        self.assertFalse(failed)
        self.assertEqual(results["alpha_low"].worst(margins.NOMINAL), ("ss", 8, 4))
        self.assertEqual(results["alpha_low"].move(), -3)
        self.assertIn("were not made here", text)

    def test_nominal_at_a_crossing_is_not_taken(self):
        self.full_set()
        path = self.write("crossing/spec/values.csv", "row,where,value,unit,netlist\n"
                          "alpha_low,tt temp=-40.0,11,ps,schematic\nalpha_low,ss,8,ps,schematic\n"
                          "alpha_high,tt,2,ps,schematic\nalpha_high,ss,2,ps,schematic\n")
        results, _, failed = self.collect(benches=("alpha",), nominal=path)
        self.assertTrue(failed)
        self.assertIn(("tt", margins.NOMINAL, "no figure in %s" % path), results["alpha_low"].missing)

    def test_nominal_folder_with_conflicting_files_fails(self):
        self.full_set()
        self.write("sims/a/spec/values.csv", "row,where,value,unit,netlist\nalpha_low,tt,11,ps,schematic\n")
        self.write("sims/b/spec/values.csv", "row,where,value,unit,netlist\nalpha_low,tt,12,ps,schematic\n")
        results, _, failed = self.collect(benches=("alpha",), nominal=self.path("sims"))
        self.assertTrue(failed)
        self.assertIn(("tt", margins.NOMINAL, "two values files give different figures"),
                      results["alpha_low"].missing)

    def test_missing_nominal_path_fails(self):
        self.full_set()
        _, text, failed = self.collect(benches=("alpha",), nominal=self.path("absent.csv"))
        self.assertTrue(failed)
        self.assertIn("no such file or folder", text)


class Plan(Project):
    def test_benches_come_from_the_includes_and_rows_set_the_corners(self):
        configuration = margins.Configuration(self.config)
        self.assertEqual(configuration.benches, ["alpha", "beta"])
        runs = margins.plan(configuration, ["alpha", "beta"], ["tt", "ss"], (margins.DOUBLE,))
        self.assertEqual(runs, [(margins.DOUBLE, "alpha", "tt"), (margins.DOUBLE, "alpha", "ss"),
                                (margins.DOUBLE, "beta", "tt"), (margins.DOUBLE, "beta", "ss")])
        one_corner = margins.plan(configuration, ["alpha"], ["ss"], margins.LOADS)
        self.assertEqual(one_corner, [(margins.NOMINAL, "alpha", "ss"), (margins.DOUBLE, "alpha", "ss")])

    def test_bench_whose_rows_hold_at_one_corner_runs_there_alone(self):
        self.write("limits.toml", LIMITS.replace('max = 2\nstretch = true', 'max = 2\nstretch = true\ncorners = ["tt"]'))
        configuration = margins.Configuration(self.config)
        runs = margins.plan(configuration, ["beta"], ["tt", "ss"], (margins.DOUBLE,))
        self.assertEqual(runs, [(margins.DOUBLE, "beta", "tt")])

    def test_unknown_bench_or_corner_fails(self):
        configuration = margins.Configuration(self.config)
        with self.assertRaisesRegex(margins.Failure, "no bench delta"):
            margins.select_benches(configuration, ["delta"])
        with self.assertRaises(margins.Failure):
            margins.select_corners(configuration, ["ff"])

    def test_doubled_load_is_twice_the_corner_setting(self):
        configuration = margins.Configuration(self.config)
        self.assertAlmostEqual(configuration.doubled("ss"), 0.3e-15, delta=1e-30)


class Command(Project):
    def test_report_says_it_is_generated_and_fails_on_a_missing_figure(self):
        self.full_set(skip={(margins.DOUBLE, "alpha", "ss")})
        code, text, _ = self.report("--benches", "alpha beta")
        self.assertEqual(code, 1)
        self.assertTrue(text.startswith("# Margins with doubled wire loads\n\nGenerated by `make wires2x` from commit"))
        self.assertIn("no figure", text)

    def test_report_passes_with_every_figure(self):
        self.full_set()
        code, text, _ = self.report("--benches", "alpha beta")
        self.assertEqual(code, 0, text)
        self.assertIn("Every row has a figure", text)

    def test_run_records_exit_and_cpu_time(self):
        fake = self.write("fake_signoff", """\
            #!/bin/sh
            # writes a values file into the folder after --out and exits 1, as signoff sim does for a missed row
            while [ "$1" != "--out" ]; do shift; done
            mkdir -p "$2/spec"
            printf 'row,where,value,unit,netlist\\nalpha_low,tt cwire=3e-16,7,ps,schematic\\n' > "$2/spec/values.csv"
            # a grandchild that burns 0.4 s of CPU, which the status must count
            python3 -c "import time
            while time.process_time() < 0.4: pass"
            exit 1
            """)
        os.chmod(fake, 0o755)
        done = subprocess.run([sys.executable, TOOL, "run", "--config", self.config, "--signoff", fake,
                               "--directory", self.runs, "--bench", "alpha", "--corner", "tt", "--load", "double"],
                              capture_output=True, text=True, cwd=ROOT)
        self.assertEqual(done.returncode, 0, done.stderr)
        base = margins.run_path(self.runs, margins.DOUBLE, "alpha", "tt")
        status = json.loads(read(base + ".json"))
        self.assertEqual(status["exit"], 1)
        self.assertIn("cwire=3e-16", status["command"])
        self.assertGreaterEqual(status["cpu_seconds"], 0.4)
        self.assertLess(status["cpu_seconds"], 2.0)
        self.assertGreaterEqual(status["wall_seconds"], 0.4)
        self.assertTrue(os.path.exists(os.path.join(base, "spec", "values.csv")))

    def test_run_without_signoff_is_recorded_as_failed(self):
        done = subprocess.run([sys.executable, TOOL, "run", "--config", self.config, "--signoff",
                               self.path("no_such_signoff"), "--directory", self.runs, "--bench", "alpha",
                               "--corner", "tt", "--load", "nominal"], capture_output=True, text=True, cwd=ROOT)
        self.assertEqual(done.returncode, 0, done.stderr)
        status = json.loads(read(margins.run_path(self.runs, margins.NOMINAL, "alpha", "tt") + ".json"))
        self.assertEqual(status["exit"], 127)

    def test_plan_lists_one_target_a_run(self):
        out = self.path("runs.mk")
        done = subprocess.run([sys.executable, TOOL, "plan", "--config", self.config, "--corners", "tt ss",
                               "--benches", "beta", "--directory", self.runs, "--out", out, "--signoff", "signoff"],
                              capture_output=True, text=True, cwd=ROOT)
        self.assertEqual(done.returncode, 0, done.stderr)
        text = read(out)
        self.assertEqual(text.count("run --config"), 4)
        self.assertIn("--bench beta --corner ss --load double", text)


if __name__ == "__main__":
    unittest.main()
