import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "noise"))
import noise  # noqa: E402

PERIOD = 800e-12
BAND = noise.BAND_HIGH - noise.BAND_LOW
GRID = noise.frequency_grid()


def written(case, text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(text)
    handle.close()
    case.addCleanup(os.remove, handle.name)
    return handle.name


def flat(value):
    return lambda f: value


def noise_log(states, grid=(1e6, 1e7, 1e8, 1e9)):
    lines = ["Circuit: noise", "frequency " + " ".join("%g" % f for f in grid)]
    for name, densities in states.items():
        lines.append("noise %s %s" % (name, " ".join("%g" % math.sqrt(d) for d in densities)))
    lines.append("done")
    return "\n".join(lines) + "\n"


class Waveforms(unittest.TestCase):
    def test_columns_by_vector_name(self):
        path = written(self, " time v(a) v(xline.b)\n0 0 1\n1e-12 0.5 0.25\n")
        waves = noise.read_waveforms(path)
        self.assertEqual(waves["a"], [0.0, 0.5])
        self.assertEqual(waves["xline.b"], [1.0, 0.25])
        self.assertEqual(waves["time"], [0.0, 1e-12])

    def test_garbled_value_fails(self):
        with self.assertRaises(noise.Failure):
            noise.read_waveforms(written(self, " time v(a)\n0 0\n1e-12 abc\n"))

    def test_short_row_fails(self):
        with self.assertRaises(noise.Failure):
            noise.read_waveforms(written(self, " time v(a) v(b)\n0 0 0\n1e-12 1\n"))

    def test_backwards_time_fails(self):
        with self.assertRaises(noise.Failure):
            noise.read_waveforms(written(self, " time v(a)\n2e-12 0\n1e-12 1\n"))

    def test_missing_file_fails(self):
        with self.assertRaises(noise.Failure):
            noise.read_waveforms("/nonexistent/clean.txt")


class Crossings(unittest.TestCase):
    def setUp(self):
        # a 1 GHz sine from 0 V to 0.7 V, sampled every 1 ps
        self.time = [i * 1e-12 for i in range(3001)]
        self.values = [0.35 - 0.35 * math.cos(2 * math.pi * 1e9 * t) for t in self.time]

    def test_rising_and_falling_at_the_quarter_periods(self):
        rising = noise.crossings(self.time, self.values, 0.35, 1)
        falling = noise.crossings(self.time, self.values, 0.35, -1)
        for found, expected in ((rising, [250e-12, 1250e-12, 2250e-12]), (falling, [750e-12, 1750e-12, 2750e-12])):
            self.assertEqual(len(found), 3)
            for time, target in zip(found, expected):
                self.assertAlmostEqual(time, target, delta=0.01e-12)

    def test_after_and_nearest_pick_the_right_edge(self):
        edges = noise.Edges({"time": self.time, "a": self.values}, 0.35)
        self.assertAlmostEqual(edges.after("a", -1, 800e-12), 1750e-12, delta=0.01e-12)
        self.assertAlmostEqual(edges.nearest("a", 1, 1240e-12), 1250e-12, delta=0.01e-12)
        with self.assertRaises(noise.Failure):
            edges.nearest("a", 1, 1750e-12)
        with self.assertRaises(noise.Failure):
            edges.after("a", 1, 2500e-12)

    def test_value_between_samples(self):
        self.assertAlmostEqual(noise.value_at([0, 1e-12], [0.0, 0.7], 0.25e-12), 0.175)
        with self.assertRaises(noise.Failure):
            noise.value_at([0, 1e-12], [0.0, 0.7], 2e-12)


class Sampling(unittest.TestCase):
    def test_three_kicks_around_a_stage(self):
        times, low, high = noise.sample_times(0.0, 100e-12, 3)
        for found, expected in zip(times + [low, high], [-20e-12, 50e-12, 140e-12, -75e-12, 200e-12]):
            self.assertAlmostEqual(found, expected, delta=1e-18)

    def test_trapezoid_of_a_triangle(self):
        weights = noise.trapezoid_weights([1.0, 2.0, 3.0], 0.0, 4.0)
        self.assertEqual(weights, [1.0, 1.0, 1.0])
        self.assertAlmostEqual(sum(w * g for w, g in zip(weights, [1.0, 2.0, 1.0])), 4.0)

    def test_kicks_out_of_order_fail(self):
        with self.assertRaises(noise.Failure):
            noise.trapezoid_weights([2.0, 1.0], 0.0, 4.0)

    def test_same_parity_for_longer_reach(self):
        values = ["own", "odd", "even"]
        self.assertEqual([noise.same_parity(values, offset) for offset in range(6)],
                         ["own", "odd", "even", "odd", "even", "odd"])


class Separation(unittest.TestCase):
    def test_line_kick_less_the_trim_kick_it_shares_a_launch_with(self):
        trim = dict(name="trim", kind="mid_rise", launch=1)
        line = dict(name="line", kind="stage_fall", launch=1)
        # the trim moves its own edge 1.0 ps, then 0.4 and 0.1 ps on the next two, which the last stands for
        trim_part = {2: 1.0, 3: 0.4, 4: 0.1, 5: 0.1, 6: 0.1, 7: 0.1, 8: 0.1}
        line_part = {5: 2.0, 6: 1.5, 7: 1.6, 8: 1.7}
        row = {"E%d" % tap: 1e-12 * (trim_part.get(tap, 0) + line_part.get(tap, 0)) for tap in range(1, 9)}
        row["fb"] = 1e-12 * (0.1 + 1.8)
        row["refs"] = 0.0
        measured = noise.measured_sensitivities([trim, line], {1: row})
        for found, expected in zip(measured["line"]["own"], [2.0, 1.5, 1.6, 1.7]):
            self.assertAlmostEqual(found, expected * 1e-12, delta=1e-18)
        self.assertAlmostEqual(measured["line"]["fb"], 1.8e-12, delta=1e-18)
        self.assertEqual([round(value * 1e12, 6) for value in measured["trim"]["reach"]], [1.0, 0.4, 0.1])


def launch_row(values, fb=0.0, refs=0.0):
    row = {"E%d" % tap: value for tap, value in zip(range(1, 9), values)}
    row.update(fb=fb, refs=refs)
    return row


class EdgeToEdge(unittest.TestCase):
    RATIO = -0.4

    def test_uniform_shift_keeps_its_value(self):
        shifts = {1: launch_row([0.0] * 8), 2: launch_row([1e-12] * 8), 3: launch_row([1e-12] * 8)}
        own = noise.tap_shifts(shifts, self.RATIO)
        for tap in range(1, 9):
            self.assertAlmostEqual(own[3]["E%d" % tap], 1e-12, delta=1e-21)
        # the first shifted edge follows an unshifted one, which lowers it by (1 - c) in the same way
        self.assertAlmostEqual(own[2]["E1"], 1e-12 / (1 - self.RATIO), delta=1e-21)

    def test_lone_edge_carries_the_sum_of_what_it_passes_on(self):
        lone = [0.0, 0.0, 1e-12] + [1e-12 * self.RATIO ** k for k in range(1, 6)]
        own = noise.tap_shifts({1: launch_row(lone)}, self.RATIO)
        self.assertAlmostEqual(own[1]["E3"], 1e-12 / (1 - self.RATIO), delta=1e-21)
        for tap in (1, 2, 4, 5, 6, 7, 8):
            self.assertAlmostEqual(own[1]["E%d" % tap], 0.0, delta=1e-21)

    def test_ratio_from_the_wrap_edges(self):
        shifts = {n: launch_row([0.0] * 8) for n in range(10, 14)}
        shifts[10]["E8"], shifts[11]["E1"] = 1e-12, -0.40e-12
        shifts[12]["E8"], shifts[13]["E1"] = -2e-12, 0.76e-12
        self.assertAlmostEqual(noise.clock_isi(shifts), -0.39, delta=1e-9)

    def test_ratios_that_disagree_fail(self):
        shifts = {n: launch_row([0.0] * 8) for n in range(10, 14)}
        shifts[10]["E8"], shifts[11]["E1"] = 1e-12, -0.40e-12
        shifts[12]["E8"], shifts[13]["E1"] = 1e-12, -0.10e-12
        with self.assertRaises(noise.Failure):
            noise.clock_isi(shifts)

    def test_unmoved_edge_gives_no_ratio(self):
        shifts = {n: launch_row([0.0] * 8) for n in range(10, 14)}
        with self.assertRaises(noise.Failure):
            noise.clock_isi(shifts)


class Combination(unittest.TestCase):
    def test_white_noise_through_a_flat_isf(self):
        # a white current of one-sided density S over a window W, with sensitivity G, moves each launch by
        # a variance of S W G^2 / 2; once a period that is a white sequence of one-sided density 2 var T
        density, width, sensitivity = 1e-23, 100e-12, 5e4
        variance = density * width * sensitivity ** 2 / 2
        expected = math.sqrt(2 * variance * PERIOD * BAND)
        windows = [(width, sensitivity, 0.0, density, flat(0.0))]
        values = [noise.cyclic_spectrum(windows, f, 0.0, 0j, PERIOD) for f in GRID]
        rms, shares = noise.jitter({"stage": values}, GRID)
        self.assertAlmostEqual(rms / expected, 1.0, delta=1e-6)
        self.assertAlmostEqual(expected, 0.4450e-12, delta=0.0001e-12)
        self.assertEqual(shares, {"stage": 1.0})

    def test_white_noise_split_over_two_windows_adds_in_power(self):
        density, sensitivity = 1e-23, 5e4
        whole = [(100e-12, sensitivity, 0.0, density, flat(0.0))]
        halves = 2 * [(50e-12, sensitivity, 0.0, density, flat(0.0))]
        self.assertAlmostEqual(noise.cyclic_spectrum(halves, 1e7, 0.0, 0j, PERIOD) /
                               noise.cyclic_spectrum(whole, 1e7, 0.0, 0j, PERIOD), 1.0, delta=1e-12)

    def test_flicker_adds_in_amplitude_over_the_window(self):
        corner, width, sensitivity = 1e-17, 100e-12, 5e4
        windows = 2 * [(width / 2, sensitivity, 0.0, 0.0, lambda f: corner / f)]
        values = [noise.cyclic_spectrum(windows, f, 0.0, 0j, PERIOD) for f in GRID]
        rms, _ = noise.jitter({"stage": values}, GRID)
        expected = width * sensitivity * math.sqrt(corner * math.log(noise.BAND_HIGH / noise.BAND_LOW))
        self.assertAlmostEqual(rms / expected, 1.0, delta=1e-4)

    def test_loop_transfer_at_its_corner(self):
        corner = 2 * math.pi * 20e6
        self.assertAlmostEqual(abs(noise.loop_transfer(20e6, corner)), 1 / math.sqrt(2), delta=1e-12)
        self.assertAlmostEqual(abs(noise.loop_transfer(1e3, corner)), 1.0, delta=1e-6)

    def test_bias_noise_seen_alike_by_output_and_loop_is_high_passed(self):
        corner = 2 * math.pi * 20e6
        rho, gain_e = 0.6, 2e-7
        for f in (1e6, 20e6, 100e6):
            value = noise.stationary_spectrum(rho * gain_e, gain_e, 1e-24, flat(0.0), f, rho,
                                              noise.loop_transfer(f, corner))
            expected = (rho * gain_e) ** 2 * 1e-24 * f ** 2 / (f ** 2 + 20e6 ** 2)
            self.assertAlmostEqual(value / expected, 1.0, delta=1e-9)

    def test_vctrl_current_is_integrated_and_low_passed(self):
        gain_u, density, corner = 2e3, 1e-24, 2 * math.pi * 20e6
        values = [noise.integrating_spectrum(gain_u, density, f, corner) for f in GRID]
        rms, _ = noise.jitter({"pump": values}, GRID)
        # integral of 1 / ((2 pi f)^2 + w^2) df is atan(2 pi f / w) / (2 pi w)
        exact = gain_u ** 2 * density / (2 * math.pi * corner) * (
            math.atan(2 * math.pi * noise.BAND_HIGH / corner) - math.atan(2 * math.pi * noise.BAND_LOW / corner))
        self.assertAlmostEqual(rms / math.sqrt(exact), 1.0, delta=1e-3)

    def test_phase_noise_of_a_known_jitter_density(self):
        self.assertAlmostEqual(noise.phase_noise_dbc(1e-30, 5e9), -93.07, delta=0.01)


class Shares(unittest.TestCase):
    def test_unequal_sources_in_both_orders(self):
        grid = [1e6, 1e8]
        for order in (("line", "trims"), ("trims", "line")):
            sources = {name: [2e-30, 2e-30] if name == "line" else [1e-30, 1e-30] for name in order}
            rms, shares = noise.jitter(sources, grid)
            self.assertAlmostEqual(shares["line"], 2 / 3, delta=1e-12)
            self.assertAlmostEqual(rms, math.sqrt(3e-30 * (1e8 - 1e6)), delta=1e-20)
            self.assertEqual(noise.largest(shares), "line")
            groups = noise.group_shares(shares, {"line": "line", "trims": "trims"})
            self.assertAlmostEqual(groups["trims"], 1 / 3, delta=1e-12)
            self.assertEqual(groups["pump"], 0.0)
            self.assertEqual(noise.largest(groups), "line")

    def test_zero_noise_fails(self):
        with self.assertRaises(noise.Failure):
            noise.jitter({"line": [0.0, 0.0]}, [1e6, 1e8])


class NoiseLogs(unittest.TestCase):
    def test_densities_are_squared_amplitudes(self):
        frequency, spectra, currents = noise.read_noise([("noise_stage.log", noise_log(
            {"kick0": [4e-24, 2e-24, 1e-24, 1e-24]}) + "current pump_up -4.5e-05\n")])
        self.assertEqual(frequency, [1e6, 1e7, 1e8, 1e9])
        for found, expected in zip(spectra["kick0"], [4e-24, 2e-24, 1e-24, 1e-24]):
            self.assertAlmostEqual(found / expected, 1.0, delta=1e-5)
        self.assertEqual(currents["pump_up"], -4.5e-05)

    def test_white_and_flicker_parts(self):
        frequency, spectra, _ = noise.read_noise([("log", noise_log({"s": [11e-24, 2e-24, 1e-24, 1e-24]}))])
        white, flicker = noise.split_noise(frequency, spectra["s"])
        self.assertAlmostEqual(white / 1e-24, 1.0, delta=1e-5)
        self.assertAlmostEqual(flicker(1e6) / 10e-24, 1.0, delta=1e-5)
        self.assertAlmostEqual(flicker(1e7) / 1e-24, 1.0, delta=1e-4)
        self.assertEqual(flicker(1e8), 0.0)

    def test_white_part_ignores_a_rise_towards_1_ghz(self):
        frequency, spectra, _ = noise.read_noise([("log", noise_log({"s": [3e-24, 2e-24, 1e-24, 4e-24]}))])
        white, _ = noise.split_noise(frequency, spectra["s"])
        self.assertAlmostEqual(white / 1e-24, 1.0, delta=1e-5)

    def test_garbled_value_fails(self):
        text = noise_log({"s": [1e-24] * 4}).replace("noise s ", "noise s 1e-12x ")
        with self.assertRaises(noise.Failure):
            noise.read_noise([("log", text)])

    def test_missing_frequency_grid_fails(self):
        text = "\n".join(line for line in noise_log({"s": [1e-24] * 4}).splitlines() if not line.startswith("freq"))
        with self.assertRaises(noise.Failure):
            noise.read_noise([("log", text)])

    def test_short_spectrum_fails(self):
        with self.assertRaises(noise.Failure):
            noise.read_noise([("log", noise_log({"s": [1e-24] * 3}))])

    def test_grid_short_of_the_white_frequency_fails(self):
        with self.assertRaises(noise.Failure):
            noise.read_noise([("log", noise_log({"s": [1e-24] * 3}, grid=(1e6, 1e7, 1e8)))])

    def test_negative_density_fails(self):
        text = noise_log({"s": [1e-24] * 4}).replace("noise s 1e-12", "noise s -1e-12")
        with self.assertRaises(noise.Failure):
            noise.read_noise([("log", text)])


def synthetic_launches(count=15):
    """Crossing times of a line that moves 100 ps a tap, with 60 ps from tap to trim output and
    25 ps a stage after it, one launch every period."""
    launches = [None]
    for n in range(1, count):
        start = n * PERIOD
        times = {"ref": start, "line_in": start + 10e-12, "copy": start + 10e-12, "tap0": start + 90e-12,
                 "copy_tap": start + 90e-12, "middle": start + 110e-12, "refs": start + 130e-12}
        for tap in range(1, 9):
            times["tap%d" % tap] = start + 90e-12 + tap * 100e-12
            times["mid%d" % tap] = times["tap%d" % tap] + 30e-12
            times["edge%d" % tap] = times["tap%d" % tap] + 60e-12
            for step, name in enumerate(("select", "combined", "shared", "clock"), 1):
                times["%s%d" % (name, tap)] = times["edge%d" % tap] + step * 25e-12
        times["fb"] = times["tap8"] + 40e-12
        launches.append(times)
    return launches


class Plan(unittest.TestCase):
    def setUp(self):
        self.kicks = noise.plan_kicks(synthetic_launches())

    def test_every_edge_of_a_launch_has_one_owner(self):
        for launch in range(1, 9):
            owners = {}
            for kick in self.kicks:
                if kick["launch"] != launch:
                    continue
                if kick["kind"] in ("trim_out", "select", "combiner", "shared", "clock"):
                    edges = [kick["edge"]]
                elif kick["kind"] in ("mid_rise", "mid_fall"):
                    first = 2 if kick["kind"] == "mid_rise" else 1
                    line = next(other for other in self.kicks if other["launch"] == launch
                                and other["kind"].startswith("stage"))
                    edges = list(range(first, 5 if line["kind"] == "stage_fall" else 6))
                elif kick["kind"].startswith("stage"):
                    edges = list(range(5 if kick["kind"] == "stage_fall" else 6, 9))
                else:
                    continue
                for edge in edges:
                    self.assertNotIn(edge, owners, "launch %d edge %d" % (launch, edge))
                    owners[edge] = kick["name"]

    def test_one_reference_side_kick_a_launch_and_one_at_twice_the_charge(self):
        side = [kick for kick in self.kicks if kick["kind"] in ("copy_tap", "middle", "copy", "refs")]
        self.assertEqual(sorted(kick["launch"] for kick in side), list(range(1, 9)))
        checks = [kick for kick in side if kick.get("check")]
        self.assertEqual(len(checks), 1)
        twin = [kick for kick in side if kick["kind"] == checks[0]["kind"] and kick["sample"] == checks[0]["sample"]]
        self.assertEqual(sorted(kick["charge"] for kick in twin), [checks[0]["charge"] / 2, checks[0]["charge"]])

    def test_pulses_last_one_period_and_kicks_sit_inside_their_windows(self):
        for kick in self.kicks:
            if "current" in kick:
                self.assertAlmostEqual(kick["stop"] - kick["start"], PERIOD, delta=1e-18)
            elif "low" in kick:
                self.assertTrue(kick["low"] < kick["time"] < kick["high"])


class Commands(unittest.TestCase):
    def test_missing_plan_fails(self):
        with open(os.devnull, "w") as quiet:
            stderr, sys.stderr = sys.stderr, quiet
            try:
                code = noise.main(["combine", "--plan", "/nonexistent/plan.json", "--kicked", "kicked.txt",
                                   "--noise", "noise_stage.log", "--pfd", "pfd.log", "--vdd", "0.665",
                                   "--table", os.devnull])
            finally:
                sys.stderr = stderr
        self.assertEqual(code, 1)

    def test_missing_sweep_fails(self):
        with open(os.devnull, "w") as quiet:
            stderr, sys.stderr = sys.stderr, quiet
            try:
                code = noise.main(["retarget", "--directory", "/nonexistent", "--vdd", "0.665", "--period", "8e-10",
                                   "--band", "2", "--vctrl", "0.4", "--lock-log", "lock.log"])
            finally:
                sys.stderr = stderr
        self.assertEqual(code, 1)


class Retarget(unittest.TestCase):
    def test_vctrl_for_one_period_on_a_scaled_row(self):
        points = [0.3, 0.4, 0.5]
        row = [900e-12, 800e-12, 700e-12]
        # the line runs 5% slower than the sweep's chain, so it needs the chain's 762 ps
        found = noise.retarget(points, row, 0.4, 840e-12, 800e-12)
        self.assertAlmostEqual(found, 0.4 + (800 - 800 / 1.05) / 1000, delta=1e-9)

    def test_row_that_never_reaches_the_period_fails(self):
        with self.assertRaises(noise.Failure):
            noise.retarget([0.3, 0.4, 0.5], [900e-12, 880e-12, 860e-12], 0.4, 700e-12, 800e-12)


if __name__ == "__main__":
    unittest.main()
