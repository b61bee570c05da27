"""Figures of the cycle detector benches, apart from the decks so that they can be tested."""

import math


class FigureError(ValueError):
    pass


def finite(*values):
    for value in values:
        if value is None or not math.isfinite(value):
            raise FigureError(f"missing or non-finite value {value!r}")


def next_trial(code, trial, decision):
    """One step of the logic's successive approximation: a high decision clears the trial bit."""
    if trial not in (1, 2, 4, 8, 16, 32) or not 0 <= code <= 63 or decision not in (0, 1):
        raise FigureError(f"bad search state code {code} trial {trial} decision {decision}")
    if decision:
        code &= ~trial
    return code | (trial >> 1), trial >> 1


def search(decide):
    """Offset code that the logic's zero calibration finds, given decide(code) -> 0 or 1."""
    code, trial = 32, 32
    while trial:
        code, trial = next_trial(code, trial, decide(code))
    return code


def difference(selected, mean):
    """Integrated difference in mV, positive when the selected windows took more charge."""
    finite(selected, mean)
    return (mean - selected) * 1e3


def slope(long_difference, equal_long, equal_short, short_difference, excess_ps):
    """Difference per ps that one cycle exceeds the other three, from a long and a short case."""
    finite(long_difference, equal_long, equal_short, short_difference, excess_ps)
    if excess_ps <= 0:
        raise FigureError("the excess must be positive")
    value = ((long_difference - equal_long) + (equal_short - short_difference)) / (2 * excess_ps)
    if value <= 0:
        raise FigureError(f"a longer cycle lowered the difference ({value:.4g} mV/ps)")
    return value


def thresholds(zero_difference, select_differences, slope_mv_per_ps):
    """Cycle excess in ps at which each select's decision flips, about the zero-calibration point."""
    finite(zero_difference, slope_mv_per_ps, *select_differences)
    if slope_mv_per_ps <= 0:
        raise FigureError("the slope must be positive")
    return [(zero_difference - value) / slope_mv_per_ps for value in select_differences]


def crossing(x0, y0, x1, y1, level):
    """x at which the line through (x0, y0) and (x1, y1) reaches level."""
    finite(x0, y0, x1, y1, level)
    if x0 == x1 or y0 == y1:
        raise FigureError("the two points do not define a crossing")
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def spread(values):
    if not values:
        raise FigureError("no values")
    finite(*values)
    return max(values) - min(values)


def trim_step(code_thresholds):
    """Largest threshold step per offset code in mV, from {code: threshold in V}.

    The thresholds must fall as the code rises, because a higher code favours a high decision.
    """
    if len(code_thresholds) < 2:
        raise FigureError("at least two codes are needed")
    codes = sorted(code_thresholds)
    finite(*code_thresholds.values())
    steps = []
    for low, high in zip(codes, codes[1:]):
        fall = code_thresholds[low] - code_thresholds[high]
        if fall <= 0:
            raise FigureError(f"threshold does not fall from code {low} to {high}")
        steps.append(fall / (high - low) * 1e3)
    return max(steps)


def trim_span(code_thresholds):
    """Half the threshold span from code 0 to code 63, in mV."""
    if 0 not in code_thresholds or 63 not in code_thresholds:
        raise FigureError("codes 0 and 63 are needed")
    finite(code_thresholds[0], code_thresholds[63])
    span = (code_thresholds[0] - code_thresholds[63]) / 2 * 1e3
    if span <= 0:
        raise FigureError("the trim runs the wrong way")
    return span


def sigma(sensitivities, vtsigma):
    """Input offset sigma in mV from {device: (shift per volt of threshold, fins, copies)}.

    Each device's threshold sigma is vtsigma / sqrt(fins), the kit's mismatch rule, and copies
    counts the matched devices that the one simulated stands for.
    """
    if not sensitivities:
        raise FigureError("no devices")
    finite(vtsigma)
    total = 0.0
    for name, (shift, fins, copies) in sensitivities.items():
        finite(shift)
        if fins <= 0 or copies <= 0:
            raise FigureError(f"bad device {name}")
        total += copies * (shift * vtsigma / math.sqrt(fins)) ** 2
    return math.sqrt(total) * 1e3


def floor(levels, currents, share=0.9):
    """Capacitor level in V below which the integration current falls under share of its top value.

    levels and currents come from a sweep of the capacitor level; the top value is the current at
    the highest level.
    """
    if len(levels) != len(currents) or len(levels) < 3:
        raise FigureError("the sweep needs three or more matched points")
    finite(*levels, *currents)
    pairs = sorted(zip(levels, (abs(c) for c in currents)), reverse=True)
    top = pairs[0][1]
    if top <= 0:
        raise FigureError("no current at the top of the sweep")
    for (high, high_current), (low, low_current) in zip(pairs, pairs[1:]):
        if low_current < share * top <= high_current:
            return low + (share * top - low_current) * (high - low) / (high_current - low_current)
    raise FigureError("the current never falls below the share within the sweep")


def threshold(excess_ps, zero_difference, select_difference, slope_mv_per_ps):
    """Cycle excess in ps at which a select's decision flips, from a slot run with a known excess."""
    finite(excess_ps, zero_difference, select_difference, slope_mv_per_ps)
    if slope_mv_per_ps <= 0:
        raise FigureError("the slope must be positive")
    return excess_ps + (zero_difference - select_difference) / slope_mv_per_ps


def code_from_levels(levels, vdd):
    """Offset code from the six bit levels in V, bit 0 first."""
    if len(levels) != 6:
        raise FigureError(f"six bit levels expected, {len(levels)} given")
    finite(vdd, *levels)
    code = 0
    for bit, level in enumerate(levels):
        if level > 0.8 * vdd:
            code |= 1 << bit
        elif level >= 0.2 * vdd:
            raise FigureError(f"offset bit {bit} at {level:.3f} V is neither low nor high")
    return code


def drift(levels):
    """Largest move of the held difference between the first strobe of the search and a later one."""
    if not levels:
        raise FigureError("no levels")
    finite(*levels)
    return max(abs(level - levels[0]) for level in levels)


def window_rates(times, window, selected, mean, vdd, after=0.0, start=0.4, end=0.85):
    """Windows of a slot that open after the given time, and the discharge rate of the capacitor each
    one drives, in mV/ps.

    The rate is the slope of a line fitted over start to end of each window's length, clear of
    the switch edges, so it is the rate at which a longer window adds charge.
    """
    if not len(times) == len(window) == len(selected) == len(mean) or len(times) < 3:
        raise FigureError("the waveforms need three or more matched points")
    finite(vdd)
    half = vdd / 2
    edges = []
    for index in range(1, len(times)):
        before, now = window[index - 1], window[index]
        if (before < half) != (now < half):
            t = times[index - 1] + (half - before) * (times[index] - times[index - 1]) / (now - before)
            if t > after:
                edges.append((t, window[index] >= half))
    if edges and not edges[0][1]:
        raise FigureError("the waveform starts inside a window")
    if len(edges) % 2:
        raise FigureError("a window is still open at the end")
    found = []
    for (opened, _), (closed, _) in zip(edges[::2], edges[1::2]):
        length = closed - opened
        first, last = opened + start * length, opened + end * length
        picked = [i for i, t in enumerate(times) if first <= t <= last]
        if len(picked) < 3:
            raise FigureError(f"too few points inside the window at {opened * 1e12:.1f} ps")
        fits = {}
        for side, wave in (("selected", selected), ("mean", mean)):
            xs = [times[i] for i in picked]
            ys = [wave[i] for i in picked]
            x0, y0 = sum(xs) / len(xs), sum(ys) / len(ys)
            spread = sum((x - x0) ** 2 for x in xs)
            fits[side] = -sum((x - x0) * (y - y0) for x, y in zip(xs, ys)) / spread * 1e-9
        side = max(fits, key=lambda name: abs(fits[name]))
        found.append({"start": opened, "length_ps": length * 1e12, "side": side, "rate": fits[side]})
    return found


def slope_from_windows(windows):
    """Difference per ps that one cycle exceeds the other three, from the rates of a period slot.

    The selected cycle's four windows all lengthen and the mean frame's one window of that cycle
    lengthens too, so the slope is the sum of the selected rates less one mean rate.
    """
    selected = [w["rate"] for w in windows if w["side"] == "selected"]
    mean = [w["rate"] for w in windows if w["side"] == "mean"]
    if len(selected) != 4 or len(mean) != 4:
        raise FigureError(f"four windows a side expected, {len(selected)} and {len(mean)} found")
    finite(*selected, *mean)
    value = sum(selected) - sum(mean) / len(mean)
    if value <= 0 or min(selected + mean) <= 0:
        raise FigureError("a window charged its capacitor up")
    return value


def memory_shift(cases, slope_mv_per_ps):
    """Largest move in ps of the cycle excess at which the decision flips, between the two previous decisions.

    cases maps a case to (difference after 0, difference after 1, comparator threshold after 0,
    threshold after 1), all in mV, so that both the integrated difference and the comparator may carry
    the last decision.
    """
    if not cases:
        raise FigureError("no cases")
    finite(slope_mv_per_ps)
    if slope_mv_per_ps <= 0:
        raise FigureError("the slope must be positive")
    shifts = []
    for name, values in cases.items():
        if len(values) != 4:
            raise FigureError(f"case {name}: four values expected, {len(values)} given")
        finite(*values)
        difference0, difference1, threshold0, threshold1 = values
        shifts.append(abs((threshold1 - threshold0) - (difference1 - difference0)) / slope_mv_per_ps)
    return max(shifts)
