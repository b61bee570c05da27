import csv
import glob
import json
import math
import os
import tomllib

NOMINAL = "nominal"
DOUBLE = "double"
LOADS = (NOMINAL, DOUBLE)


class Failure(Exception):
    pass


class Row:
    def __init__(self, entry, source):
        try:
            self.name = entry["name"]
            self.figure = entry["figure"]
        except KeyError as missing:
            raise Failure("%s: a [[spec]] row has no %s" % (source, missing))
        self.bench = self.figure.split(".", 1)[0]
        self.minimum = entry.get("min")
        self.maximum = entry.get("max")
        if self.minimum is None and self.maximum is None:
            raise Failure("%s: row %s has neither min nor max" % (source, self.name))
        self.unit = entry.get("unit", "")
        self.corners = entry.get("corners")
        self.stretch = bool(entry.get("stretch", False))
        self.about = entry.get("about", "")
        self.sweep = "at" in entry

    def margin(self, value):
        """Distance of a figure from its nearest limit, negative when a limit is missed."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)

    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            return "%s to %s" % (number(self.minimum), number(self.maximum))
        if self.minimum is not None:
            return "at least %s" % number(self.minimum)
        return "at most %s" % number(self.maximum)


class Configuration:
    def __init__(self, path):
        self.path = path
        self.corners = []
        self.cwire = {}
        self.benches = []
        self.minutes = {}
        self.rows = []
        for source, data in self._files(path, ()):
            for corner in data.get("corner", []):
                self.corners.append(corner["name"])
                params = corner.get("params", {})
                if "cwire" in params:
                    self.cwire[corner["name"]] = float(params["cwire"])
            for bench in data.get("bench", []):
                if "name" not in bench:
                    raise Failure("%s: a [[bench]] has no name" % source)
                self.benches.append(bench["name"])
                self.minutes[bench["name"]] = bench.get("minutes", 0)
            for entry in data.get("spec", []):
                self.rows.append(Row(entry, source))
        if not self.corners:
            raise Failure("%s: no [[corner]] in the configuration or its includes" % path)
        duplicates = {name for name in self.benches if self.benches.count(name) > 1}
        if duplicates:
            raise Failure("%s: benches named twice: %s" % (path, ", ".join(sorted(duplicates))))

    def _files(self, path, chain):
        path = os.path.normpath(path)
        if path in chain:
            raise Failure("%s includes itself" % path)
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except OSError as error:
            raise Failure("%s: %s" % (path, error.strerror))
        except tomllib.TOMLDecodeError as error:
            raise Failure("%s: %s" % (path, error))
        files = [(path, data)]
        includes = data.get("include", [])
        for pattern in [includes] if isinstance(includes, str) else includes:
            expanded = os.path.expandvars(pattern)
            matches = sorted(glob.glob(expanded)) if glob.has_magic(expanded) else [expanded]
            if not matches:
                raise Failure("%s: include %s matches no file" % (path, pattern))
            for match in matches:
                files += self._files(match, chain + (path,))
        return files

    def row_corners(self, row, corners):
        wanted = row.corners if row.corners is not None else self.corners
        return [corner for corner in corners if corner in wanted]

    def doubled(self, corner):
        if corner not in self.cwire:
            raise Failure("corner %s sets no cwire parameter" % corner)
        return 2 * self.cwire[corner]


def select_benches(configuration, names):
    """The configuration's benches in its own order, or the named ones, each of which must exist."""
    if not names:
        return list(configuration.benches)
    unknown = [name for name in names if name not in configuration.benches]
    if unknown:
        raise Failure("no bench %s in %s" % (", ".join(unknown), configuration.path))
    return [name for name in configuration.benches if name in names]


def select_corners(configuration, names):
    unknown = [name for name in names if name not in configuration.corners]
    if unknown or not names:
        raise Failure("corners %s are not all corners of %s (%s)" %
                      (" ".join(names) or "(none)", configuration.path, " ".join(configuration.corners)))
    return [name for name in configuration.corners if name in names]


def plan(configuration, benches, corners, loads):
    """Runs as (load, bench, corner): each bench at every corner where one of its rows holds, or at
    every corner when it has no row. Benches with the longest time limit come first, so that make -j
    starts them first."""
    runs = []
    for bench in sorted(benches, key=lambda name: -configuration.minutes[name]):
        rows = [row for row in configuration.rows if row.bench == bench]
        if rows:
            wanted = {corner for row in rows for corner in configuration.row_corners(row, corners)}
            bench_corners = [corner for corner in corners if corner in wanted]
        else:
            bench_corners = list(corners)
        for load in loads:
            runs += [(load, bench, corner) for corner in bench_corners]
    return runs


def parse_where(text, source):
    """Corner and settings of a values.csv 'where' field such as 'ss cwire=3e-16'."""
    words = text.split()
    if not words:
        raise Failure("%s: empty 'where' field" % source)
    settings = []
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not name:
            raise Failure("%s: setting '%s' is not NAME=VALUE" % (source, word))
        try:
            settings.append((name, float(value)))
        except ValueError:
            raise Failure("%s: setting '%s' has no number" % (source, word))
    return words[0], tuple(sorted(settings))


def read_values(path):
    """Entries of a signoff spec/values.csv as (row, corner, settings, value)."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.reader(handle))
    except OSError as error:
        raise Failure("%s: %s" % (path, error.strerror))
    if not records or records[0][:3] != ["row", "where", "value"]:
        raise Failure("%s: the header is not row,where,value,..." % path)
    width = len(records[0])
    entries = []
    for number, record in enumerate(records[1:], 2):
        if not record:
            continue
        where = "%s:%d" % (path, number)
        if len(record) != width:
            raise Failure("%s: %d fields, expected %d" % (where, len(record), width))
        try:
            value = float(record[2])
        except ValueError:
            raise Failure("%s: value '%s' is not a number" % (where, record[2]))
        if not math.isfinite(value):
            raise Failure("%s: value '%s' is not finite" % (where, record[2]))
        corner, settings = parse_where(record[1], where)
        entries.append((record[0], corner, settings, value))
    return entries


def values_files(path):
    """A values.csv itself, or every values.csv under a folder."""
    if os.path.isfile(path):
        return [path]
    if not os.path.isdir(path):
        raise Failure("%s: no such file or folder" % path)
    found = sorted(os.path.join(folder, "values.csv") for folder, _, names in os.walk(path) if "values.csv" in names)
    if not found:
        raise Failure("%s: holds no values.csv" % path)
    return found


class Figures:
    """Entries from many values files, with the files that could not be read and any row that two
    files give different values."""

    def __init__(self):
        self.entries = {}
        self.errors = []
        self.conflicts = set()

    def add(self, path):
        try:
            entries = read_values(path)
        except Failure as error:
            self.errors.append(str(error))
            return
        for row, corner, settings, value in entries:
            key = (row, corner, settings)
            if key in self.entries and not math.isclose(self.entries[key][0], value, rel_tol=1e-9, abs_tol=1e-300):
                self.conflicts.add((row, corner))
            self.entries.setdefault(key, (value, path))

    def find(self, row, corner, cwire, plain):
        """The value of a row at a corner with cwire set to the given value, or with no setting at all
        where plain is true, and the file it came from."""
        for (name, at, settings), found in self.entries.items():
            if name != row or at != corner:
                continue
            named = dict(settings)
            if plain and not named:
                return found
            if set(named) == {"cwire"} and math.isclose(named["cwire"], cwire, rel_tol=1e-9):
                return found
        return None


def worst(points):
    """The (corner, value, margin) with the least margin, the first of equal ones."""
    return min(points, key=lambda point: point[2])


def number(value, sign=False):
    if value is None:
        return ""
    text = ("%+.4g" if sign else "%.4g") % value
    return text.replace("e+0", "e").replace("e-0", "e-")


class Result:
    def __init__(self, row, corners):
        self.row = row
        self.corners = corners
        self.values = {load: {} for load in LOADS}
        self.missing = []

    def complete(self):
        return not self.missing and all(self.values[load] for load in LOADS)

    def points(self, load):
        return [(corner, self.values[load][corner], self.row.margin(self.values[load][corner]))
                for corner in self.corners if corner in self.values[load]]

    def worst(self, load):
        points = self.points(load)
        return worst(points) if points else None

    def move(self):
        if self.worst(NOMINAL) is None or self.worst(DOUBLE) is None:
            return None
        return self.worst(DOUBLE)[2] - self.worst(NOMINAL)[2]


def read_statuses(directory, runs):
    """Status of each planned run, or None for a run that left none."""
    statuses = {}
    for load, bench, corner in runs:
        path = run_path(directory, load, bench, corner) + ".json"
        try:
            with open(path) as handle:
                statuses[(load, bench, corner)] = json.load(handle)
        except (OSError, ValueError):
            statuses[(load, bench, corner)] = None
    return statuses


def run_path(directory, load, bench, corner):
    return os.path.join(directory, load, "%s.%s" % (bench, corner))


def unmeasured_reason(status, row):
    """Why a run gave no figure for a row, from its status and the console line that signoff prints
    for a row it could not measure."""
    if status is None:
        return "the run left no status, so it did not finish"
    reason = "signoff sim exited %d" % status["exit"]
    try:
        with open(status["log"]) as handle:
            for line in handle:
                if line.startswith("row %s, not measured:" % row) or line.startswith("SIGNOFF ERROR"):
                    return "%s: %s" % (reason, line.strip())
    except OSError:
        pass
    return "%s and wrote no figure (see %s)" % (reason, status["log"])


def collect(configuration, benches, corners, directory, runs, nominal=None, restricted=False):
    """Results of every row in scope, the rows outside the requested corners, and the problems that
    no single row owns (unreadable files)."""
    statuses = read_statuses(directory, runs)
    figures = {load: Figures() for load in LOADS}
    if nominal:
        try:
            for path in values_files(nominal):
                figures[NOMINAL].add(path)
        except Failure as error:
            figures[NOMINAL].errors.append(str(error))
    for (load, bench, corner), status in statuses.items():
        values = os.path.join(run_path(directory, load, bench, corner), "spec", "values.csv")
        if status is not None and os.path.exists(values):
            figures[load].add(values)

    results, outside = [], []
    for row in configuration.rows:
        if restricted and row.bench not in benches:
            continue
        row_corners = configuration.row_corners(row, corners)
        if not row_corners:
            outside.append(row)
            continue
        result = Result(row, row_corners)
        results.append(result)
        if row.sweep:
            result.missing.append(("", "", "rows with an 'at' sweep are not read by this report"))
            continue
        if row.bench not in configuration.benches:
            result.missing.append(("", "", "the configuration has no bench %s" % row.bench))
            continue
        if row.bench not in benches:
            result.missing.append(("", "", "bench %s was left out of the run" % row.bench))
            continue
        for corner in row_corners:
            for load in LOADS:
                cwire = configuration.doubled(corner) if load == DOUBLE else configuration.cwire.get(corner, math.nan)
                if (row.name, corner) in figures[load].conflicts:
                    result.missing.append((corner, load, "two values files give different figures"))
                    continue
                found = figures[load].find(row.name, corner, cwire, plain=(load == NOMINAL))
                if found is not None:
                    result.values[load][corner] = found[0]
                elif load == NOMINAL and nominal:
                    result.missing.append((corner, load, "no figure in %s" % nominal))
                else:
                    result.missing.append((corner, load, unmeasured_reason(statuses.get((load, row.bench, corner)),
                                                                          row.name)))
    errors = ["%s: %s" % (load, error) for load in LOADS for error in figures[load].errors]
    return results, outside, errors, statuses


LOAD_WORDS = {NOMINAL: "estimated", DOUBLE: "doubled"}


def render(configuration, benches, corners, results, outside, errors, statuses, header, nominal, restricted):
    """The report as markdown, and whether anything failed to give a figure."""
    cwires = sorted({configuration.cwire[corner] for corner in corners if corner in configuration.cwire})
    estimated = ", ".join("%.3g fF" % (value * 1e15) for value in cwires)
    doubled = ", ".join("%.3g fF" % (2 * value * 1e15) for value in cwires)
    incomplete = [result for result in results if not result.complete()]
    missing_double = [result for result in results if result.worst(DOUBLE) and result.worst(DOUBLE)[2] < 0]
    binding = [result for result in missing_double if not result.row.stretch]
    stretch = [result for result in missing_double if result.row.stretch]
    already = [result for result in binding if result.worst(NOMINAL) and result.worst(NOMINAL)[2] < 0]
    failed = bool(incomplete or errors)

    lines = list(header)
    lines.append("")
    source = "the runs of the same command" if not nominal else "`%s`" % nominal
    scope = "every bench" if not restricted else "the benches %s" % ", ".join(benches)
    lines.append("The figures come from %s of `%s` at %s, each run once with the estimated wire load on every "
                 "local net (%s, the corners' cwire) and once with it doubled (%s, `signoff sim --at cwire`). "
                 "The figures with estimated loads come from %s. A margin is the distance of a figure from its "
                 "nearest limit, negative where the limit is missed, and its move is the margin with doubled "
                 "loads less the margin with estimated loads. Each row is judged at its own corners and at the "
                 "worst of them." % (scope, configuration.path, ", ".join(corners), estimated, doubled, source))
    lines.append("")
    if binding:
        summary = "%s miss a limit with doubled wire loads, %d of them already with the estimated loads" % (
            count(len(binding), "binding row"), len(already))
    else:
        summary = "No binding row misses a limit with doubled wire loads"
    if stretch:
        summary += ", and %s miss" % count(len(stretch), "stretch row")
    summary += ". "
    if failed:
        summary += "%s no figure at every corner and load" % count(len(incomplete), "row has", "rows have")
        if errors:
            summary += ", %s could not be read" % count(len(errors), "values file")
        summary += ", so the target fails."
    else:
        summary += "Every row has a figure at every corner and load."
    lines.append("**Result.** " + summary)

    lines += ["", "## Rows that miss a limit with doubled wire loads", ""]
    if binding or stretch:
        lines.append("| Row | Limit | Unit | Estimated loads | Doubled loads | Margin, estimated | Margin, doubled | Move |")
        lines.append("|---|---|---|---|---|---|---|---|")
        for result in binding + stretch:
            lines.append(summary_line(result))
    else:
        lines.append("No row misses a limit with doubled wire loads.")

    if incomplete or errors:
        lines += ["", "## Entries without a figure", ""]
        for error in errors:
            lines.append("- unreadable: %s" % error)
        if incomplete:
            if errors:
                lines.append("")
            lines.append("| Row | Corner | Loads | Reason |")
            lines.append("|---|---|---|---|")
            for result in incomplete:
                for corner, load, reason in result.missing:
                    lines.append("| %s | %s | %s | %s |" % (result.row.name, corner or "every", LOAD_WORDS.get(load, "both"),
                                                          reason.replace("|", "/")))

    lines += ["", "## Every row", "",
              "The figure at each load is the worst over the row's corners, with that corner in parentheses. "
              "An incomplete row lacks a figure at some corner or load, and its worst is taken over the rest.", "",
              "| Row | Limit | Unit | Estimated loads | Doubled loads | Margin, estimated | Margin, doubled | Move |",
              "|---|---|---|---|---|---|---|---|"]
    for result in results:
        lines.append(summary_line(result))
    if outside:
        lines += ["", "Rows whose corners were not run: %s." % ", ".join(row.name for row in outside)]

    lines += ["", "## Every corner", "",
              "| Row | Corner | Estimated loads | Doubled loads | Margin, estimated | Margin, doubled | Move |",
              "|---|---|---|---|---|---|---|"]
    for result in results:
        for corner in result.corners:
            nominal_value = result.values[NOMINAL].get(corner)
            double_value = result.values[DOUBLE].get(corner)
            nominal_margin = None if nominal_value is None else result.row.margin(nominal_value)
            double_margin = None if double_value is None else result.row.margin(double_value)
            move = None if nominal_margin is None or double_margin is None else double_margin - nominal_margin
            lines.append("| %s | %s | %s | %s | %s | %s | %s |" % (
                result.row.name, corner, number(nominal_value) or "no figure", number(double_value) or "no figure",
                number(nominal_margin), number(double_margin), number(move, sign=True)))

    lines += ["", "## Runs", "",
              "CPU time is that of signoff sim and every process it started, one ngspice thread each.", "",
              "| Bench | Corner | Loads | Exit | CPU s | Wall s |", "|---|---|---|---|---|---|"]
    for (load, bench, corner), status in statuses.items():
        if status is None:
            lines.append("| %s | %s | %s | no status | | |" % (bench, corner, LOAD_WORDS[load]))
        else:
            lines.append("| %s | %s | %s | %d | %.0f | %.0f |" % (bench, corner, LOAD_WORDS[load], status["exit"],
                                                                 status["cpu_seconds"], status["wall_seconds"]))
    if nominal:
        lines += ["", "The runs with estimated loads were not made here."]
    return "\n".join(lines) + "\n", failed


def count(value, one, many=None):
    return "%d %s" % (value, one if value == 1 else many or one + "s")


def label(result):
    text = result.row.name
    if result.row.stretch:
        text += " (stretch)"
    if not result.complete():
        text += " (incomplete)"
    return text


def worst_text(found):
    return "no figure" if found is None else "%s (%s)" % (number(found[1]), found[0])


def summary_line(result):
    nominal, double = result.worst(NOMINAL), result.worst(DOUBLE)
    return "| %s | %s | %s | %s | %s | %s | %s | %s |" % (
        label(result), result.row.limit(), result.row.unit, worst_text(nominal), worst_text(double),
        number(nominal and nominal[2]), number(double and double[2]), number(result.move(), sign=True))
