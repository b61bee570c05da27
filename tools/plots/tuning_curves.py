#!/usr/bin/env python3
import argparse
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

BAND_DELAY = re.compile(r"^delay_band(\d+)_(slow|fast)_ps\s*=\s*([-+0-9.eE]+)\s*$")


def read_bands(path):
    bands = {}
    with open(path) as stream:
        for line in stream:
            match = BAND_DELAY.match(line.strip())
            if match:
                bands.setdefault(int(match[1]), {})[match[2]] = float(match[3])
    if len(bands) != 16 or any(len(ends) != 2 for ends in bands.values()):
        sys.exit(f"{path}: expected slow and fast delays of 16 bands")
    return bands


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("png")
    parser.add_argument("logs", nargs="+", help="CORNER=line bench output")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=110)
    axes.axhspan(3.5, 5.0, color="tab:green", alpha=0.12, label="3.5 to 5.0 GHz")
    for offset, entry in zip((-0.22, 0, 0.22), args.logs):
        corner, path = entry.split("=", 1)
        bands = read_bands(path)
        for band, ends in sorted(bands.items()):
            # output frequency is four edges a line delay
            low, high = 4e3 / ends["slow"], 4e3 / ends["fast"]
            axes.plot([band + offset] * 2, [low, high], linewidth=3,
                      color={"tt": "tab:blue", "ss": "tab:red", "ff": "tab:orange"}.get(corner, "black"),
                      label=corner if band == 0 else None)
    axes.set_xlabel("band code")
    axes.set_ylabel("output frequency over the window (GHz)")
    axes.set_xticks(range(16))
    axes.set_title(args.title, fontsize=9)
    axes.legend(fontsize=8, ncol=4)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
