import argparse
import json
import re
import sys

TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class Failure(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise Failure("cannot read %s: %s" % (path, error.strerror))


def time_scale(text, source):
    units = re.findall(r"^\s*time\s+(\d*\.?\d*)\s*(fs|ps|ns|us)\s*$", text, re.M)
    if len(units) != 1:
        raise Failure("%s: expected one time unit line, found %d" % (source, len(units)))
    multiple, unit = units[0]
    return float(multiple or 1) * TIME_UNITS[unit]


def strip_units(text):
    return [line for line in text.splitlines()
            if line.strip() and not re.match(r"^\s*(time|capacitance|resistance|voltage|current|power|distance)\s+\S+\s*$",
                                             line)]


def worst_slack_ns(text, source):
    scale = time_scale(text, source)
    if "No paths found" in text:
        raise Failure("%s: no paths found" % source)

    slacks = []
    for line in text.splitlines():
        if "slack (" not in line:
            continue
        match = re.match(r"^\s*(%s)\s+slack \((MET|VIOLATED)\)\s*$" % NUMBER, line)
        if not match:
            raise Failure("%s: unreadable slack line '%s'" % (source, line.strip()))
        value = float(match.group(1))
        # a sign that disagrees with the verdict means the line was not understood
        if (match.group(2) == "MET") != (value >= 0):
            raise Failure("%s: slack %s marked %s" % (source, match.group(1), match.group(2)))
        slacks.append(value)
    if not slacks:
        raise Failure("%s: no slack found" % source)
    return min(slacks) * scale


def check_clean(text, source):
    # check_setup prints nothing but the units when every path is constrained
    time_scale(text, source)
    remarks = strip_units(text)
    if remarks:
        raise Failure("%s: check_setup is not clean: %s" % (source, remarks[0].strip()))


def period_ns(text, source, clock):
    scale = time_scale(text, source)
    rows = [line.split() for line in text.splitlines() if line.split()[:1] == [clock]]
    if len(rows) != 1:
        raise Failure("%s: expected one row for clock %s, found %d" % (source, clock, len(rows)))
    try:
        return float(rows[0][1]) * scale
    except (IndexError, ValueError):
        raise Failure("%s: unreadable clock row '%s'" % (source, " ".join(rows[0])))


def derate_pct(sdc, source):
    # the smallest early or late derate, which must cover both cell and net delays
    margins = {"early": {}, "late": {}}
    for line in sdc.splitlines():
        words = line.split()
        if words[:1] != ["set_timing_derate"]:
            continue
        options = set(word for word in words[1:] if word.startswith("-"))
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(values) != 1 or not re.fullmatch(NUMBER, values[0]):
            raise Failure("%s: unreadable derate '%s'" % (source, line.strip()))
        if options - {"-early", "-late", "-cell_delay", "-net_delay"}:
            continue
        sides = [side for side in ("early", "late") if "-" + side in options]
        if len(sides) != 1:
            raise Failure("%s: derate without one of -early and -late '%s'" % (source, line.strip()))
        side = sides[0]
        factor = float(values[0])
        margin = 1 - factor if side == "early" else factor - 1
        kinds = [kind for kind in ("cell", "net") if "-%s_delay" % kind in options] or ["cell", "net"]
        for kind in kinds:
            margins[side][kind] = margin
    for side in ("early", "late"):
        for kind in ("cell", "net"):
            if kind not in margins[side]:
                raise Failure("%s: no %s derate on %s delays" % (source, side, kind))
    return round(100 * min(min(kinds.values()) for kinds in margins.values()), 6)


def route_violations(log, drc, source):
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise Failure("%s: no violation count from the detailed router" % source)
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise Failure("%s: detailed routing did not complete" % source)
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc, re.M))
    if listed != count:
        raise Failure("%s: the router counted %d violations, its report lists %d" % (source, count, listed))
    return count


def metric(metrics, key, source):
    try:
        value = json.loads(metrics)[key]
    except json.JSONDecodeError:
        raise Failure("%s: not JSON" % source)
    except KeyError:
        raise Failure("%s: no %s" % (source, key))
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise Failure("%s: %s is not a number" % (source, key))
    return value


def power_uw(text, source):
    if "Power (Watts)" not in text:
        raise Failure("%s: no power table in watts" % source)
    totals = [line for line in text.splitlines() if line.split()[:1] == ["Total"]]
    if len(totals) != 1:
        raise Failure("%s: expected one Total row, found %d" % (source, len(totals)))
    words = totals[0].split()
    if len(words) < 5 or not re.fullmatch(NUMBER, words[4]):
        raise Failure("%s: unreadable Total row '%s'" % (source, totals[0].strip()))
    return float(words[4]) * 1e6


def figures(arguments):
    values = {}
    values["period_ns"] = period_ns(read(arguments.clocks), arguments.clocks, arguments.clock)
    values["derate_pct"] = derate_pct(read(arguments.sdc), arguments.sdc)
    for corner in ("slow", "fast"):
        path = getattr(arguments, "check_" + corner)
        check_clean(read(path), path)
        for check in ("setup", "hold"):
            path = getattr(arguments, "%s_%s" % (check, corner))
            values["%s_slack_%s_ns" % (check, corner)] = worst_slack_ns(read(path), path)
    values["route_violations"] = route_violations(read(arguments.route_log), read(arguments.drc), arguments.route_log)
    metrics = read(arguments.metrics)
    values["area_um2"] = metric(metrics, "finish__design__instance__area__stdcell", arguments.metrics)
    values["cells"] = metric(metrics, "finish__design__instance__count__stdcell", arguments.metrics)
    values["power_uw"] = power_uw(read(arguments.power), arguments.power)
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--clock", default="clk_logic")
    for name in ("clocks", "sdc", "check-slow", "check-fast", "setup-slow", "hold-slow", "setup-fast", "hold-fast",
                 "route-log", "drc", "metrics", "power"):
        parser.add_argument("--" + name, required=True)
    arguments = parser.parse_args()
    try:
        values = figures(arguments)
    except Failure as error:
        print("flow: %s" % error, file=sys.stderr)
        return 1
    for name, value in values.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
