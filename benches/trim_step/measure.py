import argparse
import math
import sys

CYCLES_PER_PERIOD = 4
PERIODS_PER_LOGIC_CYCLE = 4
LINES = 8
BITS = (4, 3, 2, 1, 0)


class Failure(Exception):
    pass


def read_waveform(path):
    """Columns by name of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise Failure("%s: %s" % (path, error.strerror))
    if not lines:
        raise Failure("%s: empty file" % path)
    names = [name.lower() for name in lines[0]]
    if names[0] != "time":
        raise Failure("%s: first column is '%s', expected 'time'" % (path, names[0]))
    columns = [[] for _ in names]
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise Failure("%s:%d: %d fields, expected %d" % (path, number, len(words), len(names)))
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise Failure("%s:%d: a field is not a number" % (path, number))
        if not all(math.isfinite(value) for value in values):
            raise Failure("%s:%d: a field is not finite" % (path, number))
        if columns[0] and values[0] < columns[0][-1]:
            raise Failure("%s:%d: time goes back" % (path, number))
        # ngspice writes a point twice where it cuts a step at a breakpoint, and the later one holds
        if columns[0] and values[0] == columns[0][-1]:
            for column in columns:
                column.pop()
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise Failure("%s: fewer than two rows" % path)
    return dict(zip(names, columns))


def column(wave, name, path):
    if name not in wave:
        raise Failure("%s: no column '%s'" % (path, name))
    return wave[name]


def linear_crossing(time, value, i, level):
    return time[i - 1] + (level - value[i - 1]) / (value[i] - value[i - 1]) * (time[i] - time[i - 1])


def crossing_time(time, value, i, level):
    """Time at which the waveform crosses level between points i - 1 and i, from the cubic through
    the two points on either side. A straight line between two points of a 4 ps step misplaces a
    fast edge by up to a few tenths of a picosecond, and by a different amount when the edge moves
    against the time grid, as a code step does."""
    linear = linear_crossing(time, value, i, level)
    if i < 2 or i + 1 >= len(time):
        return linear
    xs = time[i - 2:i + 2]
    ys = [y - level for y in value[i - 2:i + 2]]

    def cubic(t):
        total = 0.0
        for j in range(4):
            term = ys[j]
            for k in range(4):
                if k != j:
                    term *= (t - xs[k]) / (xs[j] - xs[k])
            total += term
        return total

    low, high = time[i - 1], time[i]
    at_low = cubic(low)
    if at_low * cubic(high) > 0:
        return linear
    for _ in range(60):
        middle = 0.5 * (low + high)
        at_middle = cubic(middle)
        if (at_middle > 0) == (at_low > 0):
            low, at_low = middle, at_middle
        else:
            high = middle
    return 0.5 * (low + high)


def crossings(time, value, vdd, cubic=False):
    """Rising and falling crossings of vdd/2, placed on the cubic through the points around them
    where cubic is set. A crossing counts once the signal has gone on to 70% (or down to 30%) of the
    supply, so a glitch that turns back between those levels is no edge."""
    place = crossing_time if cubic else linear_crossing
    half, high, low = 0.5 * vdd, 0.7 * vdd, 0.3 * vdd
    rising, falling = [], []
    state = None
    last_up = last_down = None
    for i in range(1, len(time)):
        before, after = value[i - 1], value[i]
        if before < half <= after:
            last_up = place(time, value, i, half)
        elif before >= half > after:
            last_down = place(time, value, i, half)
        if after >= high and state != "high":
            if state == "low":
                rising.append(last_up)
            state = "high"
        elif after <= low and state != "low":
            if state == "high":
                falling.append(last_down)
            state = "low"
    return rising, falling


def phase(time, period):
    return math.fmod(time, period)


def circular_distance(a, b, period):
    distance = abs(a - b) % period
    return min(distance, period - distance)


def output_cycles(rising, falling, start, stop, centres, period, source):
    """Cycles and high phases that start at a rise inside [start, stop] and end before stop, each
    labelled by the output rise (0 to 3) whose phase it starts at."""
    rises = [t for t in rising if start <= t <= stop]
    if len(rises) < 2:
        raise Failure("%s: fewer than two output rises after %.4g s" % (source, start))
    labels = []
    for t in rises:
        distances = [circular_distance(phase(t, period), centre, period) for centre in centres]
        label = min(range(len(centres)), key=lambda k: distances[k])
        if distances[label] > period / 16:
            raise Failure("%s: output rise at %.6g s lies %.3g ps from every rise of the held codes" %
                          (source, t, distances[label] * 1e12))
        labels.append(label)
    cycles = []
    for i in range(len(rises) - 1):
        if labels[i + 1] != (labels[i] + 1) % CYCLES_PER_PERIOD:
            raise Failure("%s: output rise %d follows rise %d at %.6g s, so an edge is missing or extra" %
                          (source, labels[i + 1], labels[i], rises[i + 1]))
        falls = [t for t in falling if rises[i] < t < rises[i + 1]]
        if len(falls) != 1:
            raise Failure("%s: %d output falls between the rises at %.6g and %.6g s, 1 expected" %
                          (source, len(falls), rises[i], rises[i + 1]))
        cycles.append((labels[i], rises[i], rises[i + 1] - rises[i], falls[0] - rises[i]))
    return cycles


def first_rises(rising, start, period, source):
    rises = [t for t in rising if start <= t < start + period]
    if len(rises) != CYCLES_PER_PERIOD:
        raise Failure("%s: %d output rises in the reference period after %.4g s, %d expected" %
                      (source, len(rises), start, CYCLES_PER_PERIOD))
    return [phase(t, period) for t in rises]


def signed_difference(a, b, period):
    return (a - b + period / 2) % period - period / 2


def mean_phase(values, period):
    first = values[0]
    return first + sum(signed_difference(value, first, period) for value in values) / len(values)


def edge_phases(cycles, period):
    """Mean phase of each output rise and of the fall that follows it, by label."""
    rises = {label: [] for label in range(CYCLES_PER_PERIOD)}
    falls = {label: [] for label in range(CYCLES_PER_PERIOD)}
    for label, time, _, high in cycles:
        rises[label].append(phase(time, period))
        falls[label].append(phase(time + high, period))
    return ([mean_phase(rises[k], period) for k in range(CYCLES_PER_PERIOD)],
            [mean_phase(falls[k], period) for k in range(CYCLES_PER_PERIOD)])


def held_spans(runs, settle):
    """Least and greatest cycle and high phase of each label over the held runs. Each run must
    repeat itself within settle, or the line has not settled."""
    spans = {}
    for source, cycles in runs:
        for kind, index in (("cycle", 2), ("high", 3)):
            for label in range(CYCLES_PER_PERIOD):
                values = [entry[index] for entry in cycles if entry[0] == label]
                if not values:
                    raise Failure("%s: no %s %d" % (source, kind, label))
                if max(values) - min(values) > settle:
                    raise Failure("%s: %s %d varies by %.3g ps with the codes held, so the line has not settled" %
                                  (source, kind, label, (max(values) - min(values)) * 1e12))
                low, high = spans.get((kind, label), (math.inf, -math.inf))
                spans[(kind, label)] = (min(low, min(values)), max(high, max(values)))
    return spans


def largest_move(cycles, spans):
    """Largest distance of any cycle or high phase outside the span of its held values, with where."""
    worst = (0.0, None)
    for label, time, cycle, high in cycles:
        for kind, value in (("cycle", cycle), ("high", high)):
            low, top = spans[(kind, label)]
            move = max(0.0, value - top, low - value)
            if move > worst[0]:
                worst = (move, (kind, label, time))
    return worst



def sample(time, values, at):
    low, high = 0, len(time) - 1
    if not time[low] <= at <= time[high]:
        raise Failure("%.6g s lies outside the waveform" % at)
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    fraction = (at - time[low]) / (time[high] - time[low])
    return values[low] + fraction * (values[high] - values[low])


def staged_steady(wave, path, vdd, start, stop):
    """The staged code bits must not change from start to stop."""
    time = wave["time"]
    for bit in BITS:
        up, down = crossings(time, column(wave, "v(code%d)" % bit, path), vdd)
        if any(start <= t <= stop for t in up + down):
            raise Failure("%s: staged code bit %d changes between %.4g and %.4g s, where the codes should hold" %
                          (path, bit, start, stop))


def apply_edges(wave, path, vdd):
    return crossings(wave["time"], column(wave, "v(apply)", path), vdd)


def taken_code(wave, path, vdd, line, at):
    code = 0
    for bit in BITS:
        code |= (sample(wave["time"], column(wave, "v(held%dc%d)" % (line, bit), path), at) > 0.5 * vdd) << bit
    return code


def held_windows(wave, path, vdd, period, periods):
    """Windows that end at each rise of apply, before any line can take the staged code, and one that
    starts at the last fall of apply, after every line has taken it, with the code that every line
    holds through the window."""
    rises, falls = apply_edges(wave, path, vdd)
    if not rises:
        raise Failure("%s: apply never rises" % path)
    if not falls:
        raise Failure("%s: apply never falls" % path)
    spans = [(rise - periods * period, rise) for rise in rises] + [(falls[-1], falls[-1] + periods * period)]
    windows = []
    for start, stop in spans:
        if start < wave["time"][0]:
            raise Failure("%s: the held window before apply's rise at %.4g s starts before the run" % (path, stop))
        if stop > wave["time"][-1]:
            raise Failure("%s: the run ends inside the held window from %.4g s" % (path, start))
        staged_steady(wave, path, vdd, start, stop)
        code = taken_code(wave, path, vdd, 1, start)
        if code not in (15, 16):
            raise Failure("%s: the lines hold %d from %.4g s, 15 or 16 expected" % (path, code, start))
        for line in range(1, LINES + 1):
            for at in (start, stop):
                taken = taken_code(wave, path, vdd, line, at)
                if taken != code:
                    raise Failure("%s: line %d holds %d at %.4g s where line 1 holds %d" %
                                  (path, line, taken, at, code))
        windows.append((start, code))
    return windows


def staged_checks(wave, path, vdd, start, stop):
    """Least time from a tap rise to a change of a staged code bit, and the tap rises that find a
    staged code other than 15 or 16. The registers must hide both from the lines."""
    time = wave["time"]
    changes = []
    bits = {}
    for bit in BITS:
        bits[bit] = column(wave, "v(code%d)" % bit, path)
        up, down = crossings(time, bits[bit], vdd)
        changes += [t for t in up + down if start <= t <= stop]
    if not changes:
        raise Failure("%s: no staged code bit changes between %.4g and %.4g s" % (path, start, stop))
    nearest = math.inf
    mixed = 0
    for line in range(1, LINES + 1):
        rises, _ = crossings(time, column(wave, "v(tap%d)" % line, path), vdd)
        for t in [t for t in rises if start <= t <= stop]:
            nearest = min(nearest, min(abs(t - change) for change in changes))
            code = 0
            for bit in BITS:
                code |= (sample(time, bits[bit], t) > 0.5 * vdd) << bit
            if code not in (15, 16):
                mixed += 1
    return nearest, mixed


def register_checks(wave, path, vdd, period, start, stop):
    """Per line, the latest settling of a taken code after the line's output fell, the codes other than
    15 or 16 found at the line's input edges, and the changes each way."""
    time = wave["time"]
    settle_max = 0.0
    mixed = 0
    ups, downs = [], []
    for line in range(1, LINES + 1):
        _, output_falls = crossings(time, column(wave, "v(edge%d)" % line, path), vdd)
        changes = []
        for bit in BITS:
            up, down = crossings(time, column(wave, "v(held%dc%d)" % (line, bit), path), vdd)
            changes += [t for t in up + down if start <= t <= stop]
        changes.sort()
        groups = []
        for t in changes:
            if groups and t - groups[-1][-1] < period / 2:
                groups[-1].append(t)
            else:
                groups.append([t])
        up_count = down_count = 0
        for group in groups:
            before = [t for t in output_falls if t <= group[0]]
            if not before:
                raise Failure("%s: line %d takes a code at %.6g s before its output ever fell" % (path, line, group[0]))
            settle_max = max(settle_max, group[-1] - before[-1])
            old = taken_code(wave, path, vdd, line, group[0] - period / 8)
            new = taken_code(wave, path, vdd, line, group[-1] + period / 8)
            if (old, new) == (15, 16):
                up_count += 1
            elif (old, new) == (16, 15):
                down_count += 1
            else:
                raise Failure("%s: line %d takes %d after %d at %.6g s" % (path, line, new, old, group[0]))
        ups.append(up_count)
        downs.append(down_count)
        rises, falls = crossings(time, column(wave, "v(tap%d)" % line, path), vdd)
        for t in rises + falls:
            if start <= t <= stop and taken_code(wave, path, vdd, line, t) not in (15, 16):
                mixed += 1
    return settle_max, mixed, min(ups), min(downs)


def lock_error(wave, path, vdd, period, at):
    """Phase error of the sensed edges in the two reference periods after at."""
    refs, _ = crossings(wave["time"], column(wave, "v(refs)", path), vdd)
    feedback, _ = crossings(wave["time"], column(wave, "v(fb)", path), vdd)
    errors = []
    for reference in [t for t in refs if t >= at][:2]:
        later = [t for t in feedback if t > reference + period / 2]
        if not later:
            raise Failure("%s: no feedback edge after the reference edge at %.6g s" % (path, reference))
        errors.append(later[0] - reference - period)
    if len(errors) != 2:
        raise Failure("%s: fewer than two reference edges after %.6g s" % (path, at))
    if abs(errors[1] - errors[0]) > 0.5e-12:
        raise Failure("%s: the phase error moves from %.3g to %.3g ps in one period, so the line has not settled" %
                      (path, errors[0] * 1e12, errors[1] * 1e12))
    return errors[1]


def arrival_span(arrivals, period):
    """Shortest arc of the period that holds every arrival phase."""
    if not arrivals:
        return 0.0
    phases = sorted(value % period for value in arrivals)
    gaps = [b - a for a, b in zip(phases, phases[1:])] + [phases[0] + period - phases[-1]]
    return period - max(gaps)


def window_steps(windows, period):
    """Shift of each output rise and fall from code 15 to 16, from (centre, code, rise phases, fall
    phases) of the held windows in time order. Where a window has windows of the other code on both
    sides, their phases are interpolated to its centre, so the line's slow settling cancels, and the
    shifts of such windows are averaged. With only two windows the shift is their plain difference."""
    estimates = []
    for before, window, after in zip(windows, windows[1:], windows[2:]):
        if before[1] != after[1] or window[1] == before[1]:
            continue
        weight = (window[0] - before[0]) / (after[0] - before[0])
        shift = []
        for kind in (2, 3):
            for k in range(CYCLES_PER_PERIOD):
                drift = signed_difference(after[kind][k], before[kind][k], period)
                other = before[kind][k] + weight * drift
                difference = signed_difference(other, window[kind][k], period)
                shift.append(difference if window[1] == 15 else -difference)
        estimates.append(shift)
    if not estimates:
        codes = {window[1]: window for window in windows}
        if sorted(codes) != [15, 16]:
            raise Failure("held windows of codes %s, 15 and 16 expected" % sorted(codes))
        return [signed_difference(codes[16][kind][k], codes[15][kind][k], period)
                for kind in (2, 3) for k in range(CYCLES_PER_PERIOD)]
    return [sum(values) / len(values) for values in zip(*estimates)]


def held_drift(windows, period):
    """Largest move of any output edge between two held windows of the same code."""
    drift = 0.0
    for i, first in enumerate(windows):
        for second in windows[i + 1:]:
            if second[1] == first[1]:
                for kind in (2, 3):
                    for k in range(CYCLES_PER_PERIOD):
                        drift = max(drift, abs(signed_difference(second[kind][k], first[kind][k], period)))
    return drift


def registers(waveform, codes, vdd, period, held_periods=2):
    """Figures of a run in which the registers take a staged code every third logic cycle."""
    wave = read_waveform(waveform)
    rising, falling = crossings(wave["time"], column(wave, "v(clock)", waveform), vdd, cubic=True)
    code_wave = read_waveform(codes)
    windows = held_windows(code_wave, codes, vdd, period, held_periods)
    if sorted({code for _, code in windows}) != [15, 16]:
        raise Failure("%s: the held windows hold codes %s, 15 and 16 expected" %
                      (codes, sorted({code for _, code in windows})))
    centres = first_rises(rising, windows[0][0], period, waveform)

    held = {15: [], 16: []}
    for held_start, code in windows:
        held[code].append(("%s, code %d at %.4g s" % (waveform, code, held_start),
                           output_cycles(rising, falling, held_start, held_start + held_periods * period,
                                         centres, period, waveform)))
    spans = held_spans(held[15] + held[16], 0.1e-12)
    phases = []
    for held_start, code in windows:
        cycles = output_cycles(rising, falling, held_start, held_start + held_periods * period, centres, period,
                               waveform)
        phases.append((held_start + held_periods * period / 2, code) + edge_phases(cycles, period))
    steps = window_steps(phases, period)
    step = max(abs(s) for s in steps)
    if step < 0.05e-12:
        raise Failure("codes 15 and 16 move no output edge by more than %.3g ps, so the trim step is about zero" %
                      (step * 1e12))

    start = windows[0][0]
    stop = windows[-1][0] + held_periods * period
    cycles = output_cycles(rising, falling, start, stop, centres, period, waveform)
    move, where = largest_move(cycles, spans)
    settle, mixed, ups, downs = register_checks(code_wave, codes, vdd, period, start, stop)
    nearest, staged_mixed = staged_checks(code_wave, codes, vdd, start, stop)

    apply_rises, _ = apply_edges(code_wave, codes, vdd)
    refs, _ = crossings(wave["time"], column(wave, "v(refs)", waveform), vdd)
    arrivals = []
    for rise in [t for t in apply_rises if start <= t <= stop]:
        before = [t for t in refs if t <= rise]
        if before:
            arrivals.append(rise - before[-1])

    figures = [
        ("lock_error_ps", lock_error(wave, waveform, vdd, period, windows[0][0]) * 1e12),
        ("move_max_steps", move / step),
        ("move_max_ps", move * 1e12),
        ("step_max_ps", step * 1e12),
        ("step_min_ps", min(steps) * 1e12),
        ("held_drift_ps", held_drift(phases, period) * 1e12),
        ("logic_cycles", (cycles[-1][1] + cycles[-1][2] - cycles[0][1]) / (PERIODS_PER_LOGIC_CYCLE * period)),
        ("output_cycles", len(cycles)),
        ("code_to_edge_min_ps", nearest * 1e12),
        ("mixed_codes", staged_mixed),
        ("take_after_fall_max_ps", settle * 1e12),
        ("mixed_codes_at_edges", mixed),
        ("changes_up_min", ups),
        ("changes_down_min", downs),
        ("apply_arrivals", len(arrivals)),
        ("apply_arrival_span_ps", arrival_span(arrivals, period) * 1e12),
    ]
    if where is not None:
        figures.append(("move_max_at_ns", where[2] * 1e9))
    return figures



def next_vctrl(history, tolerance, probe=0.005, largest_step=0.03, runs=6):
    """Next control voltage of a secant search for zero phase error, or None once the last point is
    within tolerance. A slow line (positive error) needs a higher vctrl."""
    if not history:
        raise Failure("no point in the lock search")
    vctrl, error = history[-1]
    if abs(error) <= tolerance:
        return None
    if len(history) >= runs:
        raise Failure("the lock search ends %.3g ps from lock after %d runs" % (error * 1e12, runs))
    if len(history) == 1:
        return vctrl + (probe if error > 0 else -probe)
    previous_vctrl, previous_error = history[-2]
    slope = (error - previous_error) / (vctrl - previous_vctrl)
    if not slope < 0:
        raise Failure("the phase error does not fall as vctrl rises (%.3g ps/V)" % (slope * 1e12))
    step = -error / slope
    return vctrl + max(-largest_step, min(largest_step, step))


def read_history(path):
    history = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if len(words) != 2:
                raise Failure("%s:%d: needs 'VCTRL ERROR'" % (path, number))
            history.append((float(words[0]), float(words[1])))
    return history


def main(arguments):
    parser = argparse.ArgumentParser(prog="measure.py")
    commands = parser.add_subparsers(dest="command", required=True)
    search = commands.add_parser("next-vctrl")
    search.add_argument("history")
    search.add_argument("--tolerance", type=float, required=True)
    checked = commands.add_parser("registers")
    checked.add_argument("waveform")
    checked.add_argument("--codes", required=True)
    checked.add_argument("--vdd", type=float, required=True)
    checked.add_argument("--period", type=float, required=True)
    checked.add_argument("--lock-limit", type=float, required=True, help="ps")
    options = parser.parse_args(arguments)

    try:
        if options.command == "next-vctrl":
            vctrl = next_vctrl(read_history(options.history), options.tolerance)
            print("done" if vctrl is None else "%.5f" % vctrl)
        else:
            figures = registers(options.waveform, options.codes, options.vdd, options.period)
            for name, value in figures:
                print("%s = %.6g" % (name, value))
            error = dict(figures)["lock_error_ps"]
            if abs(error) > options.lock_limit:
                raise Failure("the line is %.3g ps from lock, so its preset is out of date" % error)
    except Failure as error:
        print("measure.py: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
