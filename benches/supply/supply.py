import argparse
import math
import sys

POSITIONS = 4
PUMP_KEYS = ("vdd", "vctrl_v", "pump_up_a", "pump_down_a", "capacitor_f", "pfd_reset_s", "pfd_offset_s")

# largest change of the edge pattern from one ripple period to the next that counts as settled
SETTLED_S = 0.1e-12
SETTLED_SHARE = 0.1

# width of the tanh step that stands for a logic level in the pump source, about 2 ps of a sensed
# edge, so the pulse of a small phase error spans several time steps
LEVEL_WIDTH = 0.1


class Failure(Exception):
    pass


# model parameters

def read_params(text, source="model.params"):
    """Every key of a model parameter file, as lists of floats, with the pump keys checked."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if "=" not in line:
            raise Failure("%s:%d: no '=': %s" % (source, number, line))
        key, value = (part.strip() for part in line.split("=", 1))
        if key == "corner":
            continue
        try:
            values = [float(word) for word in value.split()]
        except ValueError:
            raise Failure("%s:%d: '%s' has a value that is not a number" % (source, number, key))
        if not values or not all(math.isfinite(v) for v in values):
            raise Failure("%s:%d: '%s' has no finite value" % (source, number, key))
        found[key] = values
    for key in PUMP_KEYS:
        if key not in found:
            raise Failure("%s: no '%s'" % (source, key))
    points = found["vctrl_v"]
    if len(points) < 2 or any(b <= a for a, b in zip(points, points[1:])):
        raise Failure("%s: vctrl_v must rise" % source)
    for key in ("pump_up_a", "pump_down_a"):
        if len(found[key]) != len(points):
            raise Failure("%s: '%s' needs one current for each of %d vctrl points" % (source, key, len(points)))
        if min(found[key]) <= 0:
            raise Failure("%s: '%s' has a current that is not positive" % (source, key))
    for key in ("vdd", "capacitor_f", "pfd_reset_s", "pfd_offset_s"):
        if len(found[key]) != 1:
            raise Failure("%s: '%s' needs one value" % (source, key))
        found[key] = found[key][0]
    if found["vdd"] <= 0 or found["capacitor_f"] <= 0:
        raise Failure("%s: vdd and capacitor_f must be positive" % source)
    return found


def delay_slope(params, band, vctrl, source="model.params"):
    """Slope of the line delay against vctrl in one band, on the table segment that holds vctrl."""
    key = "delay_band%d_s" % band
    if key not in params:
        raise Failure("%s: no '%s'" % (source, key))
    points, delays = params["vctrl_v"], params[key]
    if len(delays) != len(points):
        raise Failure("%s: '%s' needs one delay for each of %d vctrl points" % (source, key, len(points)))
    if not points[0] <= vctrl <= points[-1]:
        raise Failure("%g V lies outside the table of %s" % (vctrl, source))
    i = max(1, next(i for i, point in enumerate(points) if point >= vctrl))
    slope = (delays[i] - delays[i - 1]) / (points[i] - points[i - 1])
    if slope >= 0:
        raise Failure("%s: the delay of band %d does not fall with vctrl near %g V" % (source, band, vctrl))
    return slope


def start_point(params, band, vctrl, wave, vdd, period, source="probe.txt"):
    """The phase error of the last fb edge of a run at a fixed vctrl, and the vctrl that the table's
    slope gives for no error."""
    time = column(wave, "time", source)
    refs = rising_edges(time, column(wave, "v(refs)", source), vdd)
    fb = rising_edges(time, column(wave, "v(fb)", source), vdd)
    if len(fb) < 2:
        raise Failure("%s: fewer than two fb edges" % source)
    near = [edge for edge in refs if abs(edge - fb[-1]) < period / 4]
    if len(near) != 1:
        raise Failure("%s: no single refs edge within a quarter period of the last fb edge" % source)
    error = fb[-1] - near[0]
    step = -error / delay_slope(params, band, vctrl)
    if abs(step) > 0.1:
        raise Failure("%s: a phase error of %.4g s needs %.3g V on vctrl, more than the table can be trusted for"
                      % (source, error, step))
    return error, vctrl + step


def table(points, currents):
    return "pwl(v(vctrl), %s)" % ", ".join("%g, %.6g" % pair for pair in zip(points, currents))


def pump_lines(params, period, enable):
    """Integrating capacitor and one behavioural current source on vctrl.

    Inside a window of half a period around each rising refs edge (tap6 high), up flows while refs is
    high and fb low and down while fb is high and refs low, so each compare moves the charge
    I_up(vctrl) * phase or -I_down(vctrl) * phase. The reset overlap (I_up - I_down) * pfd_reset_s and
    the net charge at zero error, the mean current times pfd_offset_s, are spread over the period as
    the model adds them once a compare.
    """
    half = params["vdd"] / 2

    def level(node):
        return "(0.5 * (1 + tanh((v(%s) - %g) / %g)))" % (node, half, LEVEL_WIDTH)

    refs, fb, window = level("refs"), level("fb"), level("tap6")
    reset, offset = params["pfd_reset_s"], params["pfd_offset_s"]
    up_share = "%s * %s * (1 - %s) + %.6g" % (window, refs, fb, (reset + offset / 2) / period)
    down_share = "%s * %s * (1 - %s) + %.6g" % (window, fb, refs, (reset - offset / 2) / period)
    return [
        "* the pfd, the pump and its capacitor are not transistors here: one source on vctrl gives the",
        "* pump charge of the model bench's currents for the phase of fb against refs",
        "* capacitor_f was measured at this corner, its cscale included, so it is not scaled again",
        "Cpump vctrl 0 %.6g" % params["capacitor_f"],
        "Bpump 0 vctrl i = u2((time - %.6g) / 20p) * (" % enable,
        "+ %s * (%s)" % (table(params["vctrl_v"], params["pump_up_a"]), up_share),
        "+ - %s * (%s))" % (table(params["vctrl_v"], params["pump_down_a"]), down_share),
    ]


# waveforms

def read_waveform(text, source="supply.txt"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise Failure("%s: empty file" % source)
    names = [name.lower() for name in rows[0]]
    if names[0] != "time":
        raise Failure("%s: first column is '%s', expected 'time'" % (source, names[0]))
    columns = [[] for _ in names]
    for number, words in enumerate(rows[1:], 2):
        if len(words) != len(names):
            raise Failure("%s:%d: %d fields, expected %d" % (source, number, len(words), len(names)))
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise Failure("%s:%d: a field is not a number" % (source, number))
        if not all(math.isfinite(value) for value in values):
            raise Failure("%s:%d: a field is not finite" % (source, number))
        if columns[0] and values[0] <= columns[0][-1]:
            raise Failure("%s:%d: time does not increase" % (source, number))
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise Failure("%s: fewer than two rows" % source)
    return dict(zip(names, columns))


def column(wave, name, source="supply.txt"):
    if name not in wave:
        raise Failure("%s: no column '%s'" % (source, name))
    return wave[name]


def rising_edges(time, value, vdd):
    """Rising crossings of vdd/2 by linear interpolation.

    An edge counts once the signal has gone on to 70% of the supply after being below 30%, so a
    glitch that turns back between those levels is no edge, and neither is the first settling.
    """
    half, high, low = 0.5 * vdd, 0.7 * vdd, 0.3 * vdd
    edges = []
    armed = False
    crossing = None
    for i in range(1, len(time)):
        before, after = value[i - 1], value[i]
        if before < half <= after:
            crossing = time[i - 1] + (half - before) / (after - before) * (time[i] - time[i - 1])
        if after <= low:
            armed = True
        elif after >= high and armed and crossing is not None:
            edges.append(crossing)
            armed = False
    return edges


def inside(edges, start, stop):
    return [edge for edge in edges if start <= edge < stop]


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting on a small dense system."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        if abs(rows[pivot][column]) < 1e-12 * max(abs(value) for row in rows for value in row[:size]):
            raise Failure("the edge fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for r in range(column + 1, size):
            factor = rows[r][column] / rows[column][column]
            for c in range(column, size + 1):
                rows[r][c] -= factor * rows[column][c]
    solution = [0.0] * size
    for r in reversed(range(size)):
        solution[r] = (rows[r][size] - sum(rows[r][c] * solution[c] for c in range(r + 1, size))) / rows[r][r]
    return solution


def grid_deviations(edges, spacing, ripple_hz):
    """Deviation of each edge from a grid with one mean spacing and a fixed offset at each of the four
    output positions, with the edge indices, the fitted spacing and the offsets less their mean.

    The grid is fitted by least squares together with a sine and a cosine at the ripple frequency,
    which stay in the deviations. A straight line alone would take part of the ripple over a window of
    two periods into the spacing and shrink or swell the peak-to-peak.
    """
    if len(edges) < 3 * POSITIONS:
        raise Failure("%d output edges in the window, at least %d needed" % (len(edges), 3 * POSITIONS))
    index = [round((edge - edges[0]) / spacing) for edge in edges]
    steps = [b - a for a, b in zip(index, index[1:])]
    if any(step != 1 for step in steps):
        missing = next(i for i, step in enumerate(steps) if step != 1)
        raise Failure("the output edges near %.4g s are not one spacing apart" % edges[missing])
    omega = 2 * math.pi * ripple_hz
    basis = []
    for k, edge in zip(index, edges):
        positions = [1.0 if k % POSITIONS == p else 0.0 for p in range(POSITIONS)]
        basis.append(positions + [k, math.sin(omega * edge), math.cos(omega * edge)])
    targets = [(edge - edges[0]) / spacing for edge in edges]
    columns = len(basis[0])
    normal = [[sum(row[i] * row[j] for row in basis) for j in range(columns)] for i in range(columns)]
    right = [sum(row[i] * target for row, target in zip(basis, targets)) for i in range(columns)]
    solution = solve(normal, right)
    offsets = [value * spacing for value in solution[:POSITIONS]]
    fitted = solution[POSITIONS] * spacing
    deviations = [edge - edges[0] - offsets[k % POSITIONS] - fitted * k for k, edge in zip(index, edges)]
    mean_offset = sum(offsets) / POSITIONS
    return deviations, index, fitted, [offset - mean_offset for offset in offsets]


def figures(wave, vdd, period, start, window, ripple_hz, source="supply.txt", compared=1.0):
    """Figures of one run, in the order printed. The first ripple period of the window is compared with
    the next over the share COMPARED of a ripple period."""
    time = column(wave, "time", source)
    if time[-1] < start + window:
        raise Failure("%s: the run ends at %.4g s, before the window ends at %.4g s" % (source, time[-1], start + window))
    stop = start + window
    spacing = period / POSITIONS

    out = inside(rising_edges(time, column(wave, "v(clk_out)", source), vdd), start, stop)
    deviations, index, fitted, offsets = grid_deviations(out, spacing, ripple_hz)

    # the pattern of one ripple period against the next shows what has not settled
    per_ripple = 1 / (ripple_hz * spacing)
    if not 0 < compared <= 1:
        raise Failure("the compared share of a ripple period must be above 0 and at most 1, not %g" % compared)
    if abs(per_ripple - round(per_ripple)) > 1e-6 or window * ripple_hz < 1 + compared - 1e-9:
        raise Failure("the window must hold %g ripple periods of whole output cycles" % (1 + compared))
    per_ripple = round(per_ripple)
    position = dict(zip(index, deviations))
    repeats = [position[k + per_ripple] - position[k] for k in index if k + per_ripple in position]
    if len(repeats) < math.floor(compared * per_ripple + 1e-9):
        raise Failure("fewer than %g of a ripple period of repeated edges in the window" % compared)

    jitter = max(deviations) - min(deviations)
    settling = max(repeats) - min(repeats)
    if settling > max(SETTLED_S, SETTLED_SHARE * jitter):
        raise Failure("%s: the edges of one ripple period differ from the next by %.3g ps, so the loop has not "
                      "settled" % (source, settling * 1e12))

    refs = inside(rising_edges(time, column(wave, "v(refs)", source), vdd), start, stop)
    fb = rising_edges(time, column(wave, "v(fb)", source), vdd)
    errors = []
    for edge in refs:
        near = [f for f in fb if abs(f - edge) < period / 4]
        if len(near) != 1:
            raise Failure("%s: no single fb edge within a quarter period of the refs edge at %.4g s" % (source, edge))
        errors.append(near[0] - edge)
    if len(errors) < 2:
        raise Failure("%s: fewer than two reference edges in the window" % source)

    def span(name):
        values = [v for t, v in zip(time, column(wave, name, source)) if start <= t <= stop]
        return max(values) - min(values)

    return [
        ("jitter_pp_ps", jitter * 1e12),
        ("settling_pp_ps", settling * 1e12),
        ("mean_period_ps", fitted * 1e12),
        ("position_offset_pp_ps", (max(offsets) - min(offsets)) * 1e12),
        ("phase_error_mean_ps", sum(errors) / len(errors) * 1e12),
        ("phase_error_pp_ps", (max(errors) - min(errors)) * 1e12),
        ("vctrl_pp_mv", span("v(vctrl)") * 1e3),
        ("supply_pp_mv", span("v(vdd)") * 1e3),
        ("output_edges", len(out)),
    ]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="supply.py")
    commands = parser.add_subparsers(dest="command", required=True)
    pump = commands.add_parser("pump")
    pump.add_argument("--params", required=True)
    pump.add_argument("--period", type=float, required=True)
    pump.add_argument("--enable", type=float, required=True)
    start = commands.add_parser("start")
    start.add_argument("probe")
    start.add_argument("--params", required=True)
    start.add_argument("--band", type=int, required=True)
    start.add_argument("--vctrl", type=float, required=True)
    start.add_argument("--vdd", type=float, required=True)
    start.add_argument("--period", type=float, required=True)
    jitter = commands.add_parser("jitter")
    jitter.add_argument("waveform")
    jitter.add_argument("--vdd", type=float, required=True)
    jitter.add_argument("--period", type=float, required=True)
    jitter.add_argument("--start", type=float, required=True)
    jitter.add_argument("--window", type=float, required=True)
    jitter.add_argument("--ripple-hz", type=float, required=True)
    jitter.add_argument("--compared", type=float, default=1.0)
    options = parser.parse_args(arguments)

    try:
        if options.command == "pump":
            with open(options.params) as handle:
                params = read_params(handle.read(), options.params)
            print("\n".join(pump_lines(params, options.period, options.enable)))
        elif options.command == "start":
            with open(options.params) as handle:
                params = read_params(handle.read(), options.params)
            with open(options.probe) as handle:
                wave = read_waveform(handle.read(), options.probe)
            error, vctrl = start_point(params, options.band, options.vctrl, wave, options.vdd, options.period,
                                       options.probe)
            print("%.4f %.5f" % (error * 1e12, vctrl))
        else:
            with open(options.waveform) as handle:
                wave = read_waveform(handle.read(), options.waveform)
            for name, value in figures(wave, options.vdd, options.period, options.start, options.window,
                                       options.ripple_hz, options.waveform, options.compared):
                print("%s = %s" % (name, value if isinstance(value, int) else "%.4f" % value))
    except (Failure, OSError) as error:
        print("supply.py: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
