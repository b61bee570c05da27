#!/usr/bin/env python3
"""Cycle detector benches, run as python3 benches/detector.py period|slow|duty|trim|model|mismatch."""

import math
import os
import random
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import detector_figures as figures  # noqa: E402

# range the logic sets from the band that the search keeps (3 - band / 4): bands 4, 2 and 8 at 5 GHz
# and 9, 5 and 14 at 3.5 GHz for tt, ss and ff, from the model bench's line delays at hold_fast
RANGES = {
    (5e9, "tt"): 2, (5e9, "ss"): 3, (5e9, "ff"): 1,
    (3.5e9, "tt"): 1, (3.5e9, "ss"): 2, (3.5e9, "ff"): 0,
}
EXCESS_PS = 0.3
DUTY_PS = 2.0
LEAD_CYCLES = 4
TAIL_CYCLES = 2
RAMP = 20e-12

# a previous decision is forced by a strobe on capacitors held PREVIOUS_MV apart, PREVIOUS_LEVEL
# below vdd, and the precharge that follows lasts 11 of the logic's 16 cycles of phase 0
PREVIOUS_MV = 60.0
PREVIOUS_LEVEL = 0.35
PREVIOUS_CYCLES = 12

# zero calibration strobes, one every three cycles at 5 GHz, with the logic's code update between
SEARCH_PERIOD = 600e-12
SEARCH_CAPTURE = 400e-12
SEARCH_RELEASE = 480e-12
SEARCH_ENABLE = 450e-12

# integrator nodes that the slot decks start from their resting levels, because a kick on nbias
# through the legs' drains at the start would take tens of ns to settle on its 2 pF
RESTING = ("sink", "lega", "legb", "legc", "legcstack", "common", "windowb", "resetselectedmid", "resetmeanmid")


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if value is None:
        raise BenchError(f"{name} is not set")
    return value


class Bench:
    def __init__(self):
        self.directory = env("SIGNOFF_DIR")
        self.header = env("SIGNOFF_HEADER")
        self.netlist = env("SIGNOFF_NETLIST")
        self.corner = env("SIGNOFF_CORNER")
        self.vdd = float(env("SIGNOFF_VDD"))
        self.vtsigma = float(env("SIGNOFF_VTSIGMA"))
        self.step = "2.5p"
        self.decks = 0
        os.chdir(self.directory)
        with open(".spiceinit", "w") as out:
            pdk = env("PDK_ROOT")
            out.write(f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")

    # ASAP7 can abort with exit code 0, so every deck ends on an echo of done
    def run(self, name, text, step=None):
        """Run one deck; decks without their own step share the bench's largest step.

        The kit cells can stall trap at ff and -40 C, and a deck that stalls runs again at half the
        step. The slot decks must all run at one step, because at 5 ps the integrated difference of
        one slot was 1.2 mV off and that of the next slot agreed only by chance, so only the first
        of them may halve it.
        """
        shared = step is None
        for attempt in range(2):
            used = self.step if shared else step
            with open(f"{name}.sp", "w") as out:
                out.write(text.replace("@MAXSTEP@", used))
            with open(f"{name}.log", "w") as log:
                subprocess.run(["ngspice", "-b", f"{name}.sp"], stdout=log, stderr=subprocess.STDOUT)
            log = open(f"{name}.log").read()
            stalled = re.search(r"too small|aborted", log) and attempt == 0 and "@MAXSTEP@" in text
            if not stalled:
                break
            if shared and self.decks:
                raise BenchError(f"{name} needs a smaller step than the decks before it, see {self.directory}/{name}.log")
            halved = f"{float(used[:-1]) / 2:g}p"
            if shared:
                self.step = halved
            else:
                step = halved
        if shared and "@MAXSTEP@" in text:
            self.decks += 1
        if re.search(r"^\s*error|too small|aborted|measure.*failed|failed!", log, re.I | re.M) or "\ndone\n" not in log:
            raise BenchError(f"ngspice did not finish {name} cleanly, see {self.directory}/{name}.log")
        return log

    @staticmethod
    def cpu():
        times = os.times()
        return times.children_user + times.children_system

    @staticmethod
    def values(log, tag):
        found = {}
        for line in log.splitlines():
            words = line.split()
            if len(words) >= 3 and words[0] == tag:
                try:
                    found[words[1]] = [float(x) for x in words[2:]]
                except ValueError:
                    raise BenchError(f"garbled line: {line}")
        return found

    def top(self, title):
        return [f"{title} at {self.corner}", f".include {self.header}", f".include {self.netlist}"]

    def nbias(self):
        deck = self.top("bias level") + [
            "Vdd vdd 0 {vdd}", "Xbias nbias vdd 0 bias",
            ".control", "op", "let level = v(nbias)", "echo level nbias $&level", "echo done", ".endc", ".end"]
        log = self.run("bias", "\n".join(deck) + "\n")
        level = self.values(log, "level").get("nbias")
        if not level:
            raise BenchError("no bias level")
        return level[0]

    def resting(self, range_code):
        """Levels of the integrator at rest, precharging with every window shut, by instance node."""
        deck = self.top("resting integrator") + [
            "Vdd vdd 0 {vdd}", "Xbias nbias vdd 0 bias",
            "Xlow 0 vdd low TIELOx1_ASAP7_75t_R", "Xhigh 0 vdd high TIEHIx1_ASAP7_75t_R",
            f"Xrange1 0 vdd range1 {tie(range_code >> 1 & 1)}", f"Xrange0 0 vdd range0 {tie(range_code & 1)}",
            "Xintegrator low low high low high low nbias range1 range0 selected mean vdd 0 cycle_integrator",
            ".options rshunt=1e10", ".control", "op"]
        for node in ("nbias",) + RESTING:
            name = node if node == "nbias" else f"xintegrator.{node}"
            deck += [f"let level = v({name})", f"echo level {name} $&level"]
        deck += ["echo done", ".endc", ".end"]
        found = self.values(self.run("resting", "\n".join(deck) + "\n"), "level")
        if len(found) != len(RESTING) + 1:
            raise BenchError("resting levels missing")
        return {name: values[0] for name, values in found.items()}


def tie(value):
    return f"{'TIEHIx1' if value else 'TIELOx1'}_ASAP7_75t_R"


def pwl(points):
    return "pwl(" + " ".join(f"{t * 1e12:.4f}p {'{vdd}' if level else 0}" for t, level in points) + ")"


def ramps(start, changes):
    points, level = [(0.0, start)], start
    for t, new in changes:
        if new != level:
            points += [(t - RAMP / 2, level), (t + RAMP / 2, new)]
            level = new
    return points


def clock(cycle, count, high_shift=None, long_cycle=None, excess=0.0, lead=LEAD_CYCLES):
    """Rise and fall times; long_cycle (0..3) is longer by excess, high_shift moves every fall."""
    rises, falls, t = [], [], 200e-12
    for n in range(count):
        length = cycle + (excess if long_cycle is not None and (n - lead) % 4 == long_cycle else 0)
        high = length / 2 + (high_shift or 0.0)
        rises.append(t)
        falls.append(t + high)
        t += length
    return rises, falls, t


def search_schedule(first_strobe):
    """Strobe, capture and enable times of the six steps of zero calibration."""
    steps = []
    for step in range(6):
        strobe = first_strobe + step * SEARCH_PERIOD
        steps.append({"bit": 5 - step, "strobe": strobe, "enable": strobe - SEARCH_PERIOD + SEARCH_ENABLE,
                      "capture": strobe + SEARCH_CAPTURE, "release": strobe + SEARCH_RELEASE})
    return steps


def detector_deck(bench, title, cycle, select, mode, range_code, code, rest, search=False, previous=None, **shape):
    """One slot of the whole detector: align, charge_selected, charge_mean, then the strobe.

    The logic's outputs change at the source's rise 3 of each frame, so behind the clock buffers
    they reach the detector a little ahead of rise 3, as the logic's own delay does. With search
    the slot is a zero-calibration slot followed by the six decisions of the search, each taken by
    kit flops into the offset code as the logic does. With previous (0 or 1) the slot follows a
    strobe on capacitors held PREVIOUS_MV apart that way, and that strobe stays high through the
    precharge and falls as the integration starts, as the logic's strobe does.
    """
    steps = []
    lead = LEAD_CYCLES + (PREVIOUS_CYCLES if previous is not None else 0)
    count = lead + 32 + TAIL_CYCLES
    if search:
        count += int(round(6 * SEARCH_PERIOD / cycle))
    rises, falls, stop = clock(cycle, count, lead=lead, **shape)
    frame = [rises[lead - 1], rises[lead + 15], rises[lead + 31]]
    strobes = [(frame[2], 1)]
    if previous is not None:
        strobes = [(rises[1], 1), (frame[0], 0), (frame[2], 1)]
    if search:
        steps = search_schedule(frame[2])
        strobes = []
        for step in steps:
            strobes += [(step["strobe"], 1), (step["strobe"] + SEARCH_PERIOD / 2, 0)]
    logic = {
        "align": (1, [(frame[0], 0)]),
        "resetb": (0, [(frame[0], 1)]) if previous is None else (1, [(rises[4], 0), (frame[0], 1)]),
        "charge_selected": (0, [(frame[0], 1), (frame[1], 0)]),
        "charge_mean": (0, [(frame[1], 1), (frame[2], 0)]),
        "strobe": (0, strobes),
    }
    if search:
        for step in steps:
            bit = step["bit"]
            logic[f"enable{bit}"] = (1, []) if bit == 5 else (0, [(step["enable"], 1)])
            logic[f"capture{bit}"] = (0, [(step["capture"], 1)])
            logic[f"pending{bit}"] = (1, [(step["release"], 0)])

    lines = bench.top(title) + ["Vdd vdd 0 {vdd}", "", "* clock through kit inverters and the output buffer"]
    edges = []
    for rise, fall in zip(rises, falls):
        edges += [(rise, 1), (fall, 0)]
    lines += [f"Vclock clocksource 0 {pwl(ramps(0, edges))}", "Rclock clocksource clockin 100",
              "Xclock1 0 vdd clockin clockmid INVx2_ASAP7_75t_R",
              "Xclock2 0 vdd clockmid combined INVx4_ASAP7_75t_R",
              "Xbuffer combined clk clkb vdd 0 output_buffer", "Cserializer clk 0 {20f*cscale}", "",
              "* logic outputs through kit inverters"]
    for name, (start, changes) in logic.items():
        lines += [f"V{name} {name}source 0 {pwl(ramps(1 - start, [(t, 1 - v) for t, v in changes]))}",
                  f"R{name} {name}source {name}in 100", f"X{name} 0 vdd {name}in {name} INVx1_ASAP7_75t_R"]

    lines += ["", "* static controls from tie cells"]
    ties = {"select1": select >> 1 & 1, "select0": select & 1, "mode1": mode >> 1 & 1, "mode0": mode & 1,
            "range1": range_code >> 1 & 1, "range0": range_code & 1}
    if not search:
        ties.update({f"offset{b}": code >> b & 1 for b in range(6)})
    for name, value in ties.items():
        lines.append(f"X{name} 0 vdd {name} {tie(value)}")

    if search:
        lines += ["", "* search as the logic runs it: each bit is set for its own step and then takes the",
                  "* complement of that step's decision",
                  "Xdecisionbuffer 0 vdd decisionb decisionbuffered INVx1_ASAP7_75t_R"]
        for bit in range(6):
            lines += [f"Xflop{bit} 0 vdd capture{bit} decisionbuffered kept{bit} DFFHQNx1_ASAP7_75t_R",
                      f"Xcode{bit} pending{bit} 0 vdd kept{bit} enable{bit} offset{bit} OA21x2_ASAP7_75t_R"]

    held = (bench.vdd, bench.vdd)
    if previous is not None:
        apart = (PREVIOUS_MV if previous else -PREVIOUS_MV) * 1e-3 / 2
        held = (bench.vdd - PREVIOUS_LEVEL - apart, bench.vdd - PREVIOUS_LEVEL + apart)

    lines += ["", "Xbias nbias vdd 0 bias",
              "Xwindow clk clkb align select1 select0 mode1 mode0 charge_selected charge_mean window "
              "steer_selected steer_selectedb steer_mean steer_meanb vdd 0 cycle_window",
              "Xintegrator window steer_selected steer_selectedb steer_mean steer_meanb resetb nbias range1 range0 "
              "selected mean vdd 0 cycle_integrator",
              "Xcompare strobe mean selected offset5 offset4 offset3 offset2 offset1 offset0 decision vdd 0 strongarm",
              "Xsynchronizer 0 vdd decision decisionb INVx1_ASAP7_75t_R", "",
              "* dynamic flops leave the operating point undefined, so the deck starts from set levels",
              f".ic v(selected)={held[0]:.6g} v(mean)={held[1]:.6g} "
              + " ".join(f"v({node})={value:.6g}" for node, value in rest.items()),
              ".options method=trap klu",
              ".control", "save v(selected) v(mean) v(decision) v(clk) v(strobe) v(window)"
              + ("" if not search else " " + " ".join(f"v(offset{b})" for b in range(6))),
              f"tran 0.5p {stop * 1e12:.0f}p 0 @MAXSTEP@ uic",
              f"meas tran selectedlevel find v(selected) at={(frame[2] - 10e-12) * 1e12:.1f}p",
              f"meas tran meanlevel find v(mean) at={(frame[2] - 10e-12) * 1e12:.1f}p",
              f"meas tran clockrise when v(clk)={bench.vdd / 2} rise=1 td={(frame[2] - 20e-12) * 1e12:.1f}p",
              f"meas tran strobed when v(strobe)={bench.vdd / 2} rise=1 td={(frame[2] - 100e-12) * 1e12:.1f}p"]
    if search:
        lines.append("let held = v(mean) - v(selected)")
        for step in steps:
            index = 5 - step["bit"]
            lines += [f"meas tran decided{index} find v(decision) at={(step['capture'] - 20e-12) * 1e12:.1f}p",
                      f"meas tran before{index} find held at={(step['strobe'] - 10e-12) * 1e12:.1f}p",
                      f"echo step {index} $&decided{index} $&before{index}"]
        for bit in range(6):
            lines += [f"meas tran code{bit} find v(offset{bit}) at={(stop - 20e-12) * 1e12:.1f}p",
                      f"echo bit {bit} $&code{bit}"]
    if previous is not None:
        lines += [f"meas tran earlier find v(decision) at={(frame[0] - 20e-12) * 1e12:.1f}p",
                  "echo previous $&earlier"]
    lines += [f"meas tran decided find v(decision) at={(stop - 20e-12) * 1e12:.1f}p",
              "echo slot $&selectedlevel $&meanlevel $&decided $&clockrise $&strobed",
              "set wr_singlescale", f"wrdata {title}.txt v(window) v(selected) v(mean)",
              "echo done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_wave(name, columns):
    rows = []
    for line in open(name):
        words = line.split()
        if len(words) != columns:
            raise BenchError(f"{name}: garbled line {line.strip()}")
        rows.append([float(x) for x in words])
    if not rows:
        raise BenchError(f"{name}: no data")
    return [list(column) for column in zip(*rows)]


def slot(bench, name, *args, **kwargs):
    log = bench.run(name, detector_deck(bench, name, *args, **kwargs))
    found = previous = None
    steps, bits = {}, {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["previous"]:
            if len(words) != 2:
                raise BenchError(f"{name}: garbled previous line {line}")
            previous = float(words[1])
        elif words[:1] == ["slot"]:
            if len(words) != 6:
                raise BenchError(f"{name}: garbled slot line {line}")
            found = [float(x) for x in words[1:]]
        elif words[:1] == ["step"]:
            if len(words) != 4:
                raise BenchError(f"{name}: garbled step line {line}")
            steps[int(words[1])] = (float(words[2]), float(words[3]))
        elif words[:1] == ["bit"]:
            if len(words) != 3:
                raise BenchError(f"{name}: garbled bit line {line}")
            bits[int(words[1])] = float(words[2])
    if found is None:
        raise BenchError(f"{name}: no slot line")
    selected, mean, decision, clock_rise, strobed = found
    result = {"selected": selected, "mean": mean, "decision": 1 if decision > bench.vdd / 2 else 0,
              "lead_ps": (clock_rise - strobed) * 1e12}
    if kwargs.get("previous") is not None:
        if previous is None:
            raise BenchError(f"{name}: no previous decision")
        result["previous"] = 1 if previous > bench.vdd / 2 else 0
    times, window, selected_wave, mean_wave = read_wave(f"{name}.txt", 4)
    lead = LEAD_CYCLES + (PREVIOUS_CYCLES if kwargs.get("previous") is not None else 0)
    first_frame = 200e-12 + (lead - 1) * args[0]
    result["windows"] = figures.window_rates(times, window, selected_wave, mean_wave, bench.vdd, after=first_frame)
    if kwargs.get("search"):
        if sorted(steps) != list(range(6)) or sorted(bits) != list(range(6)):
            raise BenchError(f"{name}: {6 - len(steps)} steps and {6 - len(bits)} code bits missing")
        result["decisions"] = [1 if steps[i][0] > bench.vdd / 2 else 0 for i in range(6)]
        result["levels"] = [steps[i][1] * 1e3 for i in range(6)]
        result["code"] = figures.code_from_levels([bits[b] for b in range(6)], bench.vdd)
    return result


# idle levels of the comparator with its strobe low, and of the integrator at rest; the decks that
# strobe the comparator alone start from these, because the kit's models leave the operating point
# unsolved at ff and -40 C
COMPARATOR_IDLE = {"strobeb": 1, "early": 0, "delay1": 1, "delay2": 0, "delay3": 1, "delay4": 0, "delay5": 1,
                   "delay6": 0, "fireb": 1, "tail": 0, "pairp": 0, "pairm": 0, "outp": 0, "outm": 0,
                   "sensep": 1, "sensem": 1, "sensepb": 0, "sensemb": 0, "armed": 1, "finished": 0, "ready": 1,
                   "pulseb": 1, "pulse": 0, "idle": 1,
                   **{f"plate{b}": 0 for b in range(6)}, **{f"fixed{b}": 0 for b in range(6)}}
INTEGRATOR_IDLE = {"common": 1, "windowb": 1}


def idle(bench, comparator, integrator):
    levels = {f"{comparator}.{node}": value for node, value in COMPARATOR_IDLE.items()}
    levels.update({f"{integrator}.{node}": value for node, value in INTEGRATOR_IDLE.items()})
    return " ".join(f"v({node})={bench.vdd if value else 0}" for node, value in levels.items())


def strobe_deck(bench, title, copies, range_code, level):
    """Integrators at rest holding given levels, each with a comparator strobed once.

    copies holds (selected level, mean level, offset code, comparator subcircuit), and optionally
    the decision that the held latch starts from (0 unless given).
    """
    lines = bench.top(title) + ["Vdd vdd 0 {vdd}", "Xbias nbias vdd 0 bias",
                                "Xlow 0 vdd low TIELOx1_ASAP7_75t_R", "Xhigh 0 vdd high TIEHIx1_ASAP7_75t_R",
                                f"Xrange1 0 vdd range1 {tie(range_code >> 1 & 1)}",
                                f"Xrange0 0 vdd range0 {tie(range_code & 1)}",
                                "Vstrobe strobesource 0 pwl(0 {vdd} 290p {vdd} 310p 0)",
                                "Rstrobe strobesource strobein 100"]
    ics = [f"v(nbias)={level} v(high)={bench.vdd} v(low)=0"]
    for index, (selected, mean, code, subcircuit, *last) in enumerate(copies):
        held = last[0] if last else 0
        bits = " ".join("high" if code >> b & 1 else "low" for b in (5, 4, 3, 2, 1, 0))
        lines += [f"Xstrobe{index} 0 vdd strobein strobe{index} INVx1_ASAP7_75t_R",
                  f"Xintegrator{index} low low high low high high nbias range1 range0 selected{index} mean{index} "
                  "vdd 0 cycle_integrator",
                  f"Xcompare{index} strobe{index} mean{index} selected{index} {bits} decision{index} vdd 0 {subcircuit}",
                  f"Xsynchronizer{index} 0 vdd decision{index} decisionb{index} INVx1_ASAP7_75t_R"]
        ics.append(f"v(selected{index})={selected} v(mean{index})={mean} "
                   f"v(decision{index})={bench.vdd if held else 0} v(xcompare{index}.decisionb)={0 if held else bench.vdd} "
                   + idle(bench, f"xcompare{index}", f"xintegrator{index}"))
    lines += [".ic " + line for line in ics]
    lines += [".options method=trap klu", ".control", "save " + " ".join(f"v(decision{i})" for i in range(len(copies))),
              "tran 0.5p 700p 0 @MAXSTEP@ uic"]
    for index in range(len(copies)):
        lines += [f"meas tran decision{index} find v(decision{index}) at=680p",
                  f"echo decided {index} $&decision{index}"]
    lines += ["echo done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def strobe(bench, name, copies, range_code, level, extra=""):
    text = strobe_deck(bench, name, copies, range_code, level)
    if extra:
        head, rest = text.split("\n", 1)
        text = head + "\n" + extra + rest
    log = bench.run(name, text, step="2p")
    decisions = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["decided"]:
            if len(words) != 3:
                raise BenchError(f"{name}: garbled line {line}")
            decisions[int(words[1])] = 1 if float(words[2]) > bench.vdd / 2 else 0
    if sorted(decisions) != list(range(len(copies))):
        raise BenchError(f"{name}: {len(copies) - len(decisions)} decisions missing")
    return [decisions[i] for i in range(len(copies))]


def thresholds(bench, name, level, common, copies, range_code=0, extra="", iterations=10, span=0.012):
    """Comparator thresholds in V by bisection on the input difference, one copy for each entry.

    copies holds (label, code, subcircuit) and optionally the last decision; the difference is applied
    to the mean side.
    """
    low = [-span] * len(copies)
    high = [span] * len(copies)
    for step in range(iterations):
        middle = [(a + b) / 2 for a, b in zip(low, high)]
        runs = [(common, common + m, code, subcircuit, *last) for m, (_, code, subcircuit, *last) in zip(middle, copies)]
        decisions = strobe(bench, f"{name}{step}", runs, range_code, level, extra)
        for index, decision in enumerate(decisions):
            if decision:
                high[index] = middle[index]
            else:
                low[index] = middle[index]
    found = {}
    for index, (label, *_) in enumerate(copies):
        if max(abs(low[index]), abs(high[index])) >= span * 0.999:
            raise BenchError(f"{name}: threshold of {label} outside the search")
        found[label] = (low[index] + high[index]) / 2
    return found


def integrator_floor(bench, range_code, level):
    """Sweep of one capacitor's level with its window open: the current against the level."""
    lines = bench.top("integrator floor") + [
        "Vdd vdd 0 {vdd}", "Xbias nbias vdd 0 bias",
        "Xlow 0 vdd low TIELOx1_ASAP7_75t_R", "Xhigh 0 vdd high TIEHIx1_ASAP7_75t_R",
        f"Xrange1 0 vdd range1 {tie(range_code >> 1 & 1)}",
        f"Xrange0 0 vdd range0 {tie(range_code & 1)}",
        "Vlevel level 0 {vdd}",
        "Xintegrator high high low low high high nbias range1 range0 level mean vdd 0 cycle_integrator",
        ".options rshunt=1e10", ".control", f"dc vlevel {bench.vdd} 0.05 -0.01",
        "let current = -i(vlevel)", "set wr_singlescale", "wrdata floor.txt v(level) current", "echo done",
        ".endc", ".end"]
    bench.run("floor", "\n".join(lines) + "\n")
    levels, currents = [], []
    for line in open("floor.txt"):
        words = line.split()
        if len(words) != 3:
            raise BenchError(f"garbled sweep line: {line.strip()}")
        levels.append(float(words[1]))
        currents.append(float(words[2]))
    return figures.floor(levels, currents)


def calibrate(bench, tag, cycle, range_code, rest):
    """Zero-calibration slot in mode 2 with the search run by its own decisions."""
    zero = slot(bench, f"{tag}_zero", cycle, 0, 2, range_code, 0, rest, search=True)
    answers = iter(zero["decisions"])
    replayed = figures.search(lambda code: next(answers))
    if replayed != zero["code"]:
        raise BenchError(f"{tag}: the search's decisions give code {replayed}, the flops hold {zero['code']}")
    return zero


def report_zero(zero):
    print(f"offset_code = {zero['code']}")
    print(f"search_drift_mv = {figures.drift(zero['levels']):.4f}")
    print(f"zero_difference_mv = {figures.difference(zero['selected'], zero['mean']):.4f}")
    print(f"logic_lead_ps = {zero['lead_ps']:.2f}")


def period_bench(rate):
    bench = Bench()
    key = (rate, bench.corner)
    if key not in RANGES:
        raise BenchError(f"no band and range for {rate / 1e9:g} GHz at corner {bench.corner}")
    range_code, cycle = RANGES[key], 1 / rate
    rest = bench.resting(range_code)
    level = rest["nbias"]
    tag = f"p{rate / 1e9:g}".replace(".", "")

    zero = calibrate(bench, tag, cycle, range_code, rest)
    code = zero["code"]
    excess = {0: 0.0, 1: EXCESS_PS, 2: -EXCESS_PS, 3: 0.0}
    runs, after = {}, {}
    for select, value in excess.items():
        shape = {"long_cycle": select, "excess": value * 1e-12} if value else {}
        previous = 0 if value else None
        runs[select] = slot(bench, f"{tag}_select{select}", cycle, select, 0, range_code, code, rest,
                            previous=previous, **shape)
        if value:
            after[select, 0] = runs[select]
            after[select, 1] = slot(bench, f"{tag}_select{select}_after1", cycle, select, 0, range_code, code, rest,
                                    previous=1, **shape)
    for (select, previous), result in after.items():
        if result["previous"] != previous:
            raise BenchError(f"{tag}: the strobe before select {select} decided {result['previous']}, not {previous}")

    difference = figures.difference
    zero_difference = difference(zero["selected"], zero["mean"])
    slope = figures.slope_from_windows(runs[1]["windows"])
    selects = [figures.threshold(excess[k], zero_difference, difference(runs[k]["selected"], runs[k]["mean"]), slope)
               for k in range(4)]

    common = (zero["selected"] + zero["mean"]) / 2
    trims = thresholds(bench, f"{tag}_trim", level, common,
                       [(str(c), c, "strongarm") for c in (0, 31, 32, 63)]
                       + [(f"after{last}", code, "strongarm", last) for last in (0, 1)], range_code)
    step_mv = figures.trim_step({int(label): trims[label] for label in ("0", "31", "32", "63")})
    cases = {}
    for select in (1, 2):
        cases[select] = [difference(after[select, last]["selected"], after[select, last]["mean"]) for last in (0, 1)]
        cases[select] += [trims[f"after{last}"] * 1e3 for last in (0, 1)]
    shift = figures.memory_shift(cases, slope)

    lowest = min(min(s["selected"], s["mean"]) for s in [zero] + list(runs.values()))
    headroom = (lowest - integrator_floor(bench, range_code, level)) * 1e3

    print(f"decision_long = {runs[1]['decision']}")
    print(f"decision_short = {runs[2]['decision']}")
    for last in (0, 1):
        print(f"decision_long_after{last} = {after[1, last]['decision']}")
        print(f"decision_short_after{last} = {after[2, last]['decision']}")
    print(f"memory_shift_ps = {shift:.4f}")
    print(f"comparator_memory_mv = {(trims['after1'] - trims['after0']) * 1e3:.4f}")
    for k, value in enumerate(selects):
        print(f"threshold_select{k}_ps = {value:.4f}")
    print(f"threshold_spread_ps = {figures.spread(selects):.4f}")
    print(f"slope_mv_per_ps = {slope:.4f}")
    print(f"trim_step_mv = {step_mv:.4f}")
    print(f"trim_step_ps = {step_mv / slope:.4f}")
    report_zero(zero)
    print(f"swing_mv = {(bench.vdd - lowest) * 1e3:.2f}")
    print(f"headroom_mv = {headroom:.2f}")
    print(f"range_code = {range_code}")
    print(f"cpu_s = {bench.cpu():.0f}")


def duty_bench():
    bench = Bench()
    rate = 5e9
    if (rate, bench.corner) not in RANGES:
        raise BenchError(f"no band and range at corner {bench.corner}")
    range_code, cycle = RANGES[rate, bench.corner], 1 / rate
    rest = bench.resting(range_code)

    zero = calibrate(bench, "duty", cycle, range_code, rest)
    runs = {}
    for label, shift in (("high", DUTY_PS), ("low", -DUTY_PS)):
        runs[label] = slot(bench, f"duty_{label}", cycle, 2, 1, range_code, zero["code"], rest,
                           high_shift=shift * 1e-12)

    difference = figures.difference
    high, low = (difference(runs[label]["selected"], runs[label]["mean"]) for label in ("high", "low"))
    crossing = figures.crossing(-2 * DUTY_PS, low, 2 * DUTY_PS, high, difference(zero["selected"], zero["mean"]))
    lowest = min(min(s["selected"], s["mean"]) for s in runs.values())

    for label, result in runs.items():
        print(f"decision_duty_{label} = {result['decision']}")
    print(f"duty_threshold_ps = {crossing:.3f}")
    print(f"duty_swing_mv = {(bench.vdd - lowest) * 1e3:.2f}")
    report_zero(zero)
    print(f"range_code = {range_code}")
    print(f"cpu_s = {bench.cpu():.0f}")


def model_bench():
    """Detector figures for the loop model at 5 GHz and the logic's range, as records for params.py."""
    bench = Bench()
    if (5e9, bench.corner) not in RANGES:
        raise BenchError(f"no band and range at corner {bench.corner}")
    cycle, range_code = 200e-12, RANGES[5e9, bench.corner]
    rest = bench.resting(range_code)
    zero = slot(bench, "model_zero", cycle, 0, 2, range_code, 32, rest)
    runs = [slot(bench, f"model_select{k}", cycle, k, 0, range_code, 32, rest) for k in range(4)]
    difference = figures.difference
    zero_difference = difference(zero["selected"], zero["mean"])
    slope = figures.slope_from_windows(runs[1]["windows"])
    print(f"detector slope_mv_per_ps {slope:.6g}")
    print(f"detector zero_difference_mv {zero_difference:.6g}")
    print(f"detector common_v {(zero['selected'] + zero['mean']) / 2:.6g}")
    for k, run in enumerate(runs):
        value = figures.threshold(0.0, zero_difference, difference(run["selected"], run["mean"]), slope)
        print(f"detector threshold_select{k}_ps {value:.6g}")
    print("done")


def perturbed(netlist, device, delta):
    """The strongarm subcircuit from the netlist with one device's threshold moved by delta."""
    text = open(netlist).read()
    match = re.search(r"^\.subckt strongarm .*?^\.ends[^\n]*", text, re.S | re.M | re.I)
    if not match:
        raise BenchError("no strongarm in the netlist")
    body = match.group(0)
    pattern = re.compile(rf"^({re.escape(device)} .*)$", re.M | re.I)
    if len(pattern.findall(body)) != 1:
        raise BenchError(f"device {device} not found once in strongarm")
    name = f"strongarm_{device.lower()}"
    body = pattern.sub(lambda m: m.group(1) + f" delvtrand={delta}", body)
    body = re.sub(r"^\.subckt strongarm ", f".subckt {name} ", body, flags=re.M | re.I)
    body = re.sub(r"^\.ends.*$", ".ends", body, flags=re.M | re.I)
    fins = int(re.search(rf"^{re.escape(device)} .*nfin=(\d+)", match.group(0), re.M | re.I).group(1))
    return name, body, fins


# matched pairs of the comparator: one side is simulated and stands for both
DEVICES = ["Ninp", "Nlatchpp", "Nlatchnp", "Nclearpairp", "Nclearoutp", "Nsensepn", "Nsensepp", "Nsetna", "Nsetpa"]
DELTA = 0.01


def trim_bench():
    bench = Bench()
    level = bench.nbias()
    common = bench.vdd - 0.35
    copies, extra, fins = [], "", {}
    for device in DEVICES:
        name, body, count = perturbed(bench.netlist, device, DELTA)
        copies.append((device, 32, name))
        extra += body + "\n"
        fins[device] = count
    copies += [(str(c), c, "strongarm") for c in (0, 31, 32, 63)]
    found = thresholds(bench, "offset", level, common, copies, extra=extra)
    trim = {int(c): found[str(c)] for c in (0, 31, 32, 63)}
    shifts = {}
    for device in DEVICES:
        shift = (found[device] - found["32"]) / DELTA
        shifts[device] = (shift, fins[device], 2)
    sigma = figures.sigma(shifts, bench.vtsigma)
    span = figures.trim_span(trim)
    for device in DEVICES:
        print(f"shift_{device.lower()} = {shifts[device][0]:.4f}")
    for code in (0, 31, 32, 63):
        print(f"threshold_code{code}_mv = {trim[code] * 1e3:.4f}")
    print(f"sigma_mv = {sigma:.4f}")
    print(f"trim_span_mv = {span:.4f}")
    print(f"trim_step_mv = {figures.trim_step(trim):.4f}")
    print(f"range_sigma = {span / sigma:.3f}")
    print(f"cpu_s = {bench.cpu():.0f}")


# mismatch seeds, one random stream each, drawing every FinFET's threshold shift from vtsigma / sqrt(nfin)
SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)


def mismatched(netlist, cell, seed, vtsigma):
    """The cell's subcircuit from the netlist with a fixed-seed threshold shift on every FinFET."""
    text = open(netlist).read()
    match = re.search(rf"^\.subckt {cell} .*?^\.ends[^\n]*", text, re.S | re.M | re.I)
    if not match:
        raise BenchError(f"no {cell} in the netlist")
    draw = random.Random(seed * 1000 + len(cell))
    count = 0

    def shift(line):
        nonlocal count
        fins = re.search(r"\bnfin=(\d+)", line.group(0))
        if not fins:
            raise BenchError(f"{cell}: no fin count in {line.group(0)}")
        count += 1
        return f"{line.group(0)} delvtrand={draw.gauss(0.0, vtsigma / math.sqrt(int(fins.group(1)))):.6g}"

    body = re.sub(r"^N\S+ .*$", shift, match.group(0), flags=re.M)
    if not count:
        raise BenchError(f"{cell}: no FinFET found")
    name = f"{cell}_s{seed}"
    body = re.sub(rf"^\.subckt {cell} ", f".subckt {name} ", body, flags=re.M | re.I)
    return name, re.sub(r"^\.ends.*$", ".ends", body, flags=re.M | re.I)


def mismatch_deck(bench, title, copies, range_code, rest):
    """Integrator and comparator copies calibrated in zero mode, each by its own search.

    Four equal windows go onto each capacitor from kit inverters, as the zero-calibration mode
    does, and the six strobes of the search follow with kit flops taking each decision.
    copies holds (label, integrator subcircuit, comparator subcircuit).
    """
    windows = [500e-12 + 400e-12 * n for n in range(4)] + [2100e-12 + 400e-12 * n for n in range(4)]
    steps = search_schedule(3700e-12)
    stop = steps[-1]["capture"] + 200e-12
    logic = {"resetb": (0, [(300e-12, 1)]),
             "steer_selected": (0, [(390e-12, 1), (1970e-12, 0)]),
             "steer_mean": (0, [(2030e-12, 1), (3610e-12, 0)]),
             "window": (0, [change for start in windows for change in ((start, 1), (start + 200e-12, 0))]),
             "strobe": (0, [change for step in steps
                            for change in ((step["strobe"], 1), (step["strobe"] + SEARCH_PERIOD / 2, 0))])}
    for step in steps:
        bit = step["bit"]
        logic[f"enable{bit}"] = (1, []) if bit == 5 else (0, [(step["enable"], 1)])
        logic[f"capture{bit}"] = (0, [(step["capture"], 1)])
        logic[f"pending{bit}"] = (1, [(step["release"], 0)])
    lines = bench.top(title) + ["Vdd vdd 0 {vdd}",
                                f"Xrange1 0 vdd range1 {tie(range_code >> 1 & 1)}",
                                f"Xrange0 0 vdd range0 {tie(range_code & 1)}"]
    for name, (start, changes) in logic.items():
        lines.append(f"V{name} {name}source 0 {pwl(ramps(1 - start, [(t, 1 - v) for t, v in changes]))}")
    ics = []
    for index, (_, integrator, comparator) in enumerate(copies):
        lines.append(f"* copy {index}")
        for name in logic:
            lines += [f"R{name}{index} {name}source {name}in{index} 100",
                      f"X{name}{index} 0 vdd {name}in{index} {name}{index} INVx1_ASAP7_75t_R"]
        lines += [f"Xsteer_selectedb{index} 0 vdd steer_selected{index} steer_selectedb{index} INVx1_ASAP7_75t_R",
                  f"Xsteer_meanb{index} 0 vdd steer_mean{index} steer_meanb{index} INVx1_ASAP7_75t_R",
                  f"Xbias{index} nbias{index} vdd 0 bias",
                  f"Xintegrator{index} window{index} steer_selected{index} steer_selectedb{index} steer_mean{index} "
                  f"steer_meanb{index} resetb{index} nbias{index} range1 range0 selected{index} mean{index} vdd 0 "
                  f"{integrator}",
                  f"Xcompare{index} strobe{index} mean{index} selected{index} "
                  + " ".join(f"offset{b}_{index}" for b in (5, 4, 3, 2, 1, 0))
                  + f" decision{index} vdd 0 {comparator}",
                  f"Xsynchronizer{index} 0 vdd decision{index} decisionb{index} INVx1_ASAP7_75t_R",
                  f"Xdecisionbuffer{index} 0 vdd decisionb{index} decisionbuffered{index} INVx1_ASAP7_75t_R"]
        for bit in range(6):
            lines += [f"Xflop{bit}_{index} 0 vdd capture{bit}{index} decisionbuffered{index} kept{bit}_{index} "
                      "DFFHQNx1_ASAP7_75t_R",
                      f"Xcode{bit}_{index} pending{bit}{index} 0 vdd kept{bit}_{index} enable{bit}{index} "
                      f"offset{bit}_{index} OA21x2_ASAP7_75t_R"]
        ics.append(f".ic v(selected{index})={bench.vdd} v(mean{index})={bench.vdd} v(nbias{index})={rest['nbias']:.6g} "
                   + " ".join(f"v(xintegrator{index}.{node})={rest['xintegrator.' + node]:.6g}" for node in RESTING))
    lines += ics + [".options method=trap klu", ".control",
                    "save " + " ".join(f"v(window0) v(selected{i}) v(mean{i}) v(decision{i})"
                                       + "".join(f" v(offset{b}_{i})" for b in range(6)) for i in range(len(copies))),
                    f"tran 0.5p {stop * 1e12:.0f}p 0 @MAXSTEP@ uic"]
    for index in range(len(copies)):
        lines += [f"let gap{index} = v(mean{index}) - v(selected{index})",
                  f"meas tran held{index} find gap{index} at={(steps[0]['strobe'] - 10e-12) * 1e12:.1f}p",
                  f"meas tran level{index} find v(selected{index}) at={(steps[0]['strobe'] - 10e-12) * 1e12:.1f}p"]
        for bit in range(6):
            lines.append(f"meas tran code{bit}_{index} find v(offset{bit}_{index}) at={(stop - 20e-12) * 1e12:.1f}p")
        lines.append(f"echo copy {index} $&held{index} $&level{index} "
                     + " ".join(f"$&code{bit}_{index}" for bit in range(6)))
    waves = " ".join(f"v(selected{i}) v(mean{i})" for i in range(len(copies)))
    lines += ["set wr_singlescale", f"wrdata {title}.txt v(window0) {waves}", "echo done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mismatch_bench():
    bench = Bench()
    if (5e9, bench.corner) not in RANGES:
        raise BenchError(f"no band and range at corner {bench.corner}")
    range_code = RANGES[5e9, bench.corner]
    extra, copies = "", []
    for seed in SEEDS:
        integrator, integrator_body = mismatched(bench.netlist, "cycle_integrator", seed, bench.vtsigma)
        comparator, comparator_body = mismatched(bench.netlist, "strongarm", seed, bench.vtsigma)
        extra += integrator_body + "\n" + comparator_body + "\n"
        copies.append((f"seed{seed}", integrator, comparator))
    rest = bench.resting(range_code)
    title, deck = mismatch_deck(bench, "seeds", copies, range_code, rest).split("\n", 1)
    log = bench.run("seeds", title + "\n" + extra + deck, step="2p")

    found = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["copy"]:
            if len(words) != 10:
                raise BenchError(f"garbled copy line {line}")
            found[int(words[1])] = [float(x) for x in words[2:]]
    if sorted(found) != list(range(len(copies))):
        raise BenchError(f"{len(copies) - len(found)} copies missing")
    columns = read_wave("seeds.txt", 2 + 2 * len(copies))
    level = rest["nbias"]

    codes, zeros, slopes = [], [], []
    for index in range(len(copies)):
        held, selected_level, *bits = found[index]
        codes.append(figures.code_from_levels(bits, bench.vdd))
        zeros.append(held * 1e3)
        windows = figures.window_rates(columns[0], columns[1], columns[2 + 2 * index], columns[3 + 2 * index],
                                       bench.vdd, after=400e-12)
        slopes.append(figures.slope_from_windows(windows))
    common = sum(found[i][1] + found[i][0] / 2 for i in found) / len(found)
    trims = thresholds(bench, "residual", level, common,
                       [(label, code, comparator) for (label, _, comparator), code in zip(copies, codes)],
                       range_code, extra=extra, span=0.02, iterations=11)
    residuals = []
    for (label, _, _), code, zero, slope in zip(copies, codes, zeros, slopes):
        residual = (trims[label] * 1e3 - zero) / slope
        residuals.append(residual)
        print(f"code_{label} = {code}")
        print(f"residual_{label}_ps = {residual:.4f}")
    print(f"residual_worst_ps = {max(abs(r) for r in residuals):.4f}")
    print(f"code_lowest = {min(codes)}")
    print(f"code_highest = {max(codes)}")
    print(f"cpu_s = {bench.cpu():.0f}")


def main():
    benches = {"period": lambda: period_bench(5e9), "slow": lambda: period_bench(3.5e9),
               "duty": duty_bench, "trim": trim_bench, "model": model_bench, "mismatch": mismatch_bench}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        print("usage: detector.py period|slow|duty|trim|model|mismatch", file=sys.stderr)
        return 2
    try:
        benches[sys.argv[1]]()
    except (BenchError, figures.FigureError) as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
