import argparse
import math
import os
import sys

BOLTZMANN = 1.380649e-23
BANDS = 16
CODES = 32
WINDOW = (0.25, 0.45)

# control voltages of every table, denser inside the control window
# the rails stay 25 mV inside the supply because a pump current falls to leakage there and can change sign
OUTSIDE_LOW = (0.025, 0.125, 0.2)
INSIDE = (0.25, 0.29, 0.33, 0.37, 0.41, 0.45)
OUTSIDE_HIGH = (0.55,)

# one edge through the whole line in every band, at a table point inside the control window
WHOLE_LINE_V = 0.37

# vctrl steps of the lag deck, alternately up and down, each this share of a period ahead of a reference rise,
# with reference cycles from the start to the first step and from one step to the next
LAG_STEP_V = 0.005
LAG_LEADS = (0.02, 0.05, 0.1, 0.2, 0.35, 0.5, 0.7, 0.9)
LAG_SETTLE = 5
LAG_CYCLES = 3

# the drawn integrating capacitor, and the share of one cycle's excess over the other three that
# the model's error (the cycle less a quarter of the reference period) takes
INTEGRATING_F = 100e-15
ERROR_SHARE = 0.75
SELECTS = 4

# comparator trials: offset code and last decision
TRIALS = ((32, 0), (32, 1), (0, 0), (24, 0), (40, 0), (63, 0))


class Failure(Exception):
    pass


def control_points(vdd):
    return list(OUTSIDE_LOW + INSIDE + OUTSIDE_HIGH) + [round(vdd - 0.025, 4)]


def records(text, tag, count, source):
    """Rows of a log that start with tag, as floats, each with exactly count numbers."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != count + 1:
            raise Failure("%s: '%s' needs %d numbers: %s" % (source, tag, count, line.strip()))
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise Failure("%s: '%s' has a value that is not a number: %s" % (source, tag, line.strip()))
        if not all(math.isfinite(value) for value in values):
            raise Failure("%s: '%s' has a value that is not finite: %s" % (source, tag, line.strip()))
        rows.append(values)
    if not rows:
        raise Failure("%s: no '%s' rows" % (source, tag))
    return rows


def single(text, tag, count, source):
    rows = records(text, tag, count, source)
    if len(rows) != 1:
        raise Failure("%s: %d '%s' rows, 1 expected" % (source, len(rows), tag))
    return rows[0]


def interpolate(x, y, at):
    if not x[0] <= at <= x[-1]:
        raise Failure("%g lies outside the swept range %g to %g" % (at, x[0], x[-1]))
    for i in range(1, len(x)):
        if at <= x[i]:
            fraction = (at - x[i - 1]) / (x[i] - x[i - 1])
            return y[i - 1] + fraction * (y[i] - y[i - 1])
    return y[-1]


# line sweep

def switch_band(band_wave, bits, band, time):
    """Adds the band bits' edges at time (ps) to band_wave and returns the new bits."""
    new_bits = [band >> bit & 1 for bit in range(4)]
    for bit in range(4):
        if new_bits[bit] != bits[bit]:
            old = "0" if bits[bit] else "{vdd}"
            new = "0" if new_bits[bit] else "{vdd}"
            band_wave[bit] += ["%gp %s" % (time, old), "%gp %s" % (time + 20, new)]
    return new_bits


def schedule(probe_delay, vdd, half, step="10p"):
    """Time slots, sources and measures of the line sweep.

    Every source edge measures one point, alternately falling and rising, because the two stages of
    the chain then swap their output edges and four times their sum is the line delay either way.
    """
    points = control_points(vdd)
    time = 1000.0
    level = "{vdd}"
    bits = [0, 0, 0, 0]
    vctrl = ["0 %g" % points[0]]
    source = ["0 {vdd}"]
    band_wave = {bit: ["0 {vdd}"] for bit in range(4)}
    measures = []
    slots = []
    previous = points[0]
    edge = 0
    for band in range(BANDS):
        bits = switch_band(band_wave, bits, band, time)
        time += 300
        order = points if band % 2 == 0 else points[::-1]
        for point in order:
            # the probe is the slowest stage, band 0 runs at about 0.4 of band 15, and the delay is flat
            # up to about 0.15 V and falls to about 0.6 at the top of vctrl, so these guesses leave room
            # and line_table checks every slot
            flat = max(0.0, point - 0.15) / (vdd - 0.15)
            stage = probe_delay * (0.5 + 0.5 * band / (BANDS - 1)) * (1 - 0.45 * flat)
            slot = round(170 + 3.2 * stage * 1e12)
            if point != previous:
                vctrl += ["%gp %g" % (time, previous), "%gp %g" % (time + 20, point)]
                previous = point
            falling = edge % 2 == 0
            new = "0" if falling else "{vdd}"
            source += ["%gp %s" % (time + 150, level), "%gp %s" % (time + 170, new)]
            level = new
            start = time + 100
            first, second = ("rise", "fall") if falling else ("fall", "rise")
            measures.append("meas tran a trig v(driven) val=%s td=%gp %s=1 targ v(first) val=%s td=%gp %s=1"
                            % (half, start, first, half, start, second))
            measures.append("meas tran b trig v(first) val=%s td=%gp %s=1 targ v(second) val=%s td=%gp %s=1"
                            % (half, start, second, half, start, first))
            measures.append("meas tran end when v(second)=%s td=%gp %s=1" % (half, start, first))
            measures.append("echo delay %d %g %g $&a $&b $&end" % (band, point, (time + slot) * 1e-12))
            slots.append((band, point, time, slot))
            time += slot
            edge += 1
    stop = time + 100
    lines = ["Vctrl vctrl 0 pwl(" + " ".join(vctrl) + ")",
             "Vsource source 0 pwl(" + " ".join(source) + ")"]
    for bit in range(4):
        lines.append("Vband%d band_source%d 0 pwl(%s)" % (bit, bit, " ".join(band_wave[bit])))
    commands = ["tran 1p %gp 0 %s uic" % (stop, step)] + measures
    return lines, commands, slots


def line_table(text, vdd, source="sweep.log"):
    points = control_points(vdd)
    rows = records(text, "delay", 6, source)
    table = {}
    for band, point, slot_end, a, b, end in rows:
        if band != int(band) or not 0 <= band < BANDS:
            raise Failure("%s: band %g out of range" % (source, band))
        band = int(band)
        if a <= 0 or b <= 0:
            raise Failure("%s: band %d at %g V has a stage delay that is not positive" % (source, band, point))
        if end > slot_end:
            raise Failure("%s: band %d at %g V ran past its time slot" % (source, band, point))
        key = (band, round(point, 4))
        if key in table:
            raise Failure("%s: band %d at %g V measured twice" % (source, band, point))
        table[key] = 4 * (a + b)
    delays = []
    for band in range(BANDS):
        row = []
        for point in points:
            key = (band, round(point, 4))
            if key not in table:
                raise Failure("%s: no delay for band %d at %g V" % (source, band, point))
            row.append(table[key])
        delays.append(row)
    return points, delays


# whole line

def whole_line_schedule(points, delays, half):
    """Sources and measures of one rising edge through the whole line in every band at WHOLE_LINE_V, each in a
    slot sized from the chain's delay.

    The pfd compares rising edges, and the whole line's rise differs from its fall by a few ps, so only the
    rise is measured. The fall follows half the chain's delay behind it, as it does in lock.
    """
    column = points.index(WHOLE_LINE_V)
    time = 500.0
    bits = [0, 0, 0, 0]
    band_wave = {bit: ["0 {vdd}"] for bit in range(4)}
    reference = ["0 0"]
    measures = []
    slots = []
    for band in range(BANDS):
        bits = switch_band(band_wave, bits, band, time)
        delay = delays[band][column] * 1e12
        fall = time + 150 + round(delay / 2)
        reference += ["%gp 0" % (time + 150), "%gp {vdd}" % (time + 170), "%gp {vdd}" % fall, "%gp 0" % (fall + 20)]
        # the shaping stage and the launch gate add about an eighth of the line, and the whole line
        # runs a few percent slower than the chain
        slot = round(250 + 1.8 * delay)
        measures.append("meas tran a when v(xline.tap0)=%s td=%gp rise=1" % (half, time + 100))
        measures.append("meas tran b when v(tap8)=%s td=%gp rise=1" % (half, time + 100))
        measures.append("meas tran c when v(tap8)=%s td=%gp fall=1" % (half, time + 100))
        measures.append("echo whole %d %g %g $&a $&b $&c" % (band, WHOLE_LINE_V, (time + slot) * 1e-12))
        slots.append((band, time, slot))
        time += slot
    lines = ["Vctrl vctrl 0 %g" % WHOLE_LINE_V, "Vref ref_source 0 pwl(" + " ".join(reference) + ")"]
    for bit in range(4):
        lines.append("Vband%d band_source%d 0 pwl(%s)" % (bit, bit, " ".join(band_wave[bit])))
    commands = ["tran 1p %gp 0 5p uic" % (time + 100)] + measures
    return lines, commands, slots


def whole_line_offsets(text, points, delays, source="whole.log"):
    """Whole line less chain in every band, from one rising edge at WHOLE_LINE_V."""
    column = points.index(WHOLE_LINE_V)
    offsets = {}
    for band, point, slot_end, tap0, tap8, fall in records(text, "whole", 6, source):
        if band != int(band) or not 0 <= band < BANDS:
            raise Failure("%s: band %g out of range" % (source, band))
        band = int(band)
        if round(point, 4) != WHOLE_LINE_V:
            raise Failure("%s: band %d measured at %g V, not %g V" % (source, band, point, WHOLE_LINE_V))
        if band in offsets:
            raise Failure("%s: band %d measured twice" % (source, band))
        if not 0 < tap0 < tap8 < fall <= slot_end:
            raise Failure("%s: band %d has no rise and fall from tap 0 to tap 8 inside its slot" % (source, band))
        chain = delays[band][column]
        offsets[band] = tap8 - tap0 - chain
        if abs(offsets[band]) > 0.2 * chain:
            raise Failure("%s: band %d differs from the chain by %.3g s" % (source, band, offsets[band]))
    missing = [band for band in range(BANDS) if band not in offsets]
    if missing:
        raise Failure("%s: no whole-line edge in bands %s" % (source, missing))
    return [offsets[band] for band in range(BANDS)]


def whole_line_table(directory, vdd):
    """The chain's table shifted in every band to the whole line's rising edge."""
    points, delays = line_table(read_log(directory, "sweep.log"), vdd)
    offsets = whole_line_offsets(read_log(directory, "whole.log"), points, delays)
    return points, [[delay + offset for delay in row] for row, offset in zip(delays, offsets)], offsets


def lock_rate_offset(text, points, delays, source="edges.log"):
    """fb less refs of one launch with the line at 1.25 GHz, less the table, at the band and vctrl of the edges
    deck. The pfd compares fb with refs, so the table takes the launch and copy paths' difference as well."""
    band, vctrl, refs, fb = single(text, "lock", 4, source)
    if band != int(band) or not 0 <= band < BANDS:
        raise Failure("%s: band %g out of range" % (source, band))
    values = single(text, "edges", 20, source)
    if abs(refs - values[0]) > 1e-10 or abs(fb - values[1]) > 1e-10:
        raise Failure("%s: refs and fb are not the sensed edges of tap 0 and tap 8" % source)
    table = interpolate(points, delays[int(band)], vctrl)
    offset = fb - refs - table
    if abs(offset) > 0.1 * table:
        raise Failure("%s: fb less refs at the lock point differs from the table by %.3g s" % (source, offset))
    return offset


# line lag

def lag_schedule(band, vctrl, half, period):
    """Sources and measures of the lag deck at a band and vctrl, with a reference rise every period from 1 ns.

    Every rise is paired with the first rise of tap 8 at least half a period after it, because the line runs
    close to one period, and with the first rise of refs after it, where the pfd compares.
    """
    cycle = period * 1e12
    start = 1000.0
    level = vctrl
    wave = ["0 %g" % vctrl]
    rows = []
    for step, lead in enumerate(LAG_LEADS):
        time = start + (LAG_SETTLE + LAG_CYCLES * step - lead) * cycle
        change = LAG_STEP_V if step % 2 == 0 else -LAG_STEP_V
        wave += ["%gp %g" % (time - 2, level), "%gp %g" % (time + 2, level + change)]
        level += change
        rows.append("echo step %d %g %g" % (step, time * 1e-12, change))
    rises = LAG_SETTLE + LAG_CYCLES * len(LAG_LEADS) + 2
    measures = []
    for rise in range(rises):
        measures.append("meas tran r when v(ref)=%s td=%gp rise=1" % (half, start + rise * cycle - 100))
        measures.append("let late = r + %gp" % (cycle / 2))
        measures.append("meas tran t when v(tap8)=%s td=$&late rise=1" % half)
        measures.append("meas tran c when v(refs)=%s td=$&r rise=1" % half)
        measures.append("let delay = t - r")
        measures.append("let lead = c - r")
        measures.append("echo edge %d $&r $&delay $&lead" % rise)
    stop = start + (rises + 1) * cycle
    lines = ["Vctrl vctrl 0 pwl(" + " ".join(wave) + ")",
             "Vref ref_source 0 pulse(0 {vdd} %gp 20p 20p %gp %gp)" % (start, cycle / 2 - 20, cycle)]
    for bit in range(4):
        lines.append("Vband%d band_source%d 0 %s" % (bit, bit, "0" if band >> bit & 1 else "{vdd}"))
    commands = ["tran 1p %gp 0 5p uic" % stop] + rows + measures
    return lines, commands


def flight_share(launch, flight, step, tau):
    """Share of a vctrl step at time step that an edge launched at launch and in the line for flight takes, when
    it moves through the line at an even pace and every stage ahead of it follows vctrl through one lag tau."""
    end = launch + flight
    if step >= end:
        return 0.0
    start = max(launch, step)
    return ((end - start) - tau * (math.exp(-(start - step) / tau) - math.exp(-(end - step) / tau))) / flight


def solve(matrix, right):
    """Gaussian elimination with partial pivoting of a small dense system."""
    size = len(right)
    rows = [list(row) + [value] for row, value in zip(matrix, right)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise Failure("the lag fit's levels are not determined")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            ratio = rows[row][column] / rows[column][column]
            rows[row] = [a - ratio * b for a, b in zip(rows[row], rows[column])]
    values = [0.0] * size
    for row in range(size - 1, -1, -1):
        values[row] = (rows[row][size] - sum(rows[row][k] * values[k] for k in range(row + 1, size))) / rows[row][row]
    return values


def lag_levels(edges, steps, tau):
    """Settled delays before the first step and after each step that fit the edges best for one time constant,
    and the sum of squared misses. Each edge takes its flight_share of every step."""
    count = len(steps) + 1
    normal = [[0.0] * count for _ in range(count)]
    right = [0.0] * count
    terms = []
    for launch, delay, flight in edges:
        shares = [flight_share(launch, flight, time, tau) for time, _ in steps]
        weights = [1 - shares[0]] + [shares[j] - shares[j + 1] for j in range(len(steps) - 1)] + [shares[-1]]
        for i in range(count):
            right[i] += weights[i] * delay
            for k in range(count):
                normal[i][k] += weights[i] * weights[k]
        terms.append((delay, weights))
    levels = solve(normal, right)
    misses = sum((delay - sum(w * level for w, level in zip(weights, levels))) ** 2 for delay, weights in terms)
    return levels, misses


def line_lag(text, source="lag.log"):
    """Time constant by which every stage of the line follows vctrl, the rms miss of the fit, the delay change per
    volt and the time from a reference rise to its compare at refs, from the steps and edges of the lag deck. An
    edge in the line at a step takes the share of the stages ahead of it, as the model moves it."""
    steps = sorted(records(text, "step", 3, source))
    edges = sorted(records(text, "edge", 4, source))
    if [row[0] for row in steps] != list(range(len(steps))) or len(steps) < 4:
        raise Failure("%s: steps %s, four or more numbered from 0 expected" % (source, [row[0] for row in steps]))
    if [row[0] for row in edges] != list(range(len(edges))):
        raise Failure("%s: edges are missing or repeated" % source)
    steps = [(time, change) for _, time, change in steps]
    if any(later[0] <= earlier[0] for earlier, later in zip(steps, steps[1:])):
        raise Failure("%s: the steps do not follow one another" % source)
    if not any(change > 0 for _, change in steps) or not any(change < 0 for _, change in steps):
        raise Failure("%s: vctrl is not stepped both ways" % source)
    launches = [row[1] for row in edges]
    spacing = sorted(later - earlier for earlier, later in zip(launches, launches[1:]))
    if not spacing:
        raise Failure("%s: fewer than two edges" % source)
    period = spacing[len(spacing) // 2]
    if spacing[0] < 0.99 * period or spacing[-1] > 1.01 * period:
        raise Failure("%s: the reference rises are not evenly spaced" % source)
    if edges[-1][1] < steps[-1][0] + 2 * period:
        raise Failure("%s: the edges end before the last step has settled" % source)

    used = []
    leads = []
    for _, launch, delay, lead in edges:
        if not 0.5 * period < delay < 1.5 * period:
            raise Failure("%s: an edge launched at %g s takes %g s, outside half to one and a half periods"
                          % (source, launch, delay))
        if not 0 < lead < 0.5 * period:
            raise Failure("%s: refs follows the reference rise at %g s by %g s, outside half a period"
                          % (source, launch, lead))
        if launch < steps[0][0] - 2.5 * period:
            continue
        used.append((launch, delay, delay))
        leads.append(lead)

    grid = [1e-12 * 10 ** (k / 40) for k in range(161)]
    misses = [lag_levels(used, steps, tau)[1] for tau in grid]
    best = misses.index(min(misses))
    if best in (0, len(grid) - 1):
        raise Failure("%s: the lag fit runs to the end of its range at %g s" % (source, grid[best]))
    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        inner_low, inner_high = high - golden * (high - low), low + golden * (high - low)
        if lag_levels(used, steps, math.exp(inner_low))[1] < lag_levels(used, steps, math.exp(inner_high))[1]:
            high = inner_high
        else:
            low = inner_low
    tau = math.exp((low + high) / 2)
    levels, miss = lag_levels(used, steps, tau)

    slopes = [(after - before) / change for (_, change), before, after in zip(steps, levels, levels[1:])]
    if any(slope >= 0 for slope in slopes):
        raise Failure("%s: a vctrl step does not move the delay against it" % source)
    typical = sorted(slopes)[len(slopes) // 2]
    if any(not 0.5 < slope / typical < 2 for slope in slopes):
        raise Failure("%s: the delay changes per volt %s differ by more than a factor of 2" % (source, slopes))
    rms = math.sqrt(miss / len(used))
    largest = max(abs(change) for _, change in steps) * abs(typical)
    if rms > 0.15 * largest:
        raise Failure("%s: the lag fit misses by %g s rms against steps of %g s" % (source, rms, largest))
    lead = sorted(leads)[len(leads) // 2]
    return tau, rms, typical, lead


# pump mirror

# the devices that copy the line bias current into the pump's up and down currents
MIRROR = (("line_bias", "Npump"), ("charge_pump", "Nicp"), ("charge_pump", "Nup_source"),
          ("charge_pump", "Nreplica_source"), ("charge_pump", "Ndn_source"), ("charge_pump", "Nreplica_sink"))


def subcircuit(text, name, source):
    """The lines of one subcircuit of a netlist, .subckt to .ends."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise Failure("%s: %d definitions of %s, one expected" % (source, len(starts), name))
    for end in range(starts[0], len(lines)):
        if lines[end].lower().startswith(".ends"):
            return lines[starts[0]:end + 1]
    raise Failure("%s: %s has no .ends" % (source, name))


def shifted(lines, name, device, copy, source):
    """A copy of a subcircuit named copy, with device's threshold shifted by one sigma of its fins."""
    result = [lines[0].replace(name, copy, 1)] + lines[1:]
    found = 0
    for i, line in enumerate(result):
        words = line.split()
        if words and words[0] == device:
            count = [word for word in words if word.lower().startswith("nfin=")]
            if len(count) != 1:
                raise Failure("%s: %s in %s has no single nfin" % (source, device, name))
            result[i] = "%s delvtrand={%.6f*vtsigma}" % (line, 1 / math.sqrt(int(count[0].split("=")[1])))
            found += 1
    if found != 1:
        raise Failure("%s: %s appears %d times in %s" % (source, device, found, name))
    return result


def mirror_deck(netlist, source="netlist"):
    """Subcircuit copies and instances of the pump held up and held down on its own line bias, nominal and with
    each mirror device one sigma off, and the measures of their currents at vctrl 0.35 V."""
    copies = []
    lines = []
    measures = []
    for case, (cell, device) in enumerate(((None, None),) + MIRROR):
        bias, pump = "line_bias", "charge_pump"
        if cell:
            copy = "%s_mirror%d" % (cell, case)
            copies += shifted(subcircuit(netlist, cell, source), cell, device, copy, source)
            bias, pump = (copy, pump) if cell == "line_bias" else (bias, copy)
        for side, controls in (("up", "high low low high"), ("down", "low high high low")):
            name = "%s%d" % (side, case)
            lines += ["Xbias_%s vctrl vbn_%s vbp_%s icp_%s vdd 0 %s" % (name, name, name, name, bias),
                      "X%s %s low low icp_%s out_%s vdd 0 %s" % (name, controls, name, name, pump),
                      "Vmeter_%s out_%s vctrl 0" % (name, name)]
            lines += ["C%s_%s %s_%s 0 {cwire}" % (node, name, node, name) for node in ("vbn", "vbp", "out")]
        measures.append("echo mirror %d $&i(vmeter_up%d) $&i(vmeter_down%d)" % (case, case, case))
    return copies, lines, measures


def mirror_sigma(text, source="mirror.log"):
    """Relative sigma of the mean of the up and down currents from one sigma of each mirror device in turn."""
    rows = records(text, "mirror", 3, source)
    cases = dict((int(case), (up, down)) for case, up, down in rows)
    if sorted(cases) != list(range(len(MIRROR) + 1)) or len(rows) != len(cases):
        raise Failure("%s: mirror cases %s, 0 to %d expected once each" % (source, sorted(cases), len(MIRROR)))
    up, down = cases[0]
    if not (up > 0 and down < 0):
        raise Failure("%s: the nominal pump does not source up and sink down" % source)
    total = 0.0
    for case in range(1, len(MIRROR) + 1):
        shift = 0.5 * (cases[case][0] / up + cases[case][1] / down) - 1
        if abs(shift) > 0.5:
            raise Failure("%s: one sigma of %s moves the pump by %g" % (source, MIRROR[case - 1][1], shift))
        total += shift * shift
    return math.sqrt(total)


# pump

def pump_table(text, points, source="pump_sweep.txt"):
    """Up and down currents at the table points from the DC sweep written by wrdata."""
    sweep, up, down = [], [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise Failure("%s:%d: not a number: %s" % (source, number, line.strip()))
        if len(values) != 4 or values[0] != values[2]:
            raise Failure("%s:%d: expected vctrl, up meter, vctrl, down meter" % (source, number))
        sweep.append(values[0])
        up.append(values[1])
        down.append(-values[3])
    if len(sweep) < 2 or any(b <= a for a, b in zip(sweep, sweep[1:])):
        raise Failure("%s: the sweep is empty or does not rise" % source)
    up_table = [interpolate(sweep, up, point) for point in points]
    down_table = [interpolate(sweep, down, point) for point in points]
    for point, up_current, down_current in zip(points, up_table, down_table):
        if up_current <= 0 or down_current <= 0:
            raise Failure("%s: pump current not positive at %g V (up %g A, down %g A)"
                          % (source, point, up_current, down_current))
    return up_table, down_table


def capacitance(text, source="pump.log"):
    level, value = single(text, "capacitance", 2, source)
    if level != 0.35 or value <= 0:
        raise Failure("%s: no positive capacitance at 0.35 V" % source)
    return value


# hold

def waveform(text, source):
    time, value = [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            t, v = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise Failure("%s:%d: expected time and value: %s" % (source, number, line.strip()))
        if time and t <= time[-1]:
            raise Failure("%s:%d: time does not rise" % (source, number))
        time.append(t)
        value.append(v)
    if len(time) < 2:
        raise Failure("%s: no waveform" % source)
    return time, value


def crossing(time, value, level, after):
    for i in range(1, len(time)):
        if time[i] <= after:
            continue
        low, high = value[i - 1], value[i]
        if (low - level) * (high - level) <= 0 and low != high:
            return time[i - 1] + (level - low) / (high - low) * (time[i] - time[i - 1])
    raise Failure("the hold step never crosses %g V after %g s" % (level, after))


def hold(text, steps=(60e-9, 120e-9, 180e-9), source="hold_wave.txt"):
    """Hold levels and the slower time constant of the two steps (slow to fast, fast to slow)."""
    time, value = waveform(text, source)

    def settled(end):
        final = interpolate(time, value, end - 0.5e-9)
        if abs(final - interpolate(time, value, end - 5.5e-9)) > 1e-3:
            raise Failure("%s: vctrl has not settled by %g s" % (source, end))
        return final

    slow, fast, slow_again = (settled(end) for end in steps)
    if abs(slow - slow_again) > 2e-3:
        raise Failure("%s: the slow hold level differs by direction (%g V, %g V)" % (source, slow, slow_again))
    if fast <= slow:
        raise Failure("%s: the fast hold level %g V is not above the slow one %g V" % (source, fast, slow))
    rising = crossing(time, value, slow + (1 - math.exp(-1)) * (fast - slow), steps[0]) - steps[0]
    falling = crossing(time, value, fast - (1 - math.exp(-1)) * (fast - slow_again), steps[1]) - steps[1]
    return (slow + slow_again) / 2, fast, max(rising, falling)


# timing blocks

def race_threshold(text, half, source="race.log"):
    """fb - ref at which late flips, midway between the last early and the first late offset (ps)."""
    rows = sorted(records(text, "race", 2, source))
    late = [level > half for _, level in rows]
    flips = [i for i in range(1, len(late)) if late[i] != late[i - 1]]
    if len(flips) != 1 or late[0] or not late[-1]:
        raise Failure("%s: the decisions %s do not flip once from early to late" % (source, late))
    i = flips[0]
    return (rows[i - 1][0] + rows[i][0]) / 2 * 1e-12


def lock_window(text, half, source="lockdet.log"):
    """Half-width of the window, late and early, from copies drifting out of it (ps rows)."""
    rows = sorted(records(text, "window", 3, source))
    widths = []
    for column, side in ((1, "late"), (2, "early")):
        inside = [row[column] > half for row in rows]
        # the first two compares after the supply ramp are not trusted
        if not inside[2]:
            raise Failure("%s: the %s copy is outside the window at %g ps" % (source, side, rows[2][0]))
        outs = [i for i in range(3, len(rows)) if not inside[i]]
        if not outs or any(inside[i] for i in range(outs[0], len(rows))):
            raise Failure("%s: the %s copy does not leave the window once" % (source, side))
        i = outs[0]
        widths.append((rows[i - 1][0] + rows[i][0]) / 2)
    return sum(widths) / 2 * 1e-12


def refmon_trip(text, half, source="refmon.log"):
    last, running, trip = single(text, "refmon", 3, source)
    if running > half:
        raise Failure("%s: lost was high while the reference ran" % source)
    if trip <= last:
        raise Failure("%s: lost rose before the last reference edge" % source)
    return trip - last


def trims(text, source="trim.log"):
    rows = records(text, "trim", 3, source)
    codes = sorted(int(row[0]) for row in rows)
    if codes != list(range(CODES)):
        raise Failure("%s: codes %s, 0 to 31 expected" % (source, codes))
    rows.sort()
    rise = [row[1] for row in rows]
    fall = [row[2] for row in rows]
    if min(rise + fall) <= 0:
        raise Failure("%s: a trim delay is not positive" % source)
    return rise, fall


def tap_ramps(text, source="tap.log"):
    """Full rise and fall times of a linear ramp with the 20-80% times of the chain's tap edges, and the
    high time that puts the falling ramp 300 ps after the rising one starts, all in ps."""
    rise_low, rise_high, fall_high, fall_low = single(text, "tap", 4, source)
    rise = (rise_high - rise_low) / 0.6
    fall = (fall_low - fall_high) / 0.6
    for name, ramp in (("rise", rise), ("fall", fall)):
        if not 10e-12 < ramp < 250e-12:
            raise Failure("%s: a tap %s ramp of %g s is out of range" % (source, name, ramp))
    return 1e12 * rise, 1e12 * fall, 300 - 1e12 * rise


# detector

def detector_slots(text, source="detector.log"):
    """Figures of the whole detector at 5 GHz from benches/detector.py model, keyed by name."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["detector"]:
            continue
        if len(words) != 3:
            raise Failure("%s: garbled line %r" % (source, line))
        try:
            found[words[1]] = float(words[2])
        except ValueError:
            raise Failure("%s: garbled line %r" % (source, line))
    names = ["slope_mv_per_ps", "zero_difference_mv", "common_v"]
    names += ["threshold_select%d_ps" % k for k in range(SELECTS)]
    missing = [name for name in names if name not in found]
    if missing:
        raise Failure("%s: no %s" % (source, ", ".join(missing)))
    if found["slope_mv_per_ps"] <= 0:
        raise Failure("%s: a longer cycle does not raise the difference" % source)
    return found


def comparator(text, source="comparator.log"):
    """Input differences (inp - inm) at which the decision flips, keyed by code and last decision."""
    thresholds = {}
    for code, last, low, high in records(text, "threshold", 4, source):
        if not -0.059 < low < high < 0.059 or high - low > 1e-4:
            raise Failure("%s: code %d has no threshold inside the search (%g to %g V)" % (source, code, low, high))
        thresholds[int(code), int(last)] = (low + high) / 2
    if sorted(thresholds) != sorted(TRIALS):
        raise Failure("%s: thresholds for %s, %s expected" % (source, sorted(thresholds), sorted(TRIALS)))
    return thresholds


def detector(slots, thresholds, temperature, capacitance):
    """Slope, offsets after a low and a high last decision, step per code, the trim's bend, select
    thresholds and noise, in the model's sign and units.

    The model decides longer when slope * (error - threshold) + offset + step * (code - 32) > 0, where
    error is the cycle less a quarter of the reference period. The detector's difference (mean -
    selected) rises by slope_mv_per_ps for each ps that one cycle exceeds the other three, and sits at
    zero_difference_mv in zero-calibration mode. The comparator decides longer when the difference
    exceeds its threshold, which is measured after each last decision, so the model keeps one offset
    for each. The step is the straight line from code 0 to code 63, and the bend is the largest
    distance of codes 24, 32 and 40 from that line, in steps.
    """
    slope = slots["slope_mv_per_ps"] * 1e9 / ERROR_SHARE
    offsets = tuple(slots["zero_difference_mv"] * 1e-3 - thresholds[32, last] for last in (0, 1))
    step = (thresholds[0, 0] - thresholds[63, 0]) / 63
    if step <= 0:
        raise Failure("a larger offset code raises the comparator threshold, against the model's sign")
    bend = max(abs(thresholds[code, 0] - (thresholds[0, 0] - step * code)) for code in (24, 32, 40)) / step
    selects = [slots["threshold_select%d_ps" % k] * 1e-12 * ERROR_SHARE for k in range(SELECTS)]
    noise = math.sqrt(2 * BOLTZMANN * (temperature + 273.15) / capacitance)
    return slope, offsets, step, bend, selects, noise


def lock_point(points, delays, hold_fast, period):
    """The band that the search keeps (the slowest one early at the test level) and the vctrl where its
    delay equals the period."""
    early = [band for band in range(BANDS) if interpolate(points, delays[band], hold_fast) < period]
    if not early:
        raise Failure("no band is early at the test level %g V for a period of %g s" % (hold_fast, period))
    band = max(early)
    row = delays[band]
    for i in range(1, len(points)):
        if (row[i - 1] - period) * (row[i] - period) <= 0 and row[i - 1] != row[i]:
            fraction = (row[i - 1] - period) / (row[i - 1] - row[i])
            return band, points[i - 1] + fraction * (points[i] - points[i - 1])
    raise Failure("band %d never reaches %g s over the swept vctrl" % (band, period))


def edge_offsets(text, source="edges.log"):
    """Offset of each output edge from n/8 of the line delay, from tap n through its trim at mid-code,
    the combiner and the buffer, less the mean over the eight."""
    values = single(text, "edges", 20, source)
    start, end = values[0], values[1]
    taps, trimmed = values[2:10], values[10:18]
    set_delay, clear_delay = values[18], values[19]
    line_delay = end - start
    if line_delay <= 0 or set_delay <= 0 or clear_delay <= 0:
        raise Failure("%s: the line, set and clear delays must be positive" % source)
    previous = start
    for n, (tap, edge) in enumerate(zip(taps, trimmed), 1):
        if not previous < tap < edge:
            raise Failure("%s: tap %d does not follow tap %d, or its trimmed edge does not follow it" %
                          (source, n, n - 1))
        previous = tap
    offsets = [edge - start - n * line_delay / 8 + (set_delay if n % 2 == 0 else clear_delay)
               for n, edge in enumerate(trimmed, 1)]
    mean = sum(offsets) / len(offsets)
    return [offset - mean for offset in offsets]


def flop(text, source="flop.log"):
    rise, fall = single(text, "flop", 2, source)
    if rise <= 0 or fall <= 0:
        raise Failure("%s: flop delays must be positive" % source)
    return max(rise, fall)


def pfd(text, up_current, source="pfd.log"):
    reset, charge = single(text, "pfd", 2, source)
    if reset <= 0:
        raise Failure("%s: no overlap of up and down" % source)
    return reset, charge / up_current


# parameter file

def numbers(values):
    return " ".join("%.6g" % value for value in values)


def read_log(directory, name):
    path = os.path.join(directory, name)
    try:
        with open(path) as handle:
            return handle.read()
    except OSError:
        raise Failure("cannot read %s" % path)


def assemble(directory, corner, vdd, temperature, cscale, scope="whole"):
    def read(name):
        return read_log(directory, name)

    half = vdd / 2
    if scope == "whole":
        points, delays, _ = whole_line_table(directory, vdd)
        rate = lock_rate_offset(read("edges.log"), points, delays)
        delays = [[delay + rate for delay in row] for row in delays]
        line_note = ("# tap 0 to tap 8, a short chain shifted in each band to the whole line's rising edge at %g V "
                     "and by %.3g ps for the whole line at the 1.25 GHz lock point" % (WHOLE_LINE_V, rate * 1e12))
    else:
        points, delays = line_table(read("sweep.log"), vdd)
        line_note = "# line input to tap 8, four times two stages of a short chain"
    up, down = pump_table(read("pump_sweep.txt"), points)
    capacitor = capacitance(read("pump.log"))
    hold_slow, hold_fast, hold_tau = hold(read("hold_wave.txt"))
    pfd_reset, pfd_offset = pfd(read("pfd.log"), interpolate(points, up, 0.35))
    race = race_threshold(read("race.log"), half)
    window = lock_window(read("lockdet.log"), half)
    trip = refmon_trip(read("refmon.log"), half)
    clock_to_output = flop(read("flop.log"))
    lag, _, _, lead = line_lag(read("lag.log"))

    lines = [
        "# measured by benches/model.sh at %s (%g V, %g C) on the schematic" % (corner, vdd, temperature),
        "corner = %s" % corner,
        "vdd = %g" % vdd,
        "vctrl_v = %s" % numbers(points),
        "window_v = %s" % numbers(WINDOW),
        line_note,
    ]
    lines += ["delay_band%d_s = %s" % (band, numbers(delays[band])) for band in range(BANDS)]
    lines += [
        "pump_up_a = %s" % numbers(up),
        "pump_down_a = %s" % numbers(down),
        "# small-signal capacitance at 0.35 V with the pump idle and the line bias on vctrl",
        "capacitor_f = %.6g" % capacitor,
        "# every stage follows vctrl through line_lag_s, and an edge has been in the line for launch_lead_s when the pfd",
        "# compares its reference, from %g mV steps on the whole line at the 1.25 GHz lock point" % (LAG_STEP_V * 1e3),
        "line_lag_s = %.6g" % lag,
        "launch_lead_s = %.6g" % lead,
        "pfd_reset_s = %.6g" % pfd_reset,
        "pfd_offset_s = %.6g" % pfd_offset,
        "race_threshold_s = %.6g" % race,
        "lock_window_s = %.6g" % window,
        "hold_fast_v = %.6g" % hold_fast,
        "hold_slow_v = %.6g" % hold_slow,
        "hold_tau_s = %.6g" % hold_tau,
        "refmon_trip_s = %.6g" % trip,
        "# estimated: a kit flop into a fanout of four, not the logic's own paths",
        "clock_to_output_s = %.6g" % clock_to_output,
    ]
    if scope == "whole":
        rise, fall = trims(read("trim.log"))
        slots = detector_slots(read("detector.log"))
        thresholds = comparator(read("comparator.log"))
        slope, comparator_offsets, step, bend, selects, noise = detector(slots, thresholds, temperature,
                                                                         INTEGRATING_F * cscale)
        offsets = edge_offsets(read("edges.log"))
        lines += [
            "trim_rise_s = %s" % numbers(rise),
            "trim_fall_s = %s" % numbers(fall),
            "# the line at the 1.25 GHz lock point, trims at mid-code, combiner and buffer",
            "edge_offset_s = %s" % numbers(offsets),
            "# whole detector at 5 GHz and the logic's range, slope from the window rates of select 1, offset from the",
            "# zero-calibration slot against the comparator on a resting integrator after a low and a high decision",
            "detector_slope_v_per_s = %.6g" % slope,
            "detector_offset_v = %.6g" % comparator_offsets[0],
            "detector_offset_after_high_v = %.6g" % comparator_offsets[1],
            "# straight line from code 0 to code 63, codes 24, 32 and 40 within %.3g steps of it" % bend,
            "offset_step_v = %.6g" % step,
            "# estimated: kT/C of the two drawn integrating capacitors, comparator noise not included",
            "detector_noise_v = %.6g" % noise,
            "# four equal cycles, each select against the zero-calibration slot",
            "select_threshold_s = %s" % numbers(selects),
        ]
    elif scope != "loop":
        raise Failure("unknown scope %s" % scope)
    estimated = sum(1 for line in lines if line.startswith("# estimated"))
    return "\n".join(lines) + "\n", estimated


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="params.py")
    commands = parser.add_subparsers(dest="command", required=True)
    plan = commands.add_parser("schedule")
    plan.add_argument("--probe", required=True)
    plan.add_argument("--vdd", type=float, required=True)
    plan.add_argument("--half", required=True)
    plan.add_argument("--sources", required=True)
    plan.add_argument("--measures", required=True)
    plan.add_argument("--step", default="10p")
    whole = commands.add_parser("whole-schedule")
    whole.add_argument("--directory", required=True)
    whole.add_argument("--vdd", type=float, required=True)
    whole.add_argument("--half", required=True)
    whole.add_argument("--sources", required=True)
    whole.add_argument("--measures", required=True)
    level = commands.add_parser("common")
    level.add_argument("--detector", required=True)
    point = commands.add_parser("lock-point")
    point.add_argument("--directory", required=True)
    point.add_argument("--vdd", type=float, required=True)
    point.add_argument("--period", type=float, required=True)
    point.add_argument("--table", choices=("chain", "whole"), default="chain")
    lag = commands.add_parser("lag-schedule")
    lag.add_argument("--band", type=int, required=True)
    lag.add_argument("--vctrl", type=float, required=True)
    lag.add_argument("--half", required=True)
    lag.add_argument("--period", type=float, required=True)
    lag.add_argument("--sources", required=True)
    lag.add_argument("--measures", required=True)
    ramp = commands.add_parser("tap-ramp")
    ramp.add_argument("--log", required=True)
    mirror = commands.add_parser("mirror-deck")
    mirror.add_argument("--netlist", required=True)
    mirror.add_argument("--out", required=True)
    sigma = commands.add_parser("mirror-sigma")
    sigma.add_argument("--log", required=True)
    table = commands.add_parser("assemble")
    table.add_argument("--corner", required=True)
    table.add_argument("--vdd", type=float, required=True)
    table.add_argument("--temperature", type=float, required=True)
    table.add_argument("--cscale", type=float, required=True)
    table.add_argument("--directory", required=True)
    table.add_argument("--out", required=True)
    table.add_argument("--scope", choices=("whole", "loop"), default="whole")
    options = parser.parse_args(arguments)

    try:
        if options.command == "schedule":
            with open(options.probe) as handle:
                probe = single(handle.read(), "probe", 2, options.probe)
            if min(probe) <= 0:
                raise Failure("%s: probe delays must be positive" % options.probe)
            lines, commands, _ = schedule(max(probe), options.vdd, options.half, options.step)
            with open(options.sources, "w") as handle:
                handle.write("\n".join(lines) + "\n")
            with open(options.measures, "w") as handle:
                handle.write("\n".join(commands) + "\n")
        elif options.command == "whole-schedule":
            points, delays = line_table(read_log(options.directory, "sweep.log"), options.vdd)
            lines, commands, _ = whole_line_schedule(points, delays, options.half)
            with open(options.sources, "w") as handle:
                handle.write("\n".join(lines) + "\n")
            with open(options.measures, "w") as handle:
                handle.write("\n".join(commands) + "\n")
        elif options.command == "lock-point":
            if options.table == "whole":
                points, delays, _ = whole_line_table(options.directory, options.vdd)
            else:
                points, delays = line_table(read_log(options.directory, "sweep.log"), options.vdd)
            _, hold_fast, _ = hold(read_log(options.directory, "hold_wave.txt"))
            band, vctrl = lock_point(points, delays, hold_fast, options.period)
            print("%d %.4f" % (band, vctrl))
        elif options.command == "lag-schedule":
            lines, commands = lag_schedule(options.band, options.vctrl, options.half, options.period)
            with open(options.sources, "w") as handle:
                handle.write("\n".join(lines) + "\n")
            with open(options.measures, "w") as handle:
                handle.write("\n".join(commands) + "\n")
        elif options.command == "tap-ramp":
            with open(options.log) as handle:
                print("%.1f %.1f %.1f" % tap_ramps(handle.read(), options.log))
        elif options.command == "mirror-deck":
            copies, lines, measures = mirror_deck(read_log(*os.path.split(options.netlist)), options.netlist)
            with open(options.out + ".cir", "w") as handle:
                handle.write("\n".join(copies + lines) + "\n")
            with open(options.out + "_measures.txt", "w") as handle:
                handle.write("\n".join(measures) + "\n")
        elif options.command == "mirror-sigma":
            with open(options.log) as handle:
                print("%.6g" % mirror_sigma(handle.read(), options.log))
        elif options.command == "common":
            with open(options.detector) as handle:
                print("%.6g" % detector_slots(handle.read(), options.detector)["common_v"])
        else:
            text, estimated = assemble(options.directory, options.corner, options.vdd, options.temperature,
                                       options.cscale, options.scope)
            with open(options.out, "w") as handle:
                handle.write(text)
            print("estimated_parameters = %d" % estimated)
            lag, rms, _, lead = line_lag(read_log(options.directory, "lag.log"))
            print("line_lag_ps = %.3f" % (1e12 * lag))
            print("line_lag_rms_ps = %.4f" % (1e12 * rms))
            print("launch_lead_ps = %.3f" % (1e12 * lead))
            if options.scope == "whole":
                points, delays, offsets = whole_line_table(options.directory, options.vdd)
                rate = lock_rate_offset(read_log(options.directory, "edges.log"), points, delays)
                print("line_whole_offset_min_ps = %.3f" % (1e12 * min(offsets)))
                print("line_whole_offset_max_ps = %.3f" % (1e12 * max(offsets)))
                print("line_rate_offset_ps = %.3f" % (1e12 * rate))
    except (Failure, OSError) as error:
        print("params.py: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
