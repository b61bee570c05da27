import os
import statistics
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import detector  # noqa: E402

CELL = ".subckt cycle_integrator a b vdd vss\n%s.ends\n.subckt other a\nNkeep a a a a nmos_rvt nfin=4\n.ends\n"


class Mismatch(unittest.TestCase):
    def netlist(self, body):
        handle = tempfile.NamedTemporaryFile("w", suffix=".sp", delete=False)
        handle.write(CELL % body)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def shifts(self, body):
        return [float(line.split("delvtrand=")[1]) for line in body.splitlines() if "delvtrand=" in line]

    def test_every_finfet_and_only_the_cell(self):
        path = self.netlist("Na a b vss vss nmos_rvt nfin=4\nCa a vss 1f\nNb b a vdd vdd pmos_rvt nfin=16\n")
        name, body = detector.mismatched(path, "cycle_integrator", 3, 0.015)
        self.assertEqual(name, "cycle_integrator_s3")
        self.assertEqual(len(self.shifts(body)), 2)
        self.assertNotIn("Nkeep", body)
        self.assertIn(".subckt cycle_integrator_s3 a b vdd vss", body)

    def test_sigma_follows_the_fin_count(self):
        four = self.netlist("".join("Nm%d a b vss vss nmos_rvt nfin=4\n" % n for n in range(2000)))
        sixteen = self.netlist("".join("Nm%d a b vss vss nmos_rvt nfin=16\n" % n for n in range(2000)))
        wide = statistics.pstdev(self.shifts(detector.mismatched(four, "cycle_integrator", 1, 0.015)[1]))
        narrow = statistics.pstdev(self.shifts(detector.mismatched(sixteen, "cycle_integrator", 1, 0.015)[1]))
        self.assertAlmostEqual(wide, 0.0075, delta=0.0005)
        self.assertAlmostEqual(narrow, 0.00375, delta=0.00025)

    def test_seeds_repeat_and_differ(self):
        path = self.netlist("Na a b vss vss nmos_rvt nfin=4\nNb b a vdd vdd pmos_rvt nfin=16\n")
        first = detector.mismatched(path, "cycle_integrator", 5, 0.015)[1]
        self.assertEqual(first, detector.mismatched(path, "cycle_integrator", 5, 0.015)[1])
        self.assertNotEqual(first, detector.mismatched(path, "cycle_integrator", 6, 0.015)[1])

    def test_missing_cell_or_fin_count_fails(self):
        path = self.netlist("Na a b vss vss nmos_rvt\n")
        with self.assertRaises(detector.BenchError):
            detector.mismatched(path, "cycle_integrator", 1, 0.015)
        with self.assertRaises(detector.BenchError):
            detector.mismatched(path, "strongarm", 1, 0.015)


if __name__ == "__main__":
    unittest.main()
