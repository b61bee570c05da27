import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools" / "area"))
import area

LEAF = """.subckt leaf a b vdd vss
Nsmall a b vss vss nmos_rvt nfin=4
Nwide a b vss vss nmos_rvt nfin=5
Nlong a b vdd vdd pmos_slvt nfin=2 l=40n
Cload a vss {2f*cscale}
Cwire a vss {cwire}
Rtop vdd a {100k*rscale}
Rleak a vss {10meg*rscale}
.ends
"""

TOP = """.subckt top a b vdd vss
Xone a b vdd vss leaf
Xtwo b a vdd vss leaf
Xtie vdd vss TIEHIx1_ASAP7_75t_R
Cbig a vss 4f
.ends
"""

FINGER = 0.054 * 0.162


class Area(unittest.TestCase):
    def cells(self, text):
        return area.parse(text.splitlines())

    def test_leaf_devices(self):
        cells = self.cells(LEAF)
        expected = FINGER + 2 * FINGER + 2 * FINGER + 1.0 + 200 * 0.04 * 0.1
        self.assertAlmostEqual(area.cell_area("leaf", cells, {}, {}), expected, places=9)

    def test_hierarchy_counts_each_instance(self):
        cells = self.cells(LEAF + TOP)
        kit = {"TIEHIx1_ASAP7_75t_R": 0.0437}
        leaf = area.cell_area("leaf", cells, kit, {})
        self.assertAlmostEqual(area.cell_area("top", cells, kit, {}), 2 * leaf + 0.0437 + 2.0, places=9)
        rows, devices, block = area.report("top", cells, kit)
        counts = {name: count for name, count, _, _ in rows}
        self.assertEqual(counts, {"leaf": 2, "top": 1, "TIEHIx1_ASAP7_75t_R": 1})
        self.assertAlmostEqual(devices, 2 * leaf + 0.0437 + 2.0, places=9)
        self.assertAlmostEqual(block, 2 * devices, places=9)

    def test_values(self):
        self.assertAlmostEqual(area.value("{1*31a*cscale}"), 31e-18)
        self.assertAlmostEqual(area.value("{100meg*rscale}"), 1e8)
        self.assertIsNone(area.value("{cwire}"))
        self.assertAlmostEqual(area.number("1.5k"), 1500.0)

    def test_garbled_input_fails(self):
        with self.assertRaises(area.Failure):
            self.cells(".subckt leaf a\nNone a a a a nmos_rvt nfin=1\n")
        with self.assertRaises(area.Failure):
            area.cell_area("top", self.cells(TOP), {}, {})
        with self.assertRaises(area.Failure):
            area.cell_area("bad", self.cells(".subckt bad a\nNone a a a a nmos_rvt l=20n\n.ends\n"), {}, {})
        with self.assertRaises(area.Failure):
            area.value("{2x*cscale}")

    def test_command_fails_on_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            lef = pathlib.Path(folder) / "cells.lef"
            lef.write_text("MACRO TIEHIx1_ASAP7_75t_R\n  SIZE 0.162 BY 0.27 ;\nEND\n")
            netlist = pathlib.Path(folder) / "leaf.sp"
            netlist.write_text(LEAF)
            self.assertEqual(area.main(["leaf", str(netlist), "--lef", str(lef)]), 0)
            self.assertEqual(area.main(["leaf", str(netlist) + ".missing", "--lef", str(lef)]), 1)
            self.assertEqual(area.main(["nothere", str(netlist), "--lef", str(lef)]), 1)


if __name__ == "__main__":
    unittest.main()
