#!/usr/bin/env python3
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_pairs(path):
    times, errors = [], []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if len(fields) != 2:
                sys.exit(f"{path}:{number}: expected 'time_ns error_ps'")
            times.append(float(fields[0]))
            errors.append(float(fields[1]))
    if len(times) < 2:
        sys.exit(f"{path}: fewer than two pairs")
    return times, errors


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("phase")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    times, errors = read_pairs(args.phase)
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    axes.plot(times, errors, marker=".", linewidth=1)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.axvspan(times[-20], times[-1], color="tab:green", alpha=0.12, label="last 20 reference cycles")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("phase error at the pfd (ps)")
    axes.set_title(args.title, fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
