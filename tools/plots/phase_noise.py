#!/usr/bin/env python3
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

LABELS = {"total": "total", "line": "line stages", "bias": "line bias", "pump": "pump and vctrl",
          "trims": "trim lines", "combiner": "combiner", "buffer": "output buffer"}


def read_table(path):
    with open(path) as stream:
        header = stream.readline().split()
        if header[:2] != ["#", "frequency_hz"] or not all(name.endswith("_dbc") for name in header[2:]):
            sys.exit(f"{path}: expected '# frequency_hz NAME_dbc ...'")
        names = [name[:-4] for name in header[2:]]
        frequency, columns = [], {name: [] for name in names}
        for number, line in enumerate(stream, 2):
            fields = line.split()
            if len(fields) != len(names) + 1:
                sys.exit(f"{path}:{number}: expected {len(names) + 1} values")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                sys.exit(f"{path}:{number}: a value is not a number")
            frequency.append(values[0])
            for name, value in zip(names, values[1:]):
                columns[name].append(value)
    if len(frequency) < 2:
        sys.exit(f"{path}: fewer than two rows")
    return frequency, columns


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("png")
    args = parser.parse_args()

    frequency, columns = read_table(args.table)
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for name, values in columns.items():
        if max(values) < -250:
            continue
        axes.semilogx([f / 1e6 for f in frequency], values, label=LABELS.get(name, name),
                      linewidth=2.2 if name == "total" else 1.2, color="black" if name == "total" else None)
    axes.set_xlabel("offset from 5 GHz (MHz)")
    axes.set_ylabel("phase noise of clk_out (dBc/Hz)")
    axes.set_title("estimate at ss, 1.25 GHz reference, from charge kicks and .noise", fontsize=9)
    axes.set_xlim(1, 100)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
