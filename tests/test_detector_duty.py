import os
import re
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import detector  # noqa: E402


class Bench:
    vdd = 0.7

    def top(self, title):
        return [title]


def measured(deck, name):
    return float(re.search(rf"^meas tran {name} find \S+ at=([0-9.]+)p$", deck, re.M).group(1)) * 1e-12


def source(deck, name):
    """Times in s and levels of a logic output, as the deck drives it through its kit inverter."""
    text = re.search(rf"^V{name} {name}source 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    return [(float(t[:-1]) * 1e-12, 0 if level == "{vdd}" else 1) for t, level in zip(text[::2], text[1::2])]


class DutyCases(unittest.TestCase):
    cycle = 200e-12
    shifts = [2e-12, -2e-12, 1e-12, -1e-12]

    def deck(self, shifts=None):
        rest = {f"xintegrator.{node}": 0.3 for node in detector.RESTING}
        return detector.detector_deck(Bench(), "duty", self.cycle, 0, 2, 2, 0, rest, search=True,
                                      cases=self.shifts if shifts is None else shifts)

    def test_clock_shifts_each_fall(self):
        rises, falls, _ = detector.clock(self.cycle, 3, shifts=[0.0, 2e-12, -1e-12])
        self.assertAlmostEqual(falls[0] - rises[0], 100e-12)
        self.assertAlmostEqual(falls[1] - rises[1], 102e-12)
        self.assertAlmostEqual(falls[2] - rises[2], 99e-12)
        self.assertAlmostEqual(rises[2] - rises[1], self.cycle)

    def test_cases_follow_the_search_a_slot_apart(self):
        deck = self.deck()
        self.assertEqual(len(re.findall(r"^echo case \d", deck, re.M)), 4)
        decided = [measured(deck, f"casedecided{index}") for index in range(4)]
        ends = [measured(deck, f"caseselectedend{index}") for index in range(4)]
        last_capture = max(t for t, _ in source(deck, "capture0"))
        self.assertGreater(ends[0], last_capture)
        slot = (detector.CASE_LEAD_CYCLES + 31 + detector.TAIL_CYCLES) * self.cycle
        for first, second in zip(decided, decided[1:]):
            self.assertAlmostEqual(second - first, slot, delta=1e-15)
        for end, decision in zip(ends, decided):
            self.assertAlmostEqual(decision - end, detector.TAIL_CYCLES * self.cycle - 10e-12, delta=1e-15)

    def test_duty_mode_and_select_after_the_search(self):
        deck = self.deck()
        self.assertNotRegex(deck, r"(?m)^Xmode\d 0 vdd mode\d TIE")
        first_start = measured(deck, "caseselectedstart0")
        mode0 = source(deck, "mode0")
        select1 = source(deck, "select1")
        # through the inverter a low source is a high output: mode 2 becomes mode 1, select 0 becomes 2
        self.assertEqual(mode0[0][1], 0)
        self.assertEqual(mode0[-1][1], 1)
        self.assertEqual(select1[-1][1], 1)
        self.assertLess(mode0[-1][0], first_start)
        self.assertGreater(mode0[-1][0], max(t for t, _ in source(deck, "capture0")))

    def test_each_case_strobes_once_after_its_frames(self):
        deck = self.deck()
        strobe = [t for t, level in source(deck, "strobe") if level]
        ends = [measured(deck, f"casemeanend{index}") for index in range(4)]
        for end in ends:
            self.assertTrue(any(end < t < end + 40e-12 for t in strobe))

    def test_cases_need_a_search(self):
        rest = {f"xintegrator.{node}": 0.3 for node in detector.RESTING}
        with self.assertRaises(detector.BenchError):
            detector.detector_deck(Bench(), "duty", self.cycle, 2, 1, 2, 32, rest, cases=[2e-12])


if __name__ == "__main__":
    unittest.main()
