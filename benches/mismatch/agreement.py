import math
import os
import sys

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(here, ".."))
import detector  # noqa: E402
import detector_figures  # noqa: E402

TAPS = 8

# the logic's outputs change this far ahead of the combined clock's crossing, so that behind one kit
# inverter they reach the detector shortly before clk_out rises, as in the detector benches
LOGIC_LEAD = 20e-12

# the four period decisions and then the four duty decisions, in the logic's order
DECISIONS = [(0, select) for select in range(4)] + [(1, select) for select in range(4)]
ZERO_LEAD = 4
INTEGRATION = 32
PHASE0 = 8
STROBE_TO_PRECHARGE = 3
TAIL = 3

# flat stretches of the replayed clock are kept to this many volts
TOLERANCE = 0.5e-3


class Failure(Exception):
    pass


def wave(text, source="combined.txt"):
    """Time and value columns of an ngspice wrdata file with one vector."""
    times, values = [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise Failure("%s:%d: two columns expected" % (source, number))
        try:
            time, value = float(words[0]), float(words[1])
        except ValueError:
            raise Failure("%s:%d: a value is not a number" % (source, number))
        if not (math.isfinite(time) and math.isfinite(value)):
            raise Failure("%s:%d: a value is not finite" % (source, number))
        if times and time <= times[-1]:
            raise Failure("%s:%d: time does not rise" % (source, number))
        times.append(time)
        values.append(value)
    if len(times) < 10:
        raise Failure("%s: too few points" % source)
    return times, values


def crossing_before(times, values, level, end, reach):
    """Last crossing of level in (end - reach, end], by linear interpolation."""
    found = None
    for i in range(1, len(times)):
        if times[i] > end:
            break
        if times[i] <= end - reach:
            continue
        a, b = values[i - 1] - level, values[i] - level
        if a == b or a * b > 0 or (a == 0 and i > 1):
            continue
        found = times[i - 1] + a / (a - b) * (times[i] - times[i - 1])
    if found is None:
        raise Failure("no crossing within %.0f ps before %.1f ps" % (reach * 1e12, end * 1e12))
    return found


def simplify(points, tolerance):
    """Points of a polyline, dropping those that a straight line between kept ones passes within tolerance."""
    kept = [points[0]]
    start = 0
    for end in range(2, len(points)):
        t0, v0 = points[start]
        t1, v1 = points[end]
        for t, v in points[start + 1:end]:
            if abs(v0 + (v1 - v0) * (t - t0) / (t1 - t0) - v) > tolerance:
                kept.append(points[end - 1])
                start = end - 1
                break
    kept.append(points[-1])
    return kept


def pattern(times, values, origin, clock, shift, period, vdd):
    """One reference period of the combined clock, as the combiner drove it, moved to lock.

    clock holds the clk_out edges of taps 1 to 8 after origin, and shift is the line's sensed delay
    less its delay at lock. The crossing of the buffer input before each clk_out edge is moved by n/8
    of the shift, as vctrl would move tap n, and the tap 1 edge of the next launch is the tap 1 edge of
    this one a period later. Returns the points from just before the tap 2 edge, relative to it, and
    the crossing of each tap's edge in that frame, tap 2 first.
    """
    if period <= 0:
        raise Failure("the period must be positive")
    crossings = []
    for n in range(1, TAPS + 1):
        end = origin + clock[n - 1]
        crossings.append(crossing_before(times, values, vdd / 2, end, 60e-12))
    if any(b <= a for a, b in zip(crossings, crossings[1:])):
        raise Failure("the buffer input's edges are out of order")
    moves = [-n * shift / TAPS for n in range(1, TAPS + 1)]
    bounds = [crossings[0] - (crossings[1] - crossings[0]) / 2]
    bounds += [(a + b) / 2 for a, b in zip(crossings, crossings[1:])]
    bounds.append(crossings[-1] + (crossings[-1] - crossings[-2]) / 2)
    points = []
    for n in list(range(2, TAPS + 1)) + [1]:
        move = moves[n - 1] + (period if n == 1 else 0.0)
        for t, v in zip(times, values):
            if bounds[n - 1] <= t <= bounds[n] and (not points or t + move > points[-1][0]):
                points.append((t + move, v))
    start = bounds[1] + moves[1]
    frame = [(t - start, v) for t, v in points if start <= t < start + period]
    if len(frame) < 16:
        raise Failure("too few points in the replayed period")
    edges = [crossings[n - 1] + moves[n - 1] - start for n in range(2, TAPS + 1)]
    edges.append(crossings[0] + moves[0] + period - start)
    return simplify(frame, TOLERANCE), edges


def repeated(frame, period):
    """A pwl source value that holds the frame's first level for one period and then repeats the frame."""
    level = frame[0][1]
    points = [(0.0, level), (period, level)]
    points += [(period + t, v) for t, v in frame if t > 0]
    points.append((2 * period, level))
    words = ["%.5fp %.6g" % (t * 1e12, v) for t, v in points]
    return "pwl(%s) r=%.5fp" % (" ".join(words), period * 1e12)


def schedule():
    """Frame rises of each decision slot, by rise index, and the rise that ends the deck.

    The first slot precharges from the start. Each later one starts with the strobe of the one
    before held high, precharges from STROBE_TO_PRECHARGE rises later, and integrates from its
    frame 0, a tap 8 rise, so that select k picks the cycle that starts at tap 2k + 2.
    """
    slots = []
    start = ZERO_LEAD - 1 - PHASE0
    for _ in DECISIONS:
        first = start + PHASE0
        slots.append({"strobed": start, "precharge": max(start + STROBE_TO_PRECHARGE, 0),
                      "frame": [first, first + INTEGRATION // 2, first + INTEGRATION]})
        start = first + INTEGRATION
    return slots, start + TAIL


def ramps(start, changes):
    return detector.pwl(detector.ramps(1 - start, [(t, 1 - v) for t, v in changes]))


def rise_times(edges, period, count):
    """Crossings of the replayed combined clock that make clk_out rise, the first a period in."""
    offsets = edges[0:TAPS:2]
    return [period + (i // 4) * period + offsets[i % 4] for i in range(count)]


def circuit(frame, period, logic, ties, rest, vdd, search):
    lines = ["Vdd vdd 0 {vdd}", "", "* combined clock of this seed at mid-code, one reference period repeated",
             "Vcombined combined 0 " + repeated(frame, period),
             "Xbuffer combined clock clockb vdd 0 output_buffer", "Cserializer clock 0 {20f*cscale}", "",
             "* logic outputs through kit inverters"]
    for name, (start, changes) in logic.items():
        lines += ["V%s %ssource 0 %s" % (name, name, ramps(start, changes)),
                  "R%s %ssource %sin 100" % (name, name, name),
                  "X%s 0 vdd %sin %s INVx1_ASAP7_75t_R" % (name, name, name)]
    lines += ["X%s 0 vdd %s %s" % (name, name, detector.tie(value)) for name, value in ties.items()]
    if search:
        lines += ["", "* the logic's search: each bit is set for its own step and then takes the complement of",
                  "* that step's decision",
                  "Xdecisionbuffer 0 vdd decisionb decisionbuffered INVx1_ASAP7_75t_R"]
        for bit in range(6):
            lines += ["Xflop%d 0 vdd capture%d decisionbuffered kept%d DFFHQNx1_ASAP7_75t_R" % (bit, bit, bit),
                      "Xcode%d pending%d 0 vdd kept%d enable%d offset%d OA21x2_ASAP7_75t_R"
                      % (bit, bit, bit, bit, bit)]
    lines += ["", "Xbias nbias vdd 0 bias",
              "Xwindow clock clockb align select1 select0 mode1 mode0 charge_selected charge_mean window "
              "steer_selected steer_selectedb steer_mean steer_meanb vdd 0 cycle_window",
              "Xintegrator window steer_selected steer_selectedb steer_mean steer_meanb resetb nbias range1 range0 "
              "selected mean vdd 0 cycle_integrator",
              "Xcompare strobe mean selected offset5 offset4 offset3 offset2 offset1 offset0 decision vdd 0 strongarm",
              "Xsynchronizer 0 vdd decision decisionb INVx1_ASAP7_75t_R",
              ".ic v(selected)=%.6g v(mean)=%.6g " % (vdd, vdd)
              + " ".join("v(%s)=%.6g" % (node, value) for node, value in sorted(rest.items())),
              ".options method=trap klu"]
    return "\n".join(lines) + "\n"


def zero_deck(frame, edges, period, vdd, range_code, rest):
    """The output buffer on the replayed combined clock and the whole detector behind it, in one
    zero-calibration slot followed by the logic's search into kit flops."""
    rises = rise_times(edges, period, 4 * 20)
    frames = [ZERO_LEAD - 1, ZERO_LEAD - 1 + INTEGRATION // 2, ZERO_LEAD - 1 + INTEGRATION]

    def at(index):
        return rises[index] - LOGIC_LEAD

    steps = detector.search_schedule(at(frames[2]))
    strobe = []
    for step in steps:
        strobe += [(step["strobe"], 1), (step["strobe"] + detector.SEARCH_PERIOD / 2, 0)]
    logic = {"align": (1, [(at(frames[0]), 0)]), "resetb": (0, [(at(frames[0]), 1)]),
             "charge_selected": (0, [(at(frames[0]), 1), (at(frames[1]), 0)]),
             "charge_mean": (0, [(at(frames[1]), 1), (at(frames[2]), 0)]), "strobe": (0, strobe)}
    for step in steps:
        bit = step["bit"]
        logic["enable%d" % bit] = (1, []) if bit == 5 else (0, [(step["enable"], 1)])
        logic["capture%d" % bit] = (0, [(step["capture"], 1)])
        logic["pending%d" % bit] = (1, [(step["release"], 0)])
    ties = {"select1": 0, "select0": 0, "mode1": 1, "mode0": 0,
            "range1": range_code >> 1 & 1, "range0": range_code & 1}
    stop = steps[-1]["release"] + 100e-12

    control = [".control", "save v(clock) v(selected) v(mean) v(decision) v(strobe) "
               + " ".join("v(offset%d)" % bit for bit in range(6)),
               "tran 0.5p %.0fp 0 2.5p uic" % (stop * 1e12)]
    for index, step in enumerate(steps):
        control += ["meas tran decided%d find v(decision) at=%.1fp" % (index, (step["capture"] - 20e-12) * 1e12),
                    "echo step %d $&decided%d" % (index, index)]
    for bit in range(6):
        control += ["meas tran code%d find v(offset%d) at=%.1fp" % (bit, bit, (stop - 20e-12) * 1e12),
                    "echo bit %d $&code%d" % (bit, bit)]
    control += ["meas tran leadclock when v(clock)=%g rise=1 td=%.1fp" % (vdd / 2, (rises[frames[2]] - 60e-12) * 1e12),
                "meas tran leadstrobe when v(strobe)=%g rise=1 td=%.1fp" % (vdd / 2, (rises[frames[2]] - 80e-12) * 1e12),
                "let lead = leadclock - leadstrobe", "echo lead $&lead", "echo done", ".endc", ".end"]
    return circuit(frame, period, logic, ties, rest, vdd, True), "\n".join(control) + "\n"


def decision_deck(frame, edges, period, vdd, range_code, rest, code):
    """The same buffer and detector on the code that zero calibration found, one slot for each
    entry of DECISIONS, chained as the logic runs them."""
    if not 0 <= code < 64:
        raise Failure("offset code %d out of range" % code)
    slots, end = schedule()
    rises = rise_times(edges, period, end + 4)

    def at(index):
        return rises[index] - LOGIC_LEAD

    align, resetb, strobe, selected, mean = [], [], [], [], []
    controls = {"select1": [], "select0": [], "mode1": [], "mode0": []}
    for slot, (mode, select) in zip(slots, DECISIONS):
        first, middle, last = slot["frame"]
        if slot is not slots[0]:
            align.append((at(slot["strobed"]), 1))
            strobe.append((at(slot["strobed"]), 1))
            resetb.append((at(slot["precharge"]), 0))
            for name, value in (("select1", select >> 1 & 1), ("select0", select & 1),
                                ("mode1", mode >> 1 & 1), ("mode0", mode & 1)):
                controls[name].append((at(slot["precharge"]), value))
        resetb.append((at(first), 1))
        align.append((at(first), 0))
        strobe.append((at(first), 0))
        selected += [(at(first), 1), (at(middle), 0)]
        mean += [(at(middle), 1), (at(last), 0)]
    strobe.append((at(slots[-1]["frame"][2]), 1))
    logic = {"align": (1, align), "resetb": (0, resetb), "charge_selected": (0, selected),
             "charge_mean": (0, mean), "strobe": (0, strobe)}
    logic.update({name: (0, changes) for name, changes in controls.items()})
    ties = {"range1": range_code >> 1 & 1, "range0": range_code & 1}
    ties.update({"offset%d" % bit: code >> bit & 1 for bit in range(6)})
    stop = rises[end]

    half = vdd / 2
    control = [".control", "save v(clock) v(selected) v(mean) v(decision)", "tran 0.5p %.0fp 0 2.5p uic" % (stop * 1e12)]
    for index, slot in enumerate(slots):
        first, _, last = slot["frame"]
        control += [
            "meas tran start%d find v(selected) at=%.1fp" % (index, (rises[first] - 10e-12) * 1e12),
            "meas tran startmean%d find v(mean) at=%.1fp" % (index, (rises[first] - 10e-12) * 1e12),
            "meas tran selected%d find v(selected) at=%.1fp" % (index, (rises[last] - 10e-12) * 1e12),
            "meas tran mean%d find v(mean) at=%.1fp" % (index, (rises[last] - 10e-12) * 1e12),
            "meas tran decision%d find v(decision) at=%.1fp" % (index, (rises[last + 2] - 10e-12) * 1e12),
            "echo slot %d $&start%d $&startmean%d $&selected%d $&mean%d $&decision%d"
            % (index, index, index, index, index, index)]
    # clk_out over one period inside the first slot, to hold against the edges that it replays
    first = slots[0]["frame"][1] + 1
    names = []
    for n in range(TAPS + 1):
        edge, count = ("rise", n // 2 + 1) if n % 2 == 0 else ("fall", (n + 1) // 2)
        control.append("meas tran clock%d when v(clock)=%g %s=%d td=%.1fp"
                       % (n, half, edge, count, (rises[first] - 50e-12) * 1e12))
        names.append("$&clock%d" % n)
    control += ["echo replay " + " ".join(names), "echo done", ".endc", ".end"]
    return circuit(frame, period, logic, ties, rest, vdd, False), "\n".join(control) + "\n"


def records(text, tag, count, source):
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != [tag]:
            continue
        if len(words) != count + 1:
            raise Failure("%s: garbled %s line: %s" % (source, tag, line.strip()))
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise Failure("%s: garbled %s line: %s" % (source, tag, line.strip()))
        if not all(math.isfinite(value) for value in values):
            raise Failure("%s: %s line not finite: %s" % (source, tag, line.strip()))
        rows.setdefault(values[0] if count > 1 else len(rows), []).append(values)
    return rows


def resting_deck(range_code):
    """The bias and integrator at rest, precharging with every window shut, as the detector benches
    find their resting levels, for the seed's own mismatch."""
    circuit = ["Vdd vdd 0 {vdd}", "Xbias nbias vdd 0 bias",
               "Xlow 0 vdd low TIELOx1_ASAP7_75t_R", "Xhigh 0 vdd high TIEHIx1_ASAP7_75t_R",
               "Xrange1 0 vdd range1 %s" % detector.tie(range_code >> 1 & 1),
               "Xrange0 0 vdd range0 %s" % detector.tie(range_code & 1),
               "Xintegrator low low high low high low nbias range1 range0 selected mean vdd 0 cycle_integrator",
               ".options rshunt=1e10"]
    control = [".control", "op"]
    for node in ("nbias",) + tuple("xintegrator." + name for name in detector.RESTING):
        control += ["let level = v(%s)" % node, "echo level %s $&level" % node]
    control += ["echo done", ".endc", ".end"]
    return "\n".join(circuit) + "\n", "\n".join(control) + "\n"


def resting(text, source="rest.log"):
    """Resting levels by node from the resting deck's log."""
    finished(text, source)
    levels = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["level"]:
            continue
        if len(words) != 3:
            raise Failure("%s: garbled level line: %s" % (source, line.strip()))
        try:
            levels[words[1]] = float(words[2])
        except ValueError:
            raise Failure("%s: garbled level line: %s" % (source, line.strip()))
    wanted = {"nbias"} | {"xintegrator." + name for name in detector.RESTING}
    if set(levels) != wanted:
        raise Failure("%s: resting levels of %s missing" % (source, ", ".join(sorted(wanted - set(levels)))))
    return levels


def finished(text, source):
    if "\ndone\n" not in "\n" + text:
        raise Failure("%s: the run did not finish" % source)


def zero_code(text, vdd, source="zero.log"):
    """The offset code that the search left in the flops, checked against its own decisions, and the
    logic's lead on clk_out."""
    finished(text, source)
    steps = records(text, "step", 2, source)
    bits = records(text, "bit", 2, source)
    if sorted(steps) != list(range(6)) or sorted(bits) != list(range(6)):
        raise Failure("%s: search steps or code bits missing" % source)
    if any(len(rows) != 1 for rows in list(steps.values()) + list(bits.values())):
        raise Failure("%s: a search step or code bit is repeated" % source)
    code = detector_figures.code_from_levels([bits[bit][0][1] for bit in range(6)], vdd)
    answers = iter([1 if steps[index][0][1] > vdd / 2 else 0 for index in range(6)])
    if detector_figures.search(lambda trial: next(answers)) != code:
        raise Failure("%s: the search's decisions do not give the code that the flops hold" % source)
    lead = list(records(text, "lead", 1, source).values())
    if len(lead) != 1 or len(lead[0]) != 1:
        raise Failure("%s: no lead of the logic" % source)
    return code, lead[0][0][0]


def decisions(text, vdd, source="decisions.log"):
    """Each slot's decision, integrated difference and precharge level, and the replayed clk_out
    edges, from one seed's decision log."""
    finished(text, source)
    slots = records(text, "slot", 6, source)
    if sorted(slots) != list(range(len(DECISIONS))) or any(len(rows) != 1 for rows in slots.values()):
        raise Failure("%s: one slot line for each of the %d slots expected" % (source, len(DECISIONS)))
    result = {"slots": []}
    for index in range(len(DECISIONS)):
        _, start, start_mean, selected, mean, decision = slots[index][0]
        result["slots"].append({"precharge_mv": (vdd - min(start, start_mean)) * 1e3,
                                "difference_mv": (mean - selected) * 1e3,
                                "decision": 1 if decision > vdd / 2 else 0})
    replay = list(records(text, "replay", TAPS + 1, source).values())
    if len(replay) != 1 or len(replay[0]) != 1:
        raise Failure("%s: no replayed edges" % source)
    result["replay"] = replay[0][0]
    return result


def replay_cycles(edges):
    """Cycle lengths and high phases of clk_out from its rise, fall, rise, ... over one period."""
    if len(edges) != TAPS + 1 or any(b <= a for a, b in zip(edges, edges[1:])):
        raise Failure("nine rising clk_out edges in order expected")
    lengths = [edges[2 * k + 2] - edges[2 * k] for k in range(4)]
    highs = [edges[2 * k + 1] - edges[2 * k] for k in range(4)]
    return lengths, highs


def agreement(lengths, highs, period, decided):
    """Decisions against the signs of the measured errors.

    decided holds one decision for each entry of DECISIONS, 1 for a long cycle in period mode and a
    long high phase in duty mode. The period error is the cycle less a quarter period, the duty error
    the high phase less half its cycle. Returns the count that agree and the disagreements as
    (mode, select, error in s, decision).
    """
    if len(decided) != len(DECISIONS) or any(value not in (0, 1) for value in decided):
        raise Failure("one decision of 0 or 1 for each slot expected")
    if len(lengths) != 4 or len(highs) != 4 or period <= 0:
        raise Failure("four cycles and a positive period expected")
    count, wrong = 0, []
    for (mode, select), decision in zip(DECISIONS, decided):
        if mode == 0:
            error = lengths[select] - period / 4
        else:
            error = highs[select] - lengths[select] / 2
        if decision == (1 if error > 0 else 0):
            count += 1
        else:
            wrong.append((mode, select, error, decision))
    return count, wrong
