import argparse
import math
import sys

PERIODS_PER_LOGIC_CYCLE = 4
LOGIC_CYCLES_PER_CHANGE = 3
BITS = (4, 3, 2, 1, 0)
RESET_CODE = 16
# the staged bits leave their flops in this order and this far apart, so bit 4, the only one that
# rises from 15 to 16, neither leads nor trails them all
BIT_SKEW = {3: 0.0, 1: 10e-12, 4: 20e-12, 0: 30e-12, 2: 40e-12}
EDGE = 20e-12
RESET_END = 200e-12
# the line's start from a supply ramp still moves its cycles by 0.2 ps at 2.3 ns at ss
START_PERIODS = 4


class Failure(Exception):
    pass


def plan(period, changes, first_arrival, spread, arrivals=None, held_periods=2):
    """Times of the code update protocol for CHANGES changes from the reset code, with the arrival of
    apply after its logic edge spread evenly over SPREAD in ARRIVALS steps (one for each change by
    default), each kept for the same number of consecutive changes. The logic's first edge is the
    reference rise that lets the held window of the reset code start START_PERIODS after the
    reference's first rise. The first staged code is in place from the start, so apply first rises
    one logic cycle later, at the end of that window."""
    arrivals = arrivals or changes
    if changes < 2:
        raise Failure("%d changes, at least one each way needed" % changes)
    if arrivals < 1 or changes % arrivals:
        raise Failure("%d changes do not divide among %d arrivals" % (changes, arrivals))
    if first_arrival < 0:
        raise Failure("apply cannot arrive before its logic edge")
    if not 0 <= spread < period:
        raise Failure("an arrival spread of %.3g s does not fit one period" % spread)
    logic_cycle = PERIODS_PER_LOGIC_CYCLE * period
    first_edge = period / 2 + (START_PERIODS + held_periods - PERIODS_PER_LOGIC_CYCLE) * period
    steps = []
    code = RESET_CODE
    for change in range(changes):
        arrival = first_arrival + spread * (change * arrivals // changes) / arrivals
        staged_edge = first_edge + LOGIC_CYCLES_PER_CHANGE * change * logic_cycle
        code = 31 - code if code in (15, 16) else 15
        steps.append({
            "code": code,
            "staged": 0.0 if change == 0 else staged_edge + arrival,
            "rise": staged_edge + logic_cycle + arrival,
            "fall": staged_edge + 2 * logic_cycle + arrival,
            "arrival": arrival,
        })
    stop = steps[-1]["fall"] + (held_periods + 0.25) * period
    return steps, stop


def pwl(points):
    return "pwl(" + " ".join("%.6g %s" % (time, level) for time, level in points) + ")"


def smooth(first, edges):
    """Expression of a behavioural source that starts at FIRST (0 or 1) and changes at each (time,
    level) of EDGES with a tanh edge of EDGE from 10% to 90%. A pwl source would place breakpoints
    there, and the restarted integration at a 4 ps step moves the output edges in flight by up to
    0.27 ps, where the reference's own breakpoints repeat every period and move nothing."""
    tau = EDGE / (2 * math.atanh(0.8))
    terms = ["%d" % first]
    level = first
    for time, new in edges:
        if new != level:
            terms.append("%s0.5*(1+tanh((time-%.6g)/%.4g))" % ("+" if new else "-", time + EDGE / 2, tau))
            level = new
    return "V={vdd}*(" + "".join(terms) + ")"


def sources(steps):
    """Ideal sources on the core's ports apply, rstb and the staged codes, with kit-flop edges."""
    lines = ["Vrstb rstb 0 " + pwl([(0, "0"), (RESET_END, "0"), (RESET_END + EDGE, "{vdd}")])]
    apply = []
    for step in steps:
        apply += [(step["rise"], 1), (step["fall"], 0)]
    lines.append("Bapply apply 0 " + smooth(0, apply))
    for bit in BITS:
        edges = [(step["staged"] + BIT_SKEW[bit], step["code"] >> bit & 1) for step in steps[1:]]
        lines.append("Bstaged%d code%d 0 %s" % (bit, bit, smooth(steps[0]["code"] >> bit & 1, edges)))
    return lines


def main(arguments):
    parser = argparse.ArgumentParser(prog="protocol.py")
    parser.add_argument("--period", type=float, required=True)
    parser.add_argument("--changes", type=int, required=True)
    parser.add_argument("--first-arrival", type=float, required=True)
    parser.add_argument("--spread", type=float, required=True)
    parser.add_argument("--arrivals", type=int)
    parser.add_argument("--deck", required=True, help="file for the source lines")
    options = parser.parse_args(arguments)
    try:
        steps, stop = plan(options.period, options.changes, options.first_arrival, options.spread, options.arrivals)
    except Failure as error:
        print("protocol.py: %s" % error, file=sys.stderr)
        return 1
    with open(options.deck, "w") as handle:
        handle.write("\n".join(sources(steps)) + "\n")
    print("%.6g" % stop)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
