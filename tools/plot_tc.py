#!/usr/bin/env python3
"""Plot VREF against temperature from a tc run's wrdata files (writes doc/plots/vref_tc_typical.png)."""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main(source, target):
    points = []
    with open(source) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and not fields[0].startswith("#"):
                points.append((float(fields[0]), float(fields[1])))
    if len(points) < 3:
        sys.exit(f"plot_tc: {source}: fewer than 3 points")
    points.sort()
    temperature = [t for t, _ in points]
    vref = [1000 * v for _, v in points]
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(temperature, vref, marker="o", markersize=3)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("VREF after calibration, typical, ota_trim and res_array extracted")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "doc/data/tc_typical.dat",
         sys.argv[2] if len(sys.argv) > 2 else "doc/plots/vref_tc_typical.png")
