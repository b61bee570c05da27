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
        if columns[0] and values[0] <= columns[0][-1]:
            raise Failure("%s:%d: time does not increase" % (path, number))
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise Failure("%s: fewer than two rows" % path)
    return dict(zip(names, columns))


def column(wave, name, path):
    if name not in wave:
        raise Failure("%s: no column '%s'" % (path, name))
    return wave[name]


def crossings(time, value, vdd):
    """Rising and falling crossings of vdd/2. A crossing counts once the signal has gone on to 70%
    (or down to 30%) of the supply, so a glitch that turns back between those levels is no edge."""
    half, high, low = 0.5 * vdd, 0.7 * vdd, 0.3 * vdd
    rising, falling = [], []
    state = None
    last_up = last_down = None
    for i in range(1, len(time)):
        before, after = value[i - 1], value[i]
        if before < half <= after:
            last_up = time[i - 1] + (half - before) / (after - before) * (time[i] - time[i - 1])
        elif before >= half > after:
            last_down = time[i - 1] + (half - before) / (after - before) * (time[i] - time[i - 1])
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


def code_checks(wave, path, vdd, start, stop, logic_cycles):
    """Every code bit must toggle once a logic cycle. Returns, for the tap rises and for the moments
    each line's code latch shuts, the least time to a change of a code bit and how many of them found
    a code other than 15 or 16."""
    time = wave["time"]
    bits = {}
    changes = []
    for bit in BITS:
        values = column(wave, "v(code%d)" % bit, path)
        up, down = crossings(time, values, vdd)
        toggles = [t for t in up + down if start <= t <= stop]
        if len(toggles) < logic_cycles:
            raise Failure("%s: code bit %d changed %d times in %d logic cycles" %
                          (path, bit, len(toggles), logic_cycles))
        changes += toggles
        bits[bit] = values

    def probe(moments):
        nearest = min(min(abs(t - change) for change in changes) for t in moments)
        mixed = 0
        for t in moments:
            code = 0
            for bit in BITS:
                code |= (sample(time, bits[bit], t) > 0.5 * vdd) << bit
            if code not in (15, 16):
                mixed += 1
        return nearest, mixed

    rises, shuts = [], []
    for line in range(1, LINES + 1):
        tap_rises, _ = crossings(time, column(wave, "v(tap%d)" % line, path), vdd)
        tap_rises = [t for t in tap_rises if start <= t <= stop]
        if not tap_rises:
            raise Failure("%s: tap %d has no rising edge after %.4g s" % (path, line, start))
        _, enable_falls = crossings(time, column(wave, "v(xtrim%d.enable)" % line, path), vdd)
        enable_falls = [t for t in enable_falls if start <= t <= stop]
        if not enable_falls:
            raise Failure("%s: the code latch of line %d never shuts after %.4g s" % (path, line, start))
        rises += tap_rises
        shuts += enable_falls
    return probe(rises) + probe(shuts)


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


def held_code(wave, path, vdd, start, stop):
    """The code that the flops hold from start to stop, which must be 15 or 16 and must not change."""
    time = wave["time"]
    code = 0
    for bit in BITS:
        values = column(wave, "v(code%d)" % bit, path)
        up, down = crossings(time, values, vdd)
        if any(start <= t <= stop for t in up + down):
            raise Failure("%s: code bit %d changes between %.4g and %.4g s, where the codes should hold" %
                          (path, bit, start, stop))
        code |= (sample(time, values, start) > 0.5 * vdd) << bit
    if code not in (15, 16):
        raise Failure("%s: the codes hold %d from %.4g s, 15 or 16 expected" % (path, code, start))
    return code


def measure(waveform, codes, vdd, period, held_starts, held_periods, start, logic_cycles, settle):
    """Figures of the stepping window against the two windows where the codes hold."""
    wave = read_waveform(waveform)
    rising, falling = crossings(wave["time"], column(wave, "v(clock)", waveform), vdd)
    code_wave = read_waveform(codes)
    centres = first_rises(rising, held_starts[0], period, waveform)

    held = {}
    for held_start in held_starts:
        held_stop = held_start + held_periods * period
        code = held_code(code_wave, codes, vdd, held_start, held_stop)
        held[code] = output_cycles(rising, falling, held_start, held_stop, centres, period, waveform)
    if sorted(held) != [15, 16]:
        raise Failure("%s: the held windows hold codes %s, 15 and 16 expected" % (codes, sorted(held)))
    spans = held_spans([("%s, code %d" % (waveform, code), cycles) for code, cycles in held.items()], settle)

    phases = {code: edge_phases(cycles, period) for code, cycles in held.items()}
    steps = [signed_difference(phases[16][kind][k], phases[15][kind][k], period)
             for kind in (0, 1) for k in range(CYCLES_PER_PERIOD)]
    step = max(abs(s) for s in steps)
    if step < 0.05e-12:
        raise Failure("codes 15 and 16 move no output edge by more than %.3g ps, so the trim step is about zero" %
                      (step * 1e12))

    # the window runs half a period past the logic cycles, so its output cycles span all of them
    stop = start + logic_cycles * PERIODS_PER_LOGIC_CYCLE * period + period / 2
    if wave["time"][-1] < stop + period / 2:
        raise Failure("%s: ends at %.4g s, before %d logic cycles after %.4g s" %
                      (waveform, wave["time"][-1], logic_cycles, start))
    cycles = output_cycles(rising, falling, start, stop, centres, period, waveform)
    move, where = largest_move(cycles, spans)
    nearest, mixed, nearest_shut, mixed_shut = code_checks(code_wave, codes, vdd, start, stop, logic_cycles)

    figures = [
        ("move_max_steps", move / step),
        ("move_max_ps", move * 1e12),
        ("step_max_ps", step * 1e12),
        ("step_min_ps", min(steps) * 1e12),
        ("logic_cycles", (cycles[-1][1] + cycles[-1][2] - cycles[0][1]) / (PERIODS_PER_LOGIC_CYCLE * period)),
        ("output_cycles", len(cycles)),
        ("code_to_edge_min_ps", nearest * 1e12),
        ("mixed_codes", mixed),
        ("code_to_shut_min_ps", nearest_shut * 1e12),
        ("mixed_codes_at_shut", mixed_shut),
    ]
    if where is not None:
        figures.append(("move_max_at_ns", where[2] * 1e9))
    return figures


def lock_error(path, period):
    """Phase error of the two sensed edges at lock from a log's 'lock REF1 FB1 REF2 FB2' line."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.startswith("lock ")]
    except OSError as error:
        raise Failure("%s: %s" % (path, error.strerror))
    if len(rows) != 1 or len(rows[0]) != 5:
        raise Failure("%s: needs one line 'lock REF1 FB1 REF2 FB2'" % path)
    try:
        reference1, feedback1, reference2, feedback2 = (float(word) for word in rows[0][1:])
    except ValueError:
        raise Failure("%s: the lock line holds a value that is not a number" % path)
    first = feedback1 - reference1 - period
    second = feedback2 - reference2 - period
    if not (math.isfinite(first) and math.isfinite(second)):
        raise Failure("%s: the lock line holds a value that is not finite" % path)
    if abs(second - first) > 0.5e-12:
        raise Failure("%s: the phase error moves from %.3g to %.3g ps in one period, so the line has not settled" %
                      (path, first * 1e12, second * 1e12))
    return second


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
    lock = commands.add_parser("lock-error")
    lock.add_argument("log")
    lock.add_argument("--period", type=float, required=True)
    search = commands.add_parser("next-vctrl")
    search.add_argument("history")
    search.add_argument("--tolerance", type=float, required=True)
    moves = commands.add_parser("moves")
    moves.add_argument("waveform")
    moves.add_argument("--codes", required=True)
    moves.add_argument("--vdd", type=float, required=True)
    moves.add_argument("--period", type=float, required=True)
    moves.add_argument("--held", required=True, help="start times of the two held windows")
    moves.add_argument("--held-periods", type=int, required=True)
    moves.add_argument("--start", type=float, required=True)
    moves.add_argument("--logic-cycles", type=int, required=True)
    moves.add_argument("--settle", type=float, required=True)
    options = parser.parse_args(arguments)

    try:
        if options.command == "lock-error":
            print("%.6g" % lock_error(options.log, options.period))
        elif options.command == "next-vctrl":
            vctrl = next_vctrl(read_history(options.history), options.tolerance)
            print("done" if vctrl is None else "%.5f" % vctrl)
        else:
            try:
                held = [float(word) for word in options.held.split()]
            except ValueError:
                raise Failure("--held needs start times, not '%s'" % options.held)
            if len(held) != 2:
                raise Failure("--held needs two start times, not '%s'" % options.held)
            for name, value in measure(options.waveform, options.codes, options.vdd, options.period, held,
                                       options.held_periods, options.start, options.logic_cycles, options.settle):
                print("%s = %.6g" % (name, value))
    except Failure as error:
        print("measure.py: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
