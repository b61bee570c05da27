import argparse
import itertools
import math
import os
import random
import re
import sys

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(here, "..", "model"))
import agreement  # noqa: E402
import params as model_params  # noqa: E402

TAPS = 8
CODES = 32
RISE_TAPS = (2, 4, 6, 8)
FALL_TAPS = (3, 5, 7, 1)


class Failure(Exception):
    pass


# netlist with mismatch

def logical_lines(text):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise Failure("a continuation line opens the file: %s" % stripped)
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuits(texts):
    """Every .subckt of the given files, by lower-case name, as its header and body lines."""
    found = {}
    for source, text in texts:
        current = None
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise Failure("%s: .subckt %s opens inside %s" % (source, words[1], current[0]))
                current = (words[1].lower(), words, [])
            elif keyword == ".ends":
                if current is None:
                    raise Failure("%s: .ends without .subckt" % source)
                found.setdefault(current[0], (current[1], current[2]))
                current = None
            elif current is not None:
                current[2].append(line)
        if current is not None:
            raise Failure("%s: .subckt %s is never closed" % (source, current[0]))
    return found


def instance_model(words):
    """The subcircuit name of an X line, the last word that is not a parameter."""
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise Failure("instance without nodes or subcircuit: %s" % " ".join(words))
    return names[-1]


def fins(words):
    for word in words[1:]:
        key, _, value = word.partition("=")
        if key.lower() == "nfin":
            try:
                count = float(value)
            except ValueError:
                raise Failure("%s: nfin is not a number" % words[0])
            if count < 1:
                raise Failure("%s: nfin below one" % words[0])
            return count
    raise Failure("%s has no nfin" % words[0])


def draw(seed, path):
    """Standard normal draw of one device, keyed by seed and hierarchical name, so that a device
    keeps its draw when others are added or reordered."""
    return random.Random("%d/%s" % (seed, path)).gauss(0.0, 1.0)


def vary(deck, library, project, seed):
    """The deck with every FinFET below a project subcircuit carrying its own threshold offset.

    Each instance of a project subcircuit gets a renamed copy, so that two instances draw apart.
    The offsets are written as multiples of vtsigma, which the header sets. Devices at the top of
    the deck and kit cells stay nominal.
    """
    copies = []
    made = {}
    count = [0]

    def copy(name, path):
        unique = "%s__%s" % (name, "__".join(path))
        if unique in made:
            raise Failure("instance %s appears twice" % ".".join(path))
        made[unique] = True
        header, body = library[name]
        lines = [" ".join([header[0], unique] + header[2:])]
        for line in body:
            words = line.split()
            kind = words[0][0].lower()
            if kind == "n":
                if any(word.lower().startswith("delvtrand=") for word in words):
                    raise Failure("%s in %s already has delvtrand" % (words[0], name))
                device = ".".join(path + [words[0].lower()])
                scale = draw(seed, device) / math.sqrt(fins(words))
                lines.append("%s delvtrand={%.6f*vtsigma}" % (line, scale))
                count[0] += 1
            elif kind == "x":
                lines.append(rename(words, path))
            else:
                lines.append(line)
        lines.append(".ends")
        copies.append("\n".join(lines))
        return unique

    def rename(words, path):
        model = instance_model(words).lower()
        if model not in project:
            return " ".join(words)
        if model not in library:
            raise Failure("no subcircuit %s for %s" % (model, words[0]))
        unique = copy(model, path + [words[0].lower()])
        position = max(i for i, word in enumerate(words) if word.lower() == model)
        return " ".join(words[:position] + [unique] + words[position + 1:])

    body = []
    for line in logical_lines(deck):
        words = line.split()
        body.append(rename(words, []) if words[0][0].lower() == "x" else line)
    if count[0] == 0:
        raise Failure("the deck holds no FinFET of a project subcircuit")
    text = "* subcircuits with mismatch, seed %d\n%s\n\n%s\n" % (seed, "\n\n".join(copies), "\n".join(body))
    return text, count[0]


def project_cells(directory):
    names = set()
    for entry in os.listdir(directory):
        if entry.endswith(".sp"):
            names.add(entry[:-3].lower())
    if not names:
        raise Failure("no circuits in %s" % directory)
    return names


# edge log

def record(text, tag, count, source):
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
    if len(rows) != 1:
        raise Failure("%s: %d '%s' rows, 1 expected" % (source, len(rows), tag))
    return rows[0]


def edges(text, source="edges.log"):
    """Edges of one launch, in seconds after the launch edge on tap 0.

    The line row holds the sensed reference (refs), taps 1 to 8 and the sensed feedback (fb); the
    trimmed and clock rows hold each tap's trim output and the clk_out edge that it causes.
    """
    line = record(text, "line", TAPS + 2, source)
    trimmed = record(text, "trimmed", TAPS, source)
    clock = record(text, "clock", TAPS, source)
    taps = line[1:TAPS + 1]
    result = {"refs": line[0], "fb": line[TAPS + 1], "taps": taps, "trimmed": trimmed, "clock": clock}
    previous = 0.0
    for n in range(TAPS):
        if not previous < taps[n] < trimmed[n] < clock[n]:
            raise Failure("%s: tap %d, its trim and its clock edge are out of order" % (source, n + 1))
        previous = taps[n]
    if any(later <= earlier for earlier, later in zip(clock, clock[1:])):
        raise Failure("%s: the clock edges of taps 1 to 8 do not follow each other" % source)
    if result["fb"] <= result["refs"]:
        raise Failure("%s: fb does not follow refs" % source)
    return result


def origin(text, source="edges.log"):
    """Time of the launch edge on tap 0, from which every edge of the log is counted."""
    return record(text, "origin", 1, source)[0]


def sensed_delay(launch):
    """Line delay as the pfd sees it, fb less refs of the same launch."""
    return launch["fb"] - launch["refs"]


def edge_offsets(launch):
    """Offset of each clock edge from n/8 of the sensed line delay, less the mean (edge_offset_s)."""
    delay = sensed_delay(launch)
    offsets = [launch["clock"][n - 1] - n * delay / TAPS for n in range(1, TAPS + 1)]
    mean = sum(offsets) / TAPS
    return [offset - mean for offset in offsets]


def cycles(launch, period, lock_delay):
    """Output cycles and duty cycles (percent) of one reference period, at lock.

    The line is scaled from its own sensed delay to lock_delay, tap n moving by n/8 of the
    difference, as vctrl would move it. Cycle k runs from rise k to rise k+1, and rise 4 is rise 0
    of the next period.
    """
    if period <= 0 or lock_delay <= 0:
        raise Failure("the period and the delay at lock must be positive")
    shift = sensed_delay(launch) - lock_delay
    at = {n: launch["clock"][n - 1] - n * shift / TAPS for n in range(1, TAPS + 1)}
    rises = [at[n] for n in RISE_TAPS] + [at[RISE_TAPS[0]] + period]
    falls = [at[n] for n in FALL_TAPS[:3]] + [at[FALL_TAPS[3]] + period]
    lengths = [rises[k + 1] - rises[k] for k in range(4)]
    if min(lengths) <= 0:
        raise Failure("an output cycle is not positive after scaling to lock")
    duty = [100 * (falls[k] - rises[k]) / lengths[k] for k in range(4)]
    return lengths, duty


def period_error(lengths, period):
    return max(abs(length - period / 4) for length in lengths)


# lock point of one seed

def probe(text, source="probe.log"):
    """fb less refs of the first launch through the line alone."""
    delay = record(text, "probe", 1, source)[0]
    if delay <= 0:
        raise Failure("%s: fb does not follow refs" % source)
    return delay


def parameters(text, source="model.params"):
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        key, equals, rest = line.partition("=")
        if not equals:
            raise Failure("%s:%d: no '=': %s" % (source, number, line))
        values[key.strip()] = rest.split()
    return values


def numbers(values, key, source="model.params"):
    if key not in values:
        raise Failure("%s: no %s" % (source, key))
    try:
        result = [float(word) for word in values[key]]
    except ValueError:
        raise Failure("%s: %s holds a value that is not a number" % (source, key))
    if not result or not all(math.isfinite(value) for value in result):
        raise Failure("%s: %s is empty or not finite" % (source, key))
    return result


def interpolate(x, y, at):
    if not x[0] <= at <= x[-1]:
        raise Failure("%g V lies outside the table, %g to %g V" % (at, x[0], x[-1]))
    for i in range(1, len(x)):
        if at <= x[i]:
            return y[i - 1] + (at - x[i - 1]) / (x[i] - x[i - 1]) * (y[i] - y[i - 1])
    return y[-1]


def lock_point(text, scale, period, source="model.params"):
    """Band and vctrl at which a line scale times slower than the model's tables locks.

    The band is the slowest one early at the band search's test level, as in the model bench's own
    lock point, and vctrl is where that band's scaled delay equals the period.
    """
    if scale <= 0:
        raise Failure("the line's scale must be positive")
    values = parameters(text, source)
    points = numbers(values, "vctrl_v", source)
    hold_fast = numbers(values, "hold_fast_v", source)[0]
    bands = []
    while "delay_band%d_s" % len(bands) in values:
        row = numbers(values, "delay_band%d_s" % len(bands), source)
        if len(row) != len(points):
            raise Failure("%s: delay_band%d_s does not match vctrl_v" % (source, len(bands)))
        bands.append([scale * delay for delay in row])
    if not bands:
        raise Failure("%s: no delay_band0_s" % source)
    early = [band for band in range(len(bands)) if interpolate(points, bands[band], hold_fast) < period]
    if not early:
        raise Failure("no band is early at the test level %g V with the line %.4g times slower" % (hold_fast, scale))
    band = max(early)
    row = bands[band]
    for i in range(1, len(points)):
        if (row[i - 1] - period) * (row[i] - period) <= 0 and row[i - 1] != row[i]:
            fraction = (row[i - 1] - period) / (row[i - 1] - row[i])
            return band, points[i - 1] + fraction * (points[i] - points[i - 1])
    raise Failure("band %d never reaches %g s with the line %.4g times slower" % (band, period, scale))


# model files

def replace_offsets(text, offsets, seed, source="model.params"):
    lines = text.splitlines()
    found = [i for i, line in enumerate(lines) if line.split("=")[0].strip() == "edge_offset_s"]
    if len(found) != 1:
        raise Failure("%s: %d edge_offset_s lines, 1 expected" % (source, len(found)))
    if len(offsets) != TAPS:
        raise Failure("%d edge offsets, %d expected" % (len(offsets), TAPS))
    i = found[0]
    lines[i:i + 1] = ["# clock edges of seed %d with mismatch, from n/8 of fb less refs" % seed,
                      "edge_offset_s = " + " ".join("%.6g" % offset for offset in offsets)]
    return "\n".join(lines) + "\n"


def codes(text, source="codes.txt"):
    rows = [line for line in text.splitlines() if line.split("=")[0].strip() == "codes"]
    if len(rows) != 1:
        raise Failure("%s: %d codes lines, 1 expected" % (source, len(rows)))
    words = rows[0].split("=", 1)[1].split()
    try:
        values = [int(word) for word in words]
    except ValueError:
        raise Failure("%s: a code is not a whole number: %s" % (source, rows[0]))
    if len(values) != TAPS or not all(0 <= value < CODES for value in values):
        raise Failure("%s: eight codes from 0 to 31 expected: %s" % (source, rows[0]))
    return values


def static_error(text, source="calibrate.log"):
    """The model's fb less refs at lock, from the figure that calibrate prints."""
    rows = re.findall(r"^static_phase_error_\d+_ps = (\S+)$", text, re.MULTILINE)
    if len(rows) != 1:
        raise Failure("%s: %d static_phase_error rows, 1 expected" % (source, len(rows)))
    try:
        value = float(rows[0])
    except ValueError:
        raise Failure("%s: the static phase error is not a number" % source)
    if not math.isfinite(value):
        raise Failure("%s: the static phase error is not finite" % source)
    return value * 1e-12


def model_result(text, source="calibrate.log"):
    """The model's own calibration time (s) and period error (s), as calibrate prints them."""
    found = {}
    for name in ("calibration_time", "period_error"):
        rows = re.findall(r"^%s_\d+_(us|ps) = (\S+)$" % name, text, re.MULTILINE)
        if len(rows) != 1:
            raise Failure("%s: %d %s rows, 1 expected" % (source, len(rows), name))
        try:
            value = float(rows[0][1])
        except ValueError:
            raise Failure("%s: %s is not a number" % (source, name))
        if not math.isfinite(value):
            raise Failure("%s: %s is not finite" % (source, name))
        found[name] = value * (1e-6 if rows[0][0] == "us" else 1e-12)
    return found["calibration_time"], found["period_error"]


# figures

# the linear scaling to lock holds for a small step of vctrl only
LOCK_REACH = 0.05


def near_lock(launch, period, lock_delay, source):
    miss = sensed_delay(launch) - lock_delay
    if abs(miss) > LOCK_REACH * period:
        raise Failure("%s: the line is %.1f ps from lock, too far to scale" % (source, miss * 1e12))
    return miss


def lock(text, source="lock.txt"):
    words = text.split()
    if len(words) != 3:
        raise Failure("%s: band, vctrl and scale expected: %s" % (source, text.strip()))
    try:
        return int(words[0]), float(words[1]), float(words[2])
    except ValueError:
        raise Failure("%s: band, vctrl and scale expected: %s" % (source, text.strip()))


def before_figures(before, period, lock_delay):
    lengths, _ = cycles(before, period, lock_delay)
    return {"period_error_before_ps": period_error(lengths, period) * 1e12}


def after_figures(after, tap_codes, period, lock_delay):
    lengths, duty = cycles(after, period, lock_delay)
    rise = [tap_codes[n - 1] for n in RISE_TAPS]
    fall = [tap_codes[n - 1] for n in FALL_TAPS]
    return {
        "period_error_ps": period_error(lengths, period) * 1e12,
        "duty_min_pct": min(duty),
        "duty_max_pct": max(duty),
        "code_margin_min": min(min(code, CODES - 1 - code) for code in tap_codes),
        "rise_code_span": max(rise) - min(rise),
        "fall_code_span": max(fall) - min(fall),
    }


def dither(after, tap_codes, rise_table, period, lock_delay):
    """Codes one step from the calibrated ones on every rise code, in the sign pattern that the trim
    table predicts to give the largest period error, and that prediction.

    Moving rise m by d moves cycle m - 1 by +d and cycle m by -d, so every pattern is tried.
    """
    if len(rise_table) != CODES:
        raise Failure("the rise trim table needs %d codes" % CODES)
    lengths, _ = cycles(after, period, lock_delay)
    errors = [length - period / 4 for length in lengths]
    rise = [tap_codes[n - 1] for n in RISE_TAPS]
    worst = None
    for signs in itertools.product((-1, 1), repeat=4):
        moved = [code + sign for code, sign in zip(rise, signs)]
        if not all(0 <= code < CODES for code in moved):
            raise Failure("a rise code at an end leaves no room for the dither")
        steps = [rise_table[new] - rise_table[old] for new, old in zip(moved, rise)]
        predicted = max(abs(errors[k] + steps[(k + 1) % 4] - steps[k]) for k in range(4))
        if worst is None or predicted > worst[0]:
            worst = (predicted, moved)
    codes_out = list(tap_codes)
    for n, code in zip(RISE_TAPS, worst[1]):
        codes_out[n - 1] = code
    return codes_out, worst[0]


LEAST = ("duty_min_pct", "code_margin_min")


def worst(figures):
    """Worst of the seeds' figures: the least of the minimum duty and margin, the greatest of the rest."""
    if not figures:
        raise Failure("no seeds")
    result = {}
    for name in figures[0]:
        values = [seed[name] for seed in figures]
        result[name] = min(values) if name in LEAST else max(values)
    return result


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError:
        raise Failure("cannot read %s" % path)


def seed_agreement(folder, before, period, lock_delay, vdd):
    """Detector decisions of one seed against the signs of its errors before calibration, and the
    replayed clk_out's largest miss of those errors."""
    code, lead = agreement.zero_code(read(os.path.join(folder, "zero.log")), vdd, os.path.join(folder, "zero.log"))
    result = agreement.decisions(read(os.path.join(folder, "decisions.log")), vdd,
                                 os.path.join(folder, "decisions.log"))
    lengths, duty = cycles(before, period, lock_delay)
    highs = [length * value / 100 for length, value in zip(lengths, duty)]
    count, wrong = agreement.agreement(lengths, highs, period, [slot["decision"] for slot in result["slots"]])
    replay_lengths, replay_highs = agreement.replay_cycles(result["replay"])
    miss = max(abs(a - b) for a, b in zip(replay_lengths + replay_highs, lengths + highs))
    return {"count": count, "wrong": wrong, "code": code, "miss": miss,
            "precharge_mv": max(slot["precharge_mv"] for slot in result["slots"]), "lead_ps": lead * 1e12,
            "errors": [length - period / 4 for length in lengths] + [high - length / 2
                                                                      for high, length in zip(highs, lengths)]}


def summary(directory, seeds, period, vdd=None):
    """Per-seed lines and the worst figures. A seed without codes, whose calibration failed, leaves
    every figure after calibration out, so that their rows fail as missing. With vdd, every seed's
    detector decisions are held against its errors before calibration in place of the figures after
    calibration."""
    lines = []
    before_all = []
    after_all = []
    failed = []
    agreed = []
    for seed in seeds:
        folder = os.path.join(directory, "seed%d" % seed)

        def path(name):
            return os.path.join(folder, name)

        lock_delay = period + static_error(read(path("calibrate.log")), path("calibrate.log"))
        band, vctrl, scale = lock(read(path("lock.txt")), path("lock.txt"))
        launch = edges(read(path("before.log")), path("before.log"))
        miss = near_lock(launch, period, lock_delay, path("before.log"))
        before = before_figures(launch, period, lock_delay)
        before_all.append(before)
        text = "seed %d: line %.4f of nominal, band %d at %.4f V, %.1f ps from lock; before %.3f ps" % (
            seed, scale, band, vctrl, miss * 1e12, before["period_error_before_ps"])
        if vdd is not None:
            found = seed_agreement(folder, launch, period, lock_delay, vdd)
            agreed.append(found)
            lines.append("seed %d detector: offset code %d, %d of %d decisions agree, replayed clk_out within %.3f ps, "
                         "capacitors within %.1f mV of vdd at each integration, logic %.1f ps ahead of clk_out"
                         % (seed, found["code"], found["count"], len(agreement.DECISIONS), found["miss"] * 1e12,
                            found["precharge_mv"], found["lead_ps"]))
            lines.append("seed %d errors at mid-code (ps): cycles %s, high phase less half its cycle %s"
                         % (seed, " ".join("%+.3f" % (e * 1e12) for e in found["errors"][:4]),
                            " ".join("%+.3f" % (e * 1e12) for e in found["errors"][4:])))
            for mode, select, error, decision in found["wrong"]:
                lines.append("seed %d disagrees: %s of cycle %d, error %+.3f ps, decided %d"
                             % (seed, "period" if mode == 0 else "duty", select, error * 1e12, decision))
            lines.append(text)
            continue
        if not os.path.exists(path("codes.txt")):
            failed.append(seed)
            lines.append(text + ", calibration failed, no codes")
            continue
        tap_codes = codes(read(path("codes.txt")), path("codes.txt"))
        time, predicted = model_result(read(path("calibrate.log")), path("calibrate.log"))
        text += "; the model calibrated in %.2f us to %.3f ps" % (time * 1e6, predicted * 1e12)
        launch = edges(read(path("after.log")), path("after.log"))
        near_lock(launch, period, lock_delay, path("after.log"))
        after = after_figures(launch, tap_codes, period, lock_delay)
        dithered_codes = codes(read(path("dither.txt")), path("dither.txt"))
        dithered = edges(read(path("dither.log")), path("dither.log"))
        near_lock(dithered, period, lock_delay, path("dither.log"))
        lengths, _ = cycles(dithered, period, lock_delay)
        after["period_error_dither_ps"] = period_error(lengths, period) * 1e12
        after_all.append(after)
        lines.append(text + ", after %.3f ps, duty %.2f to %.2f %%, codes %s; dithered codes %s, %.3f ps"
                     % (after["period_error_ps"], after["duty_min_pct"], after["duty_max_pct"],
                        " ".join(str(code) for code in tap_codes), " ".join(str(code) for code in dithered_codes),
                        after["period_error_dither_ps"]))
    figures = worst(before_all)
    if after_all and not failed:
        figures.update(worst(after_all))
    if agreed:
        figures["detector_agree"] = sum(found["count"] for found in agreed)
        figures["detector_replay_miss_ps"] = max(found["miss"] for found in agreed) * 1e12
    for name, value in figures.items():
        lines.append("%s = %.6g" % (name, value))
    return "\n".join(lines), failed


def detector_parameters(directory):
    """The detector's parameters in model.params, checked against the detector and comparator logs
    of the same model bench, so that each one is known to come from the transistors at this corner."""
    text = read(os.path.join(directory, "model.params"))
    values = parameters(text, "model.params")
    slots = model_params.detector_slots(read(os.path.join(directory, "detector.log")))
    thresholds = model_params.comparator(read(os.path.join(directory, "comparator.log")))
    slope, offsets, step, _, selects, _ = model_params.detector(slots, thresholds, 25.0, 1.0)
    expected = {"detector_slope_v_per_s": [slope], "detector_offset_v": [offsets[0]],
                "detector_offset_after_high_v": [offsets[1]], "offset_step_v": [step],
                "select_threshold_s": selects}
    lines = []
    for key, wanted in expected.items():
        found = numbers(values, key)
        if len(found) != len(wanted) or any(abs(a - b) > 1e-5 * max(abs(b), 1e-15) + 1e-15
                                            for a, b in zip(found, wanted)):
            raise Failure("model.params: %s is %s, the detector logs give %s"
                          % (key, " ".join("%.6g" % value for value in found),
                             " ".join("%.6g" % value for value in wanted)))
        lines.append("%s = %s" % (key, " ".join("%.6g" % value for value in found)))
    duty = sorted(key for key in values if "duty" in key)
    if duty:
        lines.append("duty decisions from the detector bench: %s" % ", ".join(duty))
    else:
        lines.append("duty decisions: the parameter file holds no duty measurement, so the model decides each "
                     "duty phase by the sign of high less low through the period path's slope, offsets and "
                     "select thresholds")
    return "\n".join(lines)


def dither_codes(directory, seed, period):
    folder = os.path.join(directory, "seed%d" % seed)
    lock_delay = period + static_error(read(os.path.join(folder, "calibrate.log")), os.path.join(folder, "calibrate.log"))
    after = edges(read(os.path.join(folder, "after.log")), os.path.join(folder, "after.log"))
    tap_codes = codes(read(os.path.join(folder, "codes.txt")), os.path.join(folder, "codes.txt"))
    table = numbers(parameters(read(os.path.join(folder, "model.params"))), "trim_rise_s")
    moved, predicted = dither(after, tap_codes, table, period, lock_delay)
    return "codes = %s\npredicted_ps = %.4f\n" % (" ".join(str(code) for code in moved), predicted * 1e12)


def detector_deck(directory, seed, period, vdd, range_code, rest, code=None):
    """Circuit and control text of one seed's zero-calibration deck, or with code its decision deck,
    from its launch at mid-code."""
    folder = os.path.join(directory, "seed%d" % seed)
    lock_delay = period + static_error(read(os.path.join(folder, "calibrate.log")), os.path.join(folder, "calibrate.log"))
    text = read(os.path.join(folder, "before.log"))
    launch = edges(text, os.path.join(folder, "before.log"))
    near_lock(launch, period, lock_delay, os.path.join(folder, "before.log"))
    times, values = agreement.wave(read(os.path.join(folder, "before.combined.txt")),
                                   os.path.join(folder, "before.combined.txt"))
    frame, frame_edges = agreement.pattern(times, values, origin(text), launch["clock"],
                                           sensed_delay(launch) - lock_delay, period, vdd)
    levels = agreement.resting(read(rest), rest)
    if code is None:
        return agreement.zero_deck(frame, frame_edges, period, vdd, range_code, levels)
    return agreement.decision_deck(frame, frame_edges, period, vdd, range_code, levels, code)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="mismatch.py")
    commands = parser.add_subparsers(dest="command", required=True)
    deck = commands.add_parser("vary")
    deck.add_argument("--seed", type=int, required=True)
    deck.add_argument("--circuits", required=True)
    deck.add_argument("--library", action="append", required=True)
    deck.add_argument("--deck", required=True)
    deck.add_argument("--out", required=True)
    params = commands.add_parser("params")
    params.add_argument("--seed", type=int, required=True)
    params.add_argument("--edges", required=True)
    params.add_argument("--params", required=True)
    params.add_argument("--out", required=True)
    point = commands.add_parser("lock-point")
    point.add_argument("--params", required=True)
    point.add_argument("--probe", required=True)
    point.add_argument("--nominal", required=True)
    point.add_argument("--period", type=float, required=True)
    report = commands.add_parser("summary")
    report.add_argument("--directory", required=True)
    report.add_argument("--period", type=float, required=True)
    report.add_argument("--seeds", type=int, nargs="+", required=True)
    report.add_argument("--detector-vdd", type=float)
    moved = commands.add_parser("dither")
    moved.add_argument("--directory", required=True)
    moved.add_argument("--seed", type=int, required=True)
    moved.add_argument("--period", type=float, required=True)
    moved.add_argument("--out", required=True)
    built = commands.add_parser("detector-deck")
    built.add_argument("--directory", required=True)
    built.add_argument("--seed", type=int, required=True)
    built.add_argument("--period", type=float, required=True)
    built.add_argument("--vdd", type=float, required=True)
    built.add_argument("--range", type=int, required=True)
    built.add_argument("--rest", required=True)
    built.add_argument("--out", required=True)
    built.add_argument("--zero", help="the zero-calibration log whose code the decision deck takes")
    detector = commands.add_parser("detector-parameters")
    detector.add_argument("--directory", required=True)
    resting = commands.add_parser("rest-deck")
    resting.add_argument("--range", type=int, required=True)
    resting.add_argument("--out", required=True)
    options = parser.parse_args(arguments)

    try:
        if options.command == "vary":
            library = subcircuits([(path, read(path)) for path in options.library])
            text, count = vary(read(options.deck), library, project_cells(options.circuits), options.seed)
            with open(options.out, "w") as handle:
                handle.write(text)
            print("varied_devices %d" % count)
        elif options.command == "lock-point":
            scale = probe(read(options.probe), options.probe) / probe(read(options.nominal), options.nominal)
            band, vctrl = lock_point(read(options.params), scale, options.period, options.params)
            print("%d %.4f %.4f" % (band, vctrl, scale))
        elif options.command == "dither":
            text = dither_codes(options.directory, options.seed, options.period)
            with open(options.out, "w") as handle:
                handle.write(text)
        elif options.command == "detector-deck":
            code = None
            if options.zero:
                code, _ = agreement.zero_code(read(options.zero), options.vdd, options.zero)
            circuit, control = detector_deck(options.directory, options.seed, options.period, options.vdd,
                                             options.range, options.rest, code)
            with open(options.out + ".cir", "w") as handle:
                handle.write(circuit)
            with open(options.out + ".control", "w") as handle:
                handle.write(control)
        elif options.command == "rest-deck":
            circuit, control = agreement.resting_deck(options.range)
            with open(options.out + ".cir", "w") as handle:
                handle.write(circuit)
            with open(options.out + ".control", "w") as handle:
                handle.write(control)
        elif options.command == "detector-parameters":
            print(detector_parameters(options.directory))
        elif options.command == "params":
            offsets = edge_offsets(edges(read(options.edges), options.edges))
            text = replace_offsets(read(options.params), offsets, options.seed, options.params)
            with open(options.out, "w") as handle:
                handle.write(text)
        else:
            text, failed = summary(options.directory, options.seeds, options.period, options.detector_vdd)
            print(text)
            if failed:
                print("mismatch.py: calibration failed for seed %s, so no figure after calibration is printed"
                      % ", ".join(str(seed) for seed in failed), file=sys.stderr)
    except (Failure, agreement.Failure, model_params.Failure, agreement.detector_figures.FigureError,
            OSError) as error:
        print("mismatch.py: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
