#!/usr/bin/env python3
"""Device-area estimate of the analog blocks from their SPICE subcircuits.

Nothing analog is drawn on this kit, so the area of each block is summed from its devices:
  FinFET     ceil(nfin / 4) fingers, each one gate pitch (54 nm) per 20 nm of length and six
             fin pitches (27 nm) tall, four fins and a two-fin gap
  capacitor  a metal finger capacitor of 2 fF/um2
  resistor   a 40 nm wide strip of 500 ohm/square on a 100 nm pitch, up to 1 Mohm; larger
             resistors stand for leakage paths and bleeds that define a node at dc, and count none
  kit cell   its LEF size
and the block is taken at 50 % utilisation. Wire loads ({cwire}) are no devices.
"""

import argparse
import math
import pathlib
import re
import sys

GATE_PITCH = 0.054
FIN_PITCH = 0.027
FINS_PER_FINGER = 4
FINGER_HEIGHT = 6 * FIN_PITCH
CAPACITANCE_DENSITY = 2e-15  # F per um2
SHEET_RESISTANCE = 500.0
RESISTOR_WIDTH = 0.04
RESISTOR_PITCH = 0.1
RESISTOR_LIMIT = 1e6
UTILISATION = 0.5

SUFFIXES = {"meg": 1e6, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}


class Failure(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[afpnumkg])?", text.lower())
    if not match:
        raise Failure(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def value(text):
    """Value of a device at nominal passives: {A*B*cscale} or a plain number; None for a wire load."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        factors = [factor.strip() for factor in text[1:-1].split("*")]
        if "cwire" in factors:
            return None
        result = 1.0
        for factor in factors:
            if factor in ("cscale", "rscale"):
                continue
            result *= number(factor)
        return result
    return number(text)


def parse(lines, source="netlist"):
    """Subcircuits of a netlist: name -> list of devices (kind, fields)."""
    cells = {}
    current = None
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise Failure(f"{source}: .subckt {words[1]} inside {current}")
            current = words[1]
            cells[current] = []
        elif head == ".ends":
            if current is None:
                raise Failure(f"{source}: .ends without .subckt")
            current = None
        elif current is not None and head[0] in "ncrx":
            cells[current].append((head[0], words))
    if current is not None:
        raise Failure(f"{source}: {current} has no .ends")
    return cells


def finfet_area(words):
    fields = dict(word.split("=", 1) for word in words[5:] if "=" in word)
    if "nfin" not in fields:
        raise Failure(f"{words[0]}: no nfin")
    fins = int(fields["nfin"])
    length = number(fields.get("l", "20n"))
    gates = math.ceil(round(length / 20e-9, 6))
    return math.ceil(fins / FINS_PER_FINGER) * gates * GATE_PITCH * FINGER_HEIGHT


def device_area(kind, words, kit):
    if kind == "n":
        return finfet_area(words)
    if kind == "c":
        capacitance = value(" ".join(words[3:]))
        return 0.0 if capacitance is None else capacitance / CAPACITANCE_DENSITY
    if kind == "r":
        resistance = value(" ".join(words[3:]))
        if resistance is None or resistance > RESISTOR_LIMIT:
            return 0.0
        return resistance / SHEET_RESISTANCE * RESISTOR_WIDTH * RESISTOR_PITCH
    raise Failure(f"unknown device {words[0]}")


def cell_area(name, cells, kit, memo):
    """Device area of one cell with everything below it, in um2."""
    if name in memo:
        return memo[name]
    if name in kit:
        return kit[name]
    if name not in cells:
        raise Failure(f"no subcircuit or kit cell {name}")
    total = 0.0
    for kind, words in cells[name]:
        if kind == "x":
            total += cell_area(words[-1], cells, kit, memo)
        else:
            total += device_area(kind, words, kit)
    memo[name] = total
    return total


def instances(name, cells, kit, count=1, tally=None):
    """How many times each leaf block sits under name; kit cells count as their own leaves."""
    tally = {} if tally is None else tally
    children = [words[-1] for kind, words in cells.get(name, []) if kind == "x"]
    if not children or name in kit:
        tally[name] = tally.get(name, 0) + count
        return tally
    own = [entry for entry in cells[name] if entry[0] != "x"]
    if own:
        tally[name] = tally.get(name, 0) + count
    for child in children:
        instances(child, cells, kit, count, tally)
    return tally


def lef_sizes(path):
    sizes = {}
    macro = None
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["MACRO"]:
            macro = words[1]
        elif words[:1] == ["SIZE"] and macro:
            sizes[macro] = float(words[1]) * float(words[3])
    if not sizes:
        raise Failure(f"{path}: no macro sizes")
    return sizes


def own_area(name, cells, kit):
    return sum(device_area(kind, words, kit) for kind, words in cells[name] if kind != "x")


def report(top, cells, kit):
    tally = instances(top, cells, kit)
    rows = []
    for name in sorted(tally):
        each = kit[name] if name in kit else own_area(name, cells, kit)
        rows.append((name, tally[name], each, tally[name] * each))
    devices = sum(row[3] for row in rows)
    return rows, devices, devices / UTILISATION


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("top")
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--lef", required=True)
    args = parser.parse_args(argv)
    try:
        cells = {}
        for path in args.netlists:
            cells.update(parse(pathlib.Path(path).read_text().splitlines(), path))
        kit = lef_sizes(args.lef)
        if args.top not in cells:
            raise Failure(f"no subcircuit {args.top}")
        cell_area(args.top, cells, kit, {})
        rows, devices, block = report(args.top, cells, kit)
    except (Failure, OSError, ValueError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print(f"{'cell':24} {'count':>5} {'each_um2':>10} {'total_um2':>10}")
    for name, count, each, total in rows:
        print(f"{name:24} {count:5d} {each:10.3f} {total:10.3f}")
    print(f"device_area_um2 = {devices:.2f}")
    print(f"block_area_um2 = {block:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
