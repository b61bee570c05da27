#!/usr/bin/env python3
"""Random jitter of clk_out at the 1.25 GHz lock point, an estimate from charge kicks and .noise.

ngspice has no periodic noise analysis and its devices are silent in a transient, so the kicks give
each node's impulse sensitivity (ISF), .noise at the bias points the node passes through gives its
devices' noise current, and the loop enters through its transfer.

An edge moves by x = integral G(tau) i(tau) dtau for a noise current i into a node of ISF G (s/C).
Gu is the ISF of the mean of the eight output edges of a launch, Ge that of the loop error e (fb
against refs). The pump pulls e back by a gain g a reference period, and rho = Ku/Ke is the ratio of
output to loop-error shift for a charge on vctrl:

    X(f) = U(f) - rho L(f) E(f),   L(f) = wL / (j 2 pi f + wL),   wL = -fref ln(1 - g),   g = Icp |Ke|

A source whose one-sided density S(tau, f) = Sw(tau) + Sfl(tau, f) follows the bias over the period:

    Sx(f) = T integral |Gu - rho L Ge|^2 Sw dtau              (white, folded from every harmonic)
          + |integral (Gu - rho L Ge) sqrt(Sfl(f)) dtau|^2    (flicker, base band)

A stationary bias node, whose Gu and Ge over a whole period come from a current pulse one period long:

    Sx(f) = |G0u - rho L G0e|^2 (Sw + Sfl(f))

vctrl integrates its noise current on the pump capacitor, and the loop closes around it:

    Sx(f) = Ku^2 Sv(f) / ((2 pi f)^2 + wL^2),   Sv = d Sw,on + (1 - d) Sw,off + d^2 Sfl,on + (1 - d)^2 Sfl,off

with d the pfd reset pulse over T, while both pump branches conduct. Then

    rj^2 = integral from 1 to 100 MHz of the sum of Sx(f) df
    L(f) = 10 log10((2 pi fout)^2 Sx(f) / 2) dBc/Hz,   fout = 4 fref

clk_out does not reach the rails between edges at ss, so an edge moves the next one by c times its
own shift. Edge shifts s_k are first reduced to each edge's own part d_k = (s_k - c s_k-1) / (1 - c),
whose sum over a launch is the sum of the shifts it leaves on every later edge.
"""
import argparse
import json
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import params  # noqa: E402

GROUPS = ("line", "bias", "pump", "trims", "combiner", "buffer")
GROUP_TITLES = {"line": "line stages", "bias": "line bias", "pump": "pump and vctrl", "trims": "trim lines",
                "combiner": "combiner", "buffer": "output buffer"}
BAND_LOW, BAND_HIGH = 1e6, 100e6
WHITE_FREQUENCY = 1e9
OUTPUT_MULTIPLE = 4
FIRST_KICK_LAUNCH = 1
LAST_LAUNCH = 14
LOCK_TOLERANCE = 8e-12

# kick charges, sized for shifts near 1 ps: a minimum starved node moves about 50 ps per fC, and the
# line stages and trim lines carry 16 and 5 times its capacitance
STARVED_CHARGE = 0.02e-15
STAGE_CHARGE = 0.32e-15
TRIM_CHARGE = 0.1e-15
GATE_CHARGE = 0.05e-15
LOAD_CHARGE = 0.2e-15
VCTRL_CHARGE = 0.5e-15
PULSE_CURRENT = 800e-9


class Failure(Exception):
    pass


# waveforms and crossings

def read_waveforms(path):
    """Columns of an ngspice wrdata file with vector names, by name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            if not header or header[0] != "time":
                raise Failure("%s: no 'time' header" % path)
            columns = [[] for _ in header]
            for number, line in enumerate(handle, 2):
                words = line.split()
                if len(words) != len(header):
                    raise Failure("%s line %d: %d values, %d expected" % (path, number, len(words), len(header)))
                try:
                    values = [float(word) for word in words]
                except ValueError:
                    raise Failure("%s line %d: a value is not a number" % (path, number))
                if not all(math.isfinite(value) for value in values):
                    raise Failure("%s line %d: a value is not finite" % (path, number))
                for column, value in zip(columns, values):
                    column.append(value)
    except OSError as error:
        raise Failure("cannot read %s: %s" % (path, error))
    time = columns[0]
    if len(time) < 2 or any(b <= a for a, b in zip(time, time[1:])):
        raise Failure("%s: time does not increase" % path)
    waves = {}
    for name, column in zip(header[1:], columns[1:]):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        waves[name] = column
    waves["time"] = time
    return waves


def crossings(time, values, level, direction):
    """Times where values cross level, rising for direction 1 and falling for -1, interpolated."""
    found = []
    for i in range(1, len(time)):
        before, after = values[i - 1] - level, values[i] - level
        if direction > 0 and before < 0 <= after or direction < 0 and before >= 0 > after:
            found.append(time[i - 1] + (time[i] - time[i - 1]) * before / (before - after))
    return found


def value_at(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise Failure("%g s lies outside the run" % at)
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    fraction = (at - time[low]) / (time[high] - time[low])
    return values[low] + fraction * (values[high] - values[low])


class Edges:
    """First crossing of a node in a direction after a time, from one run."""

    def __init__(self, waves, level):
        self.waves = waves
        self.level = level
        self.cache = {}

    def all(self, name, direction):
        key = (name, direction)
        if key not in self.cache:
            if name not in self.waves:
                raise Failure("the run did not save %s" % name)
            self.cache[key] = crossings(self.waves["time"], self.waves[name], self.level, direction)
        return self.cache[key]

    def after(self, name, direction, start):
        for time in self.all(name, direction):
            if time > start:
                return time
        raise Failure("%s never %s after %.1f ps" % (name, "rises" if direction > 0 else "falls", start * 1e12))

    def nearest(self, name, direction, near, window=30e-12):
        times = self.all(name, direction)
        if not times:
            raise Failure("%s has no %s edge" % (name, "rising" if direction > 0 else "falling"))
        best = min(times, key=lambda time: abs(time - near))
        if abs(best - near) > window:
            raise Failure("%s has no %s edge within %.0f ps of %.1f ps" %
                          (name, "rising" if direction > 0 else "falling", window * 1e12, near * 1e12))
        return best


# names along the rising wave of a launch

def tap_direction(tap):
    return 1 if tap % 2 == 0 else -1


def tap_node(tap):
    return "xline.tap0" if tap == 0 else "tap%d" % tap


def select_node(edge):
    """The combiner's set or clear pulse node that edge (a tap number) drives."""
    if edge % 2 == 0:
        return "xcombiner.set%d" % (edge // 2 - 1)
    return "xcombiner.clear%d" % ((edge - 3) // 2 % 4)


def delay_node(edge):
    if edge % 2 == 0:
        return "xcombiner.risedelay%dc" % (edge // 2 - 1)
    return "xcombiner.falldelay%dc" % ((edge - 3) // 2 % 4)


def launch_timing(edges, count):
    """Crossing times of every node along the rising wave of launches 1 to count - 1. Launch 0 leaves
    a line that starts from its operating point, and its first output edge is missing."""
    references = edges.all("ref", 1)
    if len(references) < count:
        raise Failure("the reference rose %d times, %d launches expected" % (len(references), count))
    launches = [None]
    for reference in references[1:count]:
        times = {"ref": reference}
        times["line_in"] = edges.after("line_in", -1, reference - 50e-12)
        times["copy"] = edges.after("copy", -1, reference - 50e-12)
        times["tap0"] = edges.after("xline.tap0", 1, times["line_in"])
        for tap in range(1, 9):
            times["tap%d" % tap] = edges.after(tap_node(tap), tap_direction(tap), times["tap%d" % (tap - 1)])
        for tap in range(1, 9):
            direction = tap_direction(tap)
            times["mid%d" % tap] = edges.after("xtrim%d.mid" % tap, -direction, times["tap%d" % tap] - 60e-12)
            times["edge%d" % tap] = edges.after("edge%d" % tap, direction, times["mid%d" % tap] - 60e-12)
            times["select%d" % tap] = edges.after(select_node(tap), -direction, times["edge%d" % tap] - 30e-12)
            times["combined%d" % tap] = edges.after("combined", direction, times["select%d" % tap] - 30e-12)
            times["shared%d" % tap] = edges.after("xbuffer.shared", -direction, times["combined%d" % tap] - 30e-12)
            times["clock%d" % tap] = edges.after("clock", direction, times["shared%d" % tap] - 30e-12)
        times["copy_tap"] = edges.after("xline.copy_tap", 1, times["copy"])
        times["middle"] = edges.after("xline.xsense_copy.middle", -1, times["copy_tap"] - 60e-12)
        times["refs"] = edges.after("refs", 1, times["middle"] - 60e-12)
        times["fb"] = edges.after("fb", 1, times["tap8"] - 60e-12)
        launches.append(times)
    return launches


# sites: the kicked node, the crossings that bound its transition, and the noise circuit

def site(kind, edge=None):
    """Kicked node, the crossings that bound its transition, held nodes and noise circuit of a site."""
    if kind in ("stage_fall", "stage_rise"):
        tap = 5 if kind == "stage_fall" else 6
        return dict(node=tap_node(tap), input="tap%d" % (tap - 1), output="tap%d" % tap, circuit="stage",
                    held={"in": tap_node(tap - 1), "out": tap_node(tap)}, charge=STAGE_CHARGE)
    if kind in ("mid_fall", "mid_rise"):
        tap = 1 if kind == "mid_fall" else 2
        return dict(node="xtrim%d.mid" % tap, input="tap%d" % tap, output="mid%d" % tap, circuit="trim_mid",
                    held={"in": tap_node(tap), "mid": "xtrim%d.mid" % tap, "out": "edge%d" % tap},
                    charge=TRIM_CHARGE)
    if kind == "trim_out":
        return dict(node="edge%d" % edge, input="mid%d" % edge, output="edge%d" % edge, circuit="trim_out",
                    held={"in": tap_node(edge), "mid": "xtrim%d.mid" % edge, "out": "edge%d" % edge},
                    charge=TRIM_CHARGE)
    if kind == "select":
        index = int(select_node(edge)[-1])
        pins = {}
        for tap in range(1, 9):
            pins["e%d" % tap] = "edge%d" % tap
        pins["pulse"] = select_node(edge)
        pins["delay"] = delay_node(edge)
        pins["out"] = "combined"
        circuit = "set%d" % index if edge % 2 == 0 else "clear%d" % index
        return dict(node=select_node(edge), input="edge%d" % edge, output="select%d" % edge, circuit=circuit,
                    held=pins, charge=STARVED_CHARGE)
    if kind == "combiner":
        pins = {"e%d" % tap: "edge%d" % tap for tap in range(1, 9)}
        for index in range(4):
            pins["set%d" % index] = "xcombiner.set%d" % index
            pins["clear%d" % index] = "xcombiner.clear%d" % index
        pins["out"] = "combined"
        return dict(node="combined", input="select%d" % edge, output="combined%d" % edge, circuit="combiner",
                    held=pins, charge=GATE_CHARGE)
    if kind == "shared":
        return dict(node="xbuffer.shared", input="combined%d" % edge, output="shared%d" % edge, circuit="shared",
                    held={"in": "combined", "shared": "xbuffer.shared", "out": "clock"}, charge=GATE_CHARGE)
    if kind == "clock":
        return dict(node="clock", input="shared%d" % edge, output="clock%d" % edge, circuit="clock",
                    held={"in": "combined", "shared": "xbuffer.shared", "out": "clock"}, charge=LOAD_CHARGE)
    if kind == "copy":
        return dict(node="copy", input="ref", output="copy", circuit="copy",
                    held={"ref": "ref", "out": "line_in", "copy": "copy"}, charge=GATE_CHARGE)
    if kind == "copy_tap":
        return dict(node="xline.copy_tap", input="copy", output="copy_tap", circuit="stage",
                    held={"in": "copy", "out": "xline.copy_tap"}, charge=STAGE_CHARGE)
    if kind == "middle":
        return dict(node="xline.xsense_copy.middle", input="copy_tap", output="middle", circuit="middle",
                    held={"in": "xline.copy_tap", "middle": "xline.xsense_copy.middle", "out": "refs"},
                    charge=STARVED_CHARGE)
    if kind == "refs":
        return dict(node="refs", input="middle", output="refs", circuit="refs",
                    held={"in": "xline.copy_tap", "middle": "xline.xsense_copy.middle", "out": "refs"},
                    charge=GATE_CHARGE)
    raise Failure("unknown site %s" % kind)


def sample_times(start, end, count):
    """Kick times over a transition whose input and output cross at start and end, with the zero ends
    of the trapezoid that weighs them."""
    first, last = min(start, end), max(start, end)
    span = max(last - first, 10e-12)
    if count == 3:
        times = [first - 0.2 * span, (first + last) / 2, last + 0.4 * span]
    elif count == 2:
        times = [first, last + 0.2 * span]
    elif count == 1:
        times = [(first + last) / 2]
    else:
        raise Failure("%d samples a site is not planned" % count)
    return times, first - 0.75 * span, last + span


def trapezoid_weights(times, start, end):
    points = [start] + list(times) + [end]
    if any(b <= a for a, b in zip(points, points[1:])):
        raise Failure("kick times %s do not lie in order inside %g to %g" % (times, start, end))
    return [(points[i + 1] - points[i - 1]) / 2 for i in range(1, len(points) - 1)]


# the plan: which launch carries which kick

def plan_kicks(launches):
    """Kicks of the run, one rising wave (launch) each:

    launches 1, 3, 5: a rising trim's first node and the falling line stage 5, local kick on edge 1
    launches 2, 4, 6: a falling trim's first node and the rising line stage 6
    launches 7, 8: local kicks on every output edge
    every launch 1 to 8: one kick on the reference side, which only refs sees
    launches 9 and 10, 11 and 12: a current pulse of one period on vbn, then on vbp
    launch 13: a charge on vctrl, measured on launch 14
    """
    kicks = []

    def add(kind, launch, sample, count, edge=None, scale=1, extra=None):
        where = site(kind, edge)
        times = launches[launch]
        start = times[where["input"]]
        end = times[where["output"]]
        kick_times, low, high = sample_times(start, end, count)
        kick = dict(name="kick%d" % len(kicks), kind=kind, edge=edge, node=where["node"], launch=launch,
                    time=kick_times[sample], sample=sample, samples=kick_times, low=low, high=high,
                    reference=end, charge=where["charge"] * scale, circuit=where["circuit"], held=where["held"])
        if extra:
            kick.update(extra)
        kicks.append(kick)

    falling_local = [("trim_out", 3), ("select", 3), ("combiner", 3), ("shared", 1), ("clock", 1)]
    rising_local = [("trim_out", 2), ("select", 2), ("combiner", 2), ("shared", 1), ("clock", 1)]
    falling_slots = [(launch, 1) for launch in (1, 3, 5)] + [(launch, edge) for launch in (7, 8)
                                                              for edge in (1, 3, 5, 7)]
    rising_slots = [(launch, edge) for launch in (7, 8) for edge in (2, 4, 6, 8)]
    for plan, slots in ((falling_local, falling_slots), (rising_local, rising_slots)):
        queue = [(kind, sample, count) for kind, count in plan for sample in range(count)]
        if len(queue) != len(slots):
            raise Failure("%d local kicks for %d edges" % (len(queue), len(slots)))
        for (kind, sample, count), (launch, edge) in zip(queue, slots):
            add(kind, launch, sample, count, edge)

    for sample in range(3):
        add("mid_rise", 1 + 2 * sample, sample, 3)
        add("stage_fall", 1 + 2 * sample, sample, 3)
        add("mid_fall", 2 + 2 * sample, sample, 3)
        add("stage_rise", 2 + 2 * sample, sample, 3)

    reference_side = [("copy_tap", 0, 3, 1), ("copy_tap", 1, 3, 1), ("copy_tap", 2, 3, 1), ("copy_tap", 1, 3, 2),
                      ("middle", 0, 2, 1), ("middle", 1, 2, 1), ("copy", 0, 1, 1), ("refs", 0, 1, 1)]
    for launch, (kind, sample, count, scale) in enumerate(reference_side, 1):
        add(kind, launch, sample, count, scale=scale, extra={"check": True} if scale != 1 else None)

    for name, node, launch in (("vbn", "xline.vbn", 9), ("vbp", "xline.vbp", 11)):
        start = launches[launch]["ref"] + 400e-12
        kicks.append(dict(name="pulse_" + name, kind=name, node=node, launch=launch, start=start,
                          stop=launches[launch + 1]["ref"] + 400e-12, current=PULSE_CURRENT))
    kicks.append(dict(name="kick_vctrl", kind="vctrl", node="vctrl", launch=13,
                      time=launches[13]["ref"] + 320e-12, charge=VCTRL_CHARGE))
    return kicks


def kick_sources(kicks):
    lines = []
    for kick in kicks:
        if "current" in kick:
            lines.append("I%s 0 %s pwl(0 0 %.3fp 0 %.3fp %g %.3fp %g %.3fp 0)" % (
                kick["name"], kick["node"], kick["start"] * 1e12, kick["start"] * 1e12 + 1, kick["current"],
                kick["stop"] * 1e12, kick["current"], kick["stop"] * 1e12 + 1))
        else:
            # a 2 ps triangle, its charge the peak current times 1 ps
            peak = kick["charge"] / 1e-12
            time = kick["time"] * 1e12
            lines.append("I%s 0 %s pwl(0 0 %.4fp 0 %.4fp %g %.4fp 0)" % (
                kick["name"], kick["node"], time - 1, time, peak, time + 1))
    return lines


# noise circuits, one instance each, with every node but the site's own inner ones held

def noise_circuit(circuit, band_bits):
    bands = " ".join("vdd" if bit else "0" for bit in band_bits)
    bandbs = " ".join("0" if bit else "vdd" for bit in band_bits)
    if circuit == "stage":
        return (["Xdut h_in sensed h_vbn h_vbp %s %s vdd 0 delay_stage" % (bands, bandbs)],
                ["in", "vbn", "vbp"], "sensed", "out")
    if circuit == "trim_mid":
        return (["Xdut h_in h_out vdd 0 0 0 0 vdd 0 trim_line"], ["in", "out"], "xdut.mid", "mid")
    if circuit == "trim_out":
        return (["Xdut h_in sensed vdd 0 0 0 0 vdd 0 trim_line", "Vhold_mid xdut.mid h_mid 0"],
                ["in", "mid"], "sensed", "out")
    if circuit.startswith("set") or circuit.startswith("clear"):
        index = int(circuit[-1])
        prefix = "rise" if circuit.startswith("set") else "fall"
        inputs = "h_e2 h_e4 h_e6 h_e8 h_e3 h_e5 h_e7 h_e1"
        return (["Xdut %s h_out outb vdd 0 edge_combiner" % inputs,
                 "Vhold_delay xdut.%sdelay%dc h_delay 0" % (prefix, index)],
                ["e%d" % tap for tap in range(1, 9)] + ["out", "delay"],
                "xdut.%s%d" % (circuit[:-1], index), "pulse")
    if circuit == "combiner":
        lines = ["Xdut h_e2 h_e4 h_e6 h_e8 h_e3 h_e5 h_e7 h_e1 sensed outb vdd 0 edge_combiner"]
        held = ["e%d" % tap for tap in range(1, 9)]
        for index in range(4):
            for pulse in ("set", "clear"):
                lines.append("Vhold_%s%d xdut.%s%d h_%s%d 0" % (pulse, index, pulse, index, pulse, index))
                held.append("%s%d" % (pulse, index))
        return lines, held, "sensed", "out"
    if circuit == "shared":
        return (["Xdut h_in h_out outb vdd 0 output_buffer"], ["in", "out"], "xdut.shared", "shared")
    if circuit == "clock":
        return (["Xdut h_in sensed outb vdd 0 output_buffer", "Vhold_shared xdut.shared h_shared 0"],
                ["in", "shared"], "sensed", "out")
    if circuit == "copy":
        return (["Xdut h_ref vdd h_out sensed vdd 0 ref_buffer"], ["ref", "out"], "sensed", "copy")
    if circuit == "middle":
        return (["Xdut h_in h_out vdd 0 sense_buffer"], ["in", "out"], "xdut.middle", "middle")
    if circuit == "refs":
        return (["Xdut h_in sensed vdd 0 sense_buffer", "Vhold_middle xdut.middle h_middle 0"],
                ["in", "middle"], "sensed", "out")
    if circuit in ("bias_vbn", "bias_vbp"):
        other = "vbp" if circuit == "bias_vbn" else "vbn"
        sensed = circuit[5:]
        pins = {"vbn": "h_vbn", "vbp": "h_vbp"}
        pins[sensed] = "sensed"
        return (["Xdut h_vctrl %s %s h_icp vdd 0 line_bias" % (pins["vbn"], pins["vbp"])],
                ["vctrl", other, "icp"], "sensed", sensed)
    if circuit == "pump":
        return (["Xdut h_up h_upb h_dn h_dnb 0 0 icp sensed vdd 0 charge_pump",
                 "Xbias sensed vbn vbp icp vdd 0 line_bias"],
                ["up", "upb", "dn", "dnb"], "sensed", "vctrl")
    raise Failure("unknown noise circuit %s" % circuit)


def noise_states(kicks, clean, vdd):
    """Bias of every kicked sample, and of the bias nodes and the pump at lock, for .noise."""
    time = clean["time"]
    states = {}
    for kick in kicks:
        if "held" not in kick:
            continue
        values = {}
        for pin, node in kick["held"].items():
            if node not in clean:
                raise Failure("the clean run did not save %s" % node)
            values[pin] = value_at(time, clean[node], kick["time"])
        if kick["circuit"] == "stage":
            values["vbn"] = value_at(time, clean["xline.vbn"], kick["time"])
            values["vbp"] = value_at(time, clean["xline.vbp"], kick["time"])
        states[kick["name"]] = dict(circuit=kick["circuit"], values=values)

    def mean(node):
        if node not in clean:
            raise Failure("the clean run did not save %s" % node)
        return sum(clean[node]) / len(clean[node])

    lock = {"vctrl": mean("vctrl"), "vbn": mean("xline.vbn"), "vbp": mean("xline.vbp"), "icp": mean("icp")}
    states["bias_vbn"] = dict(circuit="bias_vbn", values=lock)
    states["bias_vbp"] = dict(circuit="bias_vbp", values=lock)
    for name, up, down in (("pump_on", True, True), ("pump_off", False, False), ("pump_up", True, False)):
        states[name] = dict(circuit="pump", values={
            "vctrl": lock["vctrl"], "up": vdd if up else 0.0, "upb": 0.0 if up else vdd,
            "dn": vdd if down else 0.0, "dnb": 0.0 if down else vdd})
    return states


def noise_decks(states, band_bits, title, includes):
    """One deck for each noise circuit; each state alters the held sources, then runs .noise."""
    decks = {}
    for name, state in sorted(states.items()):
        decks.setdefault(state["circuit"], []).append((name, state["values"]))
    texts = {}
    for circuit, members in decks.items():
        lines, held, sensed, sensed_pin = noise_circuit(circuit, band_bits)
        body = ["%s, %s" % (title, circuit)] + [".include %s" % path for path in includes]
        body += ["Vdd vdd 0 {vdd}"] + lines
        for pin in held:
            body.append("Vh_%s h_%s 0 0" % (pin, pin))
        body += ["Vmeas %s h_sensed 0" % sensed, "Vh_sensed h_sensed 0 0",
                 "* the sensed current as a voltage, 1 V an ampere",
                 "Hsense sense 0 Vmeas 1",
                 "Vac ac_in 0 dc 0 ac 1", "Rac ac_in 0 1k",
                 ".options rshunt=1e12", ".control"]
        for index, (name, values) in enumerate(members):
            for pin in held + [sensed_pin]:
                if pin not in values:
                    raise Failure("state %s has no value for %s" % (name, pin))
                source = "vh_sensed" if pin == sensed_pin else "vh_%s" % pin
                body.append("alter %s dc = %.6g" % (source, values[pin]))
            if circuit == "pump":
                body += ["op", "echo current %s $&i(vmeas)" % name]
            body += ["noise v(sense) vac dec 5 1meg 1g", "setplot noise1"]
            if index == 0:
                body.append("echo frequency $&frequency")
            body += ["echo noise %s $&onoise_spectrum" % name, "destroy all"]
        body += ["echo done", ".endc", ".end"]
        texts[circuit] = "\n".join(body) + "\n"
    return texts


def read_noise(texts):
    """Frequency grid, noise current density (A^2/Hz) of every state and the dc currents, from logs."""
    frequency = None
    spectra = {}
    currents = {}
    for source, text in texts:
        for line in text.splitlines():
            words = line.split()
            if not words:
                continue
            try:
                if words[0] == "frequency":
                    grid = [float(word) for word in words[1:]]
                    if frequency is not None and grid != frequency:
                        raise Failure("%s: the frequency grids differ" % source)
                    frequency = grid
                elif words[0] == "noise" and len(words) > 2:
                    if words[1] in spectra:
                        raise Failure("%s: state %s twice" % (source, words[1]))
                    amplitudes = [float(word) for word in words[2:]]
                    if not all(math.isfinite(value) and value >= 0 for value in amplitudes):
                        raise Failure("%s: a noise value is negative or not finite: %s" % (source, line.strip()))
                    spectra[words[1]] = [value ** 2 for value in amplitudes]
                elif words[0] == "current" and len(words) == 3:
                    currents[words[1]] = float(words[2])
            except ValueError:
                raise Failure("%s: a value is not a number: %s" % (source, line.strip()))
    if not frequency:
        raise Failure("no frequency grid in the noise logs")
    if frequency != sorted(frequency) or frequency[0] > BAND_LOW or frequency[-1] < WHITE_FREQUENCY:
        raise Failure("the noise grid must rise from %g Hz or below to %g Hz or above" % (BAND_LOW, WHITE_FREQUENCY))
    for name, spectrum in spectra.items():
        if len(spectrum) != len(frequency):
            raise Failure("state %s has %d noise values for %d frequencies" % (name, len(spectrum), len(frequency)))
        if not all(math.isfinite(value) and value >= 0 for value in spectrum):
            raise Failure("state %s has a noise value that is negative or not finite" % name)
    return frequency, spectra, currents


def split_noise(frequency, spectrum):
    """White density and a function of frequency for the flicker above it. The white density is the
    least between 100 MHz and 1 GHz, because inner nodes of some circuits lift the density towards
    1 GHz."""
    log_frequency = [math.log(f) for f in frequency]
    white = min(value for f, value in zip(frequency, spectrum) if BAND_HIGH <= f <= WHITE_FREQUENCY)

    def flicker(f):
        return max(interpolate_log(log_frequency, spectrum, math.log(f)) - white, 0.0)

    return white, flicker


def interpolate_log(log_frequency, values, at):
    if not log_frequency[0] - 1e-9 <= at <= log_frequency[-1] + 1e-9:
        raise Failure("%g Hz lies outside the noise grid" % math.exp(at))
    for i in range(1, len(log_frequency)):
        if at <= log_frequency[i] + 1e-12:
            fraction = (at - log_frequency[i - 1]) / (log_frequency[i] - log_frequency[i - 1])
            return values[i - 1] + fraction * (values[i] - values[i - 1])
    return values[-1]


# shifts of the kicked run against the clean one

def edge_shifts(launches, kicked_edges, numbers):
    """Shift (s) of the eight output edges, fb and refs of each launch in numbers."""
    shifts = {}
    for n in numbers:
        times = launches[n]
        row = {}
        for tap in range(1, 9):
            clean_time = times["clock%d" % tap]
            row["E%d" % tap] = kicked_edges.nearest("clock", tap_direction(tap), clean_time) - clean_time
        row["fb"] = kicked_edges.nearest("fb", 1, times["fb"]) - times["fb"]
        row["refs"] = kicked_edges.nearest("refs", 1, times["refs"]) - times["refs"]
        shifts[n] = row
    return shifts


def same_parity(values, offset):
    """The measured value at offset, or at the last measured offset of the same parity."""
    last = len(values) - 1
    if offset <= last:
        return values[offset]
    if last == 0:
        return values[0]
    return values[last] if (offset - last) % 2 == 0 else values[last - 1]


def clock_isi(shifts):
    """Ratio of a wrap edge's shift (E1) to the shift of the edge before it (E8 of the launch before),
    on launches 11 and 13, whose first edges no kick reaches. clk_out does not settle at the rails
    between edges, so each edge moves with the one before it."""
    ratios = []
    for launch in (11, 13):
        before = shifts[launch - 1]["E8"]
        if abs(before) < 100e-15:
            raise Failure("launch %d's last edge moved %.0f fs, too little to give the edge to edge ratio" %
                          (launch - 1, before * 1e15))
        ratios.append(shifts[launch]["E1"] / before)
    if abs(ratios[0] - ratios[1]) > 0.1 or not all(abs(ratio) < 0.9 for ratio in ratios):
        raise Failure("the edge to edge ratios %.3f and %.3f do not agree" % tuple(ratios))
    return sum(ratios) / len(ratios)


def tap_shifts(shifts, ratio):
    """Each output edge's shift less what the edge before it passed on, per edge of its own:
    d_k = (s_k - c s_k-1) / (1 - c). A uniform shift keeps its value, and a lone edge's d is the sum
    of the shifts it leaves on every later edge."""
    result = {}
    for launch in sorted(shifts):
        row = dict(shifts[launch])
        for tap in range(1, 9):
            previous = shifts[launch]["E%d" % (tap - 1)] if tap > 1 else shifts.get(launch - 1, {}).get("E8", 0.0)
            row["E%d" % tap] = (shifts[launch]["E%d" % tap] - ratio * previous) / (1 - ratio)
        result[launch] = row
    return result


def measured_sensitivities(kicks, shifts):
    """Shifts per kick, with the trim kick's reach taken off the line kick it shares a launch with.
    The reach fades along the line, because the charge the kick couples into the tap returns, so the
    last measured value stands for the edges beyond it. Returns per kick a dict of edge shifts (s)
    keyed E1..E8, fb and refs."""
    by_launch = {}
    for kick in kicks:
        by_launch.setdefault(kick["launch"], []).append(kick)
    measured = {}
    for launch, members in by_launch.items():
        row = shifts.get(launch)
        kinds = {kick["kind"]: kick for kick in members}
        if "mid_rise" in kinds or "mid_fall" in kinds:
            trim = kinds.get("mid_rise") or kinds.get("mid_fall")
            line = kinds.get("stage_fall") or kinds.get("stage_rise")
            first = 2 if trim["kind"] == "mid_rise" else 1
            stage = 5 if line["kind"] == "stage_fall" else 6
            reach = [row["E%d" % tap] for tap in range(first, stage)]
            trim_row = {"E%d" % (first + offset): reach[min(offset, len(reach) - 1)] for offset in range(9 - first)}
            trim_row["fb"] = reach[-1]
            measured[trim["name"]] = dict(trim_row, reach=reach)
            own = [row["E%d" % tap] - trim_row["E%d" % tap] for tap in range(stage, 9)]
            measured[line["name"]] = dict({"E%d" % tap: value for tap, value in zip(range(stage, 9), own)},
                                          fb=row["fb"] - trim_row["fb"], own=own)
        for kick in members:
            if kick["kind"] in ("trim_out", "select", "combiner", "shared", "clock"):
                measured[kick["name"]] = {"E%d" % kick["edge"]: row["E%d" % kick["edge"]]}
            elif kick["kind"] in ("copy_tap", "middle", "copy", "refs"):
                measured[kick["name"]] = {"refs": row["refs"]}
    return measured


# sources of noise: windows of (weight, Gu, Ge, white density, flicker function) over one period

def site_weights(kicks):
    """Trapezoid weights of a site's samples, from kick times relative to the site's own crossing."""
    ordered = sorted(kicks, key=lambda kick: kick["sample"])
    if [kick["sample"] for kick in ordered] != list(range(len(ordered))) or not ordered:
        raise Failure("site %s lacks a sample" % kicks[0]["kind"] if kicks else "a site has no kicks")
    times = [kick["time"] - kick["reference"] for kick in ordered]
    low = sum(kick["low"] - kick["reference"] for kick in ordered) / len(ordered)
    high = sum(kick["high"] - kick["reference"] for kick in ordered) / len(ordered)
    return ordered, trapezoid_weights(times, low, high)


def line_stage_windows(rep_kicks, measured, stage, frequency, spectra):
    """Windows of line stage 'stage', taken from the measured stage of the same output direction: a kick
    moves the edges j stages on as it moved them on the measured stage, the last measured distance of
    the same parity standing for longer ones, and fb keeps its measured offset from the tap 8 edge."""
    ordered, weights = site_weights(rep_kicks)
    rep_stage = 5 if ordered[0]["kind"] == "stage_fall" else 6
    windows = []
    for kick, weight in zip(ordered, weights):
        row = measured[kick["name"]]
        own = row["own"]
        shifted = [same_parity(own, offset) for offset in range(9 - stage)]
        fb = shifted[-1] + row["fb"] - own[8 - rep_stage]
        white, flicker = split_noise(frequency, spectra[kick["name"]])
        windows.append((weight, sum(shifted) / 8 / kick["charge"], fb / kick["charge"], white, flicker))
    return windows


def trim_windows(rep_kicks, measured, trim, frequency, spectra):
    """Windows of the first inverter of trim line 'trim', from the measured trim of its direction. Its
    kick also reaches its tap through the inverter's gate to drain capacitance."""
    ordered, weights = site_weights(rep_kicks)
    windows = []
    for kick, weight in zip(ordered, weights):
        reach = measured[kick["name"]]["reach"]
        shifted = [reach[min(offset, len(reach) - 1)] for offset in range(9 - trim)]
        fb = reach[-1]
        white, flicker = split_noise(frequency, spectra[kick["name"]])
        windows.append((weight, sum(shifted) / 8 / kick["charge"], fb / kick["charge"], white, flicker))
    return windows


def edge_windows(site_kicks, measured, frequency, spectra):
    """Windows of a site that moves only its own output edge."""
    ordered, weights = site_weights(site_kicks)
    windows = []
    for kick, weight in zip(ordered, weights):
        shift = measured[kick["name"]]["E%d" % kick["edge"]] / kick["charge"]
        white, flicker = split_noise(frequency, spectra[kick["name"]])
        windows.append((weight, shift / 8, 0.0, white, flicker))
    return windows


def reference_windows(site_kicks, measured, frequency, spectra, side):
    """Windows of a reference-side site, measured on refs, or of its twin: on the launch side the twin
    moves every output edge and fb alike, on the fb side it moves fb alone."""
    ordered, weights = site_weights(site_kicks)
    windows = []
    for kick, weight in zip(ordered, weights):
        shift = measured[kick["name"]]["refs"] / kick["charge"]
        white, flicker = split_noise(frequency, spectra[kick["name"]])
        gains = {"refs": (0.0, -shift), "launch": (shift, shift), "fb": (0.0, shift)}[side]
        windows.append((weight,) + gains + (white, flicker))
    return windows


def cyclic_spectrum(windows, f, rho, loop, period):
    white = 0.0
    flicker = 0j
    for weight, gain_u, gain_e, density, flicker_of in windows:
        combined = gain_u - rho * loop * gain_e
        white += weight * abs(combined) ** 2 * density
        flicker += weight * combined * math.sqrt(flicker_of(f))
    return period * white + abs(flicker) ** 2


def stationary_spectrum(gain_u, gain_e, white, flicker_of, f, rho, loop):
    return abs(gain_u - rho * loop * gain_e) ** 2 * (white + flicker_of(f))


def integrating_spectrum(gain_u, density, f, loop_radians):
    return gain_u ** 2 * density / ((2 * math.pi * f) ** 2 + loop_radians ** 2)


def loop_transfer(f, loop_radians):
    return loop_radians / (2j * math.pi * f + loop_radians)


def frequency_grid(points=201):
    return [BAND_LOW * (BAND_HIGH / BAND_LOW) ** (i / (points - 1)) for i in range(points)]


def integrate(grid, values):
    return sum((grid[i] - grid[i - 1]) * (values[i] + values[i - 1]) / 2 for i in range(1, len(grid)))


def jitter(spectra_by_source, grid):
    """rms jitter (s) of the sum, and each source's share of the variance."""
    variances = {name: integrate(grid, values) for name, values in spectra_by_source.items()}
    total = sum(variances.values())
    if not total > 0:
        raise Failure("the integrated phase noise is not positive")
    return math.sqrt(total), {name: variance / total for name, variance in variances.items()}


def group_shares(source_shares, source_groups):
    shares = {group: 0.0 for group in GROUPS}
    for name, share in source_shares.items():
        shares[source_groups[name]] += share
    return shares


def largest(shares):
    """Name with the largest share; ties go to the first name in order."""
    best = None
    for name in shares:
        if best is None or shares[name] > shares[best]:
            best = name
    return best


def phase_noise_dbc(jitter_density, output_frequency):
    return 10 * math.log10((2 * math.pi * output_frequency) ** 2 * jitter_density / 2)


# the loop, and the sources grouped

def loop_parameters(kicks, shifts, pump_current, period):
    """Shift of the output edges and of the loop error for a charge on vctrl, the pump's gain a
    period, the loop's corner (rad/s) and rho."""
    kick = next(kick for kick in kicks if kick["kind"] == "vctrl")
    row = shifts[kick["launch"] + 1]
    gain_u = sum(row["E%d" % tap] for tap in range(1, 9)) / 8 / kick["charge"]
    gain_e = (row["fb"] - row["refs"]) / kick["charge"]
    gain = abs(pump_current * gain_e)
    if not 0 < gain < 1:
        raise Failure("the pump's gain a period is %g, outside 0 to 1" % gain)
    if gain_u == 0 or gain_e == 0 or (gain_u > 0) != (gain_e > 0):
        raise Failure("a charge on vctrl moves the output and the loop error apart (%g, %g s/C)" % (gain_u, gain_e))
    return gain_u, gain_e, gain, -math.log(1 - gain) / period, gain_u / gain_e


def pulse_gains(kick, shifts):
    """Whole-period sensitivities (s/A) of the output edges and the loop error to a current on a node,
    from a pulse one period long summed over the two launches it reaches; shifts are per edge of its own."""
    gain_u = gain_e = 0.0
    for launch in (kick["launch"], kick["launch"] + 1):
        row = shifts[launch]
        gain_u += sum(row["E%d" % tap] for tap in range(1, 9)) / 8
        gain_e += row["fb"] - row["refs"]
    return gain_u / kick["current"], gain_e / kick["current"]


def build_sources(kicks, measured, shifts, own, frequency, spectra, reset_pulse, pump_current, period):
    """Every noise source as (group, function of f, rho and L giving its Sx), and the loop."""
    by_kind = {}
    for kick in kicks:
        if not kick.get("check"):
            by_kind.setdefault((kick["kind"], kick.get("edge", 0) % 2 if kick["kind"] in
                                ("trim_out", "select", "combiner", "shared", "clock") else None), []).append(kick)

    def kind(name, parity=None):
        if (name, parity) not in by_kind:
            raise Failure("no kicks of %s" % name)
        return by_kind[(name, parity)]

    sources = {}
    for stage in range(1, 9):
        rep = kind("stage_rise") if stage % 2 == 0 else kind("stage_fall")
        sources["stage%d" % stage] = ("line", line_stage_windows(rep, measured, stage, frequency, spectra))
        rep = kind("mid_rise") if stage % 2 == 0 else kind("mid_fall")
        sources["trim%d_first" % stage] = ("trims", trim_windows(rep, measured, stage, frequency, spectra))
        sources["trim%d_second" % stage] = ("trims", edge_windows(kind("trim_out", stage % 2), measured,
                                                                 frequency, spectra))
        pulse = "set%d" % (stage // 2 - 1) if stage % 2 == 0 else "clear%d" % ((stage - 3) // 2 % 4)
        sources["combiner_" + pulse] = ("combiner", edge_windows(kind("select", stage % 2), measured,
                                                                 frequency, spectra))
    # one device set drives every edge of a direction, so its flicker adds up over the four windows
    for name, kind_name in (("combiner_out", "combiner"), ("buffer_input", "shared"), ("buffer_output", "clock")):
        for parity, direction in ((0, "rise"), (1, "fall")):
            windows = 4 * edge_windows(kind(kind_name, parity), measured, frequency, spectra)
            sources["%s_%s" % (name, direction)] = ("combiner" if kind_name == "combiner" else "buffer", windows)
    for name, twin, kind_name in (("copy_shaping", "launch_shaping", "copy_tap"), ("copy_gate", "launch_gate", "copy"),
                                  ("sense_copy_input", "sense_input", "middle"),
                                  ("sense_copy_output", "sense_output", "refs")):
        sources[name] = ("line", reference_windows(kind(kind_name), measured, frequency, spectra, "refs"))
        side = "launch" if twin.startswith("launch") else "fb"
        sources[twin] = ("line", reference_windows(kind(kind_name), measured, frequency, spectra, side))

    gain_u, gain_e, gain, loop_radians, rho = loop_parameters(kicks, shifts, pump_current, period)
    result = {}
    for name, (group, windows) in sources.items():
        result[name] = (group, lambda f, loop, windows=windows: cyclic_spectrum(windows, f, rho, loop, period))
    for node in ("vbn", "vbp"):
        pulse = next(kick for kick in kicks if kick["kind"] == node)
        pulse_u, pulse_e = pulse_gains(pulse, own)
        white, flicker = split_noise(frequency, spectra["bias_" + node])
        result["bias_" + node] = ("bias", lambda f, loop, pulse_u=pulse_u, pulse_e=pulse_e, white=white,
                                  flicker=flicker: stationary_spectrum(pulse_u, pulse_e, white, flicker, f, rho, loop))
    duty = reset_pulse / period
    if not 0 < duty < 1:
        raise Failure("the pfd reset pulse %g s does not fit a period" % reset_pulse)
    on_white, on_flicker = split_noise(frequency, spectra["pump_on"])
    off_white, off_flicker = split_noise(frequency, spectra["pump_off"])

    def pump(f, loop):
        density = (duty * on_white + (1 - duty) * off_white + duty ** 2 * on_flicker(f)
                   + (1 - duty) ** 2 * off_flicker(f))
        return integrating_spectrum(gain_u, density, f, loop_radians)

    result["pump"] = ("pump", pump)
    return result, dict(gain_u=gain_u, gain_e=gain_e, gain=gain, loop_radians=loop_radians, rho=rho, duty=duty)


def source_spectra(sources, loop_radians, grid):
    spectra = {}
    for name, (_, spectrum) in sources.items():
        values = []
        for f in grid:
            value = spectrum(f, loop_transfer(f, loop_radians))
            if not math.isfinite(value) or value < 0:
                raise Failure("source %s gives %g s^2/Hz at %g Hz" % (name, value, f))
            values.append(value)
        spectra[name] = values
    return spectra


# commands

def retarget(points, row, vctrl, measured, period):
    """vctrl where the line's delay is the period, from its delay measured at vctrl and the shape of the
    band's row in the sweep (the sweep's chain and the whole line differ by a ratio)."""
    target = params.interpolate(points, row, vctrl) * period / measured
    for i in range(1, len(points)):
        if (row[i - 1] - target) * (row[i] - target) <= 0 and row[i - 1] != row[i]:
            return points[i - 1] + (row[i - 1] - target) / (row[i - 1] - row[i]) * (points[i] - points[i - 1])
    raise Failure("the band never reaches %g s in the sweep" % target)


def clock_swing(clean, launches):
    """Mean of clk_out's highest and lowest levels between its edges over launches 1 to 8."""
    time, clock = clean["time"], clean["clock"]
    highs, lows = [], []
    for n in range(FIRST_KICK_LAUNCH, 9):
        edges = [launches[n]["clock%d" % tap] for tap in range(1, 9)]
        for tap, (start, end) in enumerate(zip(edges, edges[1:]), 1):
            inside = [value for t, value in zip(time, clock) if start < t < end]
            if not inside:
                raise Failure("no clk_out samples between edges %d and %d of launch %d" % (tap, tap + 1, n))
            (highs if tap % 2 == 0 else lows).append(max(inside) if tap % 2 == 0 else min(inside))
    return sum(highs) / len(highs), sum(lows) / len(lows)


def line_delays(launches, numbers):
    return [launches[n]["fb"] - launches[n]["refs"] for n in numbers]


def command_plan(options):
    clean = read_waveforms(options.clean)
    edges = Edges(clean, options.vdd / 2)
    launches = launch_timing(edges, LAST_LAUNCH + 1)
    delays = line_delays(launches, range(FIRST_KICK_LAUNCH, 9))
    mean_delay = sum(delays) / len(delays)
    if abs(mean_delay - options.period) > LOCK_TOLERANCE:
        raise Failure("the line runs %.1f ps from tap 0 to fb against a %.1f ps period, off lock" %
                      (mean_delay * 1e12, options.period * 1e12))
    band_bits = [options.band >> bit & 1 for bit in (3, 2, 1, 0)]
    kicks = plan_kicks(launches)
    with open(options.sources, "w") as handle:
        handle.write("\n".join(kick_sources(kicks)) + "\n")
    states = noise_states(kicks, clean, options.vdd)
    includes = [options.header, options.netlist]
    for circuit, text in noise_decks(states, band_bits, options.title, includes).items():
        with open("%s%s.sp" % (options.noise_prefix, circuit), "w") as handle:
            handle.write(text)
    with open(options.out, "w") as handle:
        json.dump({"launches": launches, "kicks": [{key: value for key, value in kick.items()} for kick in kicks],
                   "period": options.period}, handle, indent=1)
    high, low = clock_swing(clean, launches)
    print("line_delay_ps = %.2f" % (mean_delay * 1e12))
    print("clock_high_v = %.4f" % high)
    print("clock_low_v = %.4f" % low)
    print("kicks = %d" % len(kicks))


def command_combine(options):
    with open(options.plan) as handle:
        plan = json.load(handle)
    launches, kicks, period = plan["launches"], plan["kicks"], plan["period"]
    kicked = read_waveforms(options.kicked)
    shifts = edge_shifts(launches, Edges(kicked, options.vdd / 2), range(FIRST_KICK_LAUNCH, LAST_LAUNCH + 1))
    ratio = clock_isi(shifts)
    own = tap_shifts(shifts, ratio)
    measured = measured_sensitivities(kicks, own)

    texts = []
    for path in options.noise:
        try:
            with open(path) as handle:
                texts.append((path, handle.read()))
        except OSError as error:
            raise Failure("cannot read %s: %s" % (path, error))
    frequency, spectra, currents = read_noise(texts)
    for kick in kicks:
        if "held" in kick and kick["name"] not in spectra:
            raise Failure("no noise for %s" % kick["name"])
    for name in ("bias_vbn", "bias_vbp", "pump_on", "pump_off"):
        if name not in spectra:
            raise Failure("no noise for %s" % name)
    if "pump_up" not in currents:
        raise Failure("no pump current in the noise logs")
    try:
        with open(options.pfd) as handle:
            reset_pulse, _ = params.single(handle.read(), "pfd", 2, options.pfd)
    except OSError as error:
        raise Failure("cannot read %s: %s" % (options.pfd, error))

    checks = [kick for kick in kicks if kick.get("check")]
    if len(checks) != 1:
        raise Failure("one kick at twice the charge expected, %d planned" % len(checks))
    single = next(kick for kick in kicks if kick["kind"] == checks[0]["kind"] and not kick.get("check")
                  and kick["sample"] == checks[0]["sample"])
    if measured[single["name"]]["refs"] == 0:
        raise Failure("the linearity kick moved nothing")
    linearity = (measured[checks[0]["name"]]["refs"] / measured[single["name"]]["refs"]) * (
        single["charge"] / checks[0]["charge"]) * 2
    leak = max(abs(shifts[n]["fb"]) for n in (7, 8))

    sources, loop = build_sources(kicks, measured, shifts, own, frequency, spectra, reset_pulse,
                                  abs(currents["pump_up"]), period)
    grid = frequency_grid()
    by_source = source_spectra(sources, loop["loop_radians"], grid)
    rms, shares = jitter(by_source, grid)
    groups = {name: group for name, (group, _) in sources.items()}
    group_share = group_shares(shares, groups)
    output_frequency = OUTPUT_MULTIPLE / period
    with open(options.table, "w") as handle:
        handle.write("# frequency_hz total_dbc %s\n" % " ".join("%s_dbc" % group for group in GROUPS))
        for i, f in enumerate(grid):
            totals = {group: sum(by_source[name][i] for name in by_source if groups[name] == group) for group in GROUPS}
            row = [phase_noise_dbc(sum(totals.values()), output_frequency)]
            row += [phase_noise_dbc(totals[group], output_frequency) if totals[group] > 0 else -400 for group in GROUPS]
            handle.write("%.6g %s\n" % (f, " ".join("%.3f" % value for value in row)))

    print("rj_ps = %.4f" % (rms * 1e12))
    for group in GROUPS:
        print("rj_share_%s_pct = %.2f" % (group, group_share[group] * 100))
    top = largest(group_share)
    top_source = largest(shares)
    print("note: largest_source = %s, %.0f%% of the variance; the largest single source is %s (%.0f%%)" %
          (GROUP_TITLES[top], group_share[top] * 100, top_source, shares[top_source] * 100))
    print("loop_bandwidth_mhz = %.2f" % (loop["loop_radians"] / 2 / math.pi / 1e6))
    print("pump_gain = %.4f" % loop["gain"])
    print("output_to_loop_ratio = %.4f" % loop["rho"])
    print("vctrl_step_ps_per_fc = %.4f" % (loop["gain_e"] * 1e12 * 1e-15))
    print("linearity_ratio = %.4f" % linearity)
    print("isolation_leak_fs = %.2f" % (leak * 1e15))
    print("edge_to_edge_ratio = %.4f" % ratio)
    if not 1.8 <= linearity <= 2.2:
        raise Failure("a kick at twice the charge moved refs %.3f times as far, so the kicks are not small" %
                      linearity)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="noise.py")
    commands = parser.add_subparsers(dest="command", required=True)
    point = commands.add_parser("retarget")
    point.add_argument("--directory", required=True)
    point.add_argument("--vdd", type=float, required=True)
    point.add_argument("--period", type=float, required=True)
    point.add_argument("--band", type=int, required=True)
    point.add_argument("--vctrl", type=float, required=True)
    point.add_argument("--lock-log", required=True)
    plan = commands.add_parser("plan")
    plan.add_argument("--clean", required=True)
    plan.add_argument("--vdd", type=float, required=True)
    plan.add_argument("--period", type=float, required=True)
    plan.add_argument("--band", type=int, required=True)
    plan.add_argument("--title", required=True)
    plan.add_argument("--sources", required=True)
    plan.add_argument("--noise-prefix", required=True)
    plan.add_argument("--header", required=True)
    plan.add_argument("--netlist", required=True)
    plan.add_argument("--out", required=True)
    combine = commands.add_parser("combine")
    combine.add_argument("--plan", required=True)
    combine.add_argument("--kicked", required=True)
    combine.add_argument("--noise", nargs="+", required=True)
    combine.add_argument("--pfd", required=True)
    combine.add_argument("--vdd", type=float, required=True)
    combine.add_argument("--table", required=True)
    options = parser.parse_args(arguments)

    try:
        if options.command == "retarget":
            points, delays = params.line_table(params.read_log(options.directory, "sweep.log"), options.vdd)
            with open(options.lock_log) as handle:
                refs, fb = params.single(handle.read(), "lock", 2, options.lock_log)
            if not fb > refs:
                raise Failure("%s: fb does not follow refs" % options.lock_log)
            print("%.4f" % retarget(points, delays[options.band], options.vctrl, fb - refs, options.period))
        elif options.command == "plan":
            command_plan(options)
        else:
            command_combine(options)
    except (Failure, params.Failure, OSError) as error:
        print("noise.py: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
