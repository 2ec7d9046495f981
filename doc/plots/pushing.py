# generates doc/pushing.png from the osc runs at five supplies of records/records.toml:
#   signoff sim records/records.toml osc --corner tt,ss,ff --samples 0 --at vdd=1.62,1.71,1.8,1.89,1.98 --out build/records/pushing
#   python3 doc/plots/pushing.py build/records/pushing --png doc/pushing.png
import argparse

import matplotlib.pyplot as plt
import numpy as np

from runs import PlotError, point_folders, read_figures, run_main, save

CORNERS = {"tt": "tt, 27 C", "ss": "ss, -40 C", "ff": "ff, 85 C"}
SUPPLIES = (1.62, 1.71, 1.80, 1.89, 1.98)


def read_points(runs):
    points = {}
    for run in runs:
        for folder in point_folders(run, "osc"):
            corner, separator, supply = folder.name.rpartition("_vdd_")
            if not separator or corner not in CORNERS:
                continue
            points[corner, round(float(supply), 3)] = read_figures(folder)["f_mid_ghz"]
    missing = [f"{corner} at {supply:.2f} V" for corner in CORNERS for supply in SUPPLIES
               if (corner, supply) not in points]
    if missing:
        raise PlotError(f"no osc run for {', '.join(missing)}")
    return points


def main():
    parser = argparse.ArgumentParser(description="Plot the static pushing curves.")
    parser.add_argument("runs", nargs="+", help="signoff sim output folders of the osc runs")
    parser.add_argument("--png", default="doc/pushing.png")
    args = parser.parse_args()
    points = read_points(args.runs)

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    supplies = np.array(SUPPLIES)
    for corner, label in CORNERS.items():
        frequency = np.array([points[corner, supply] for supply in SUPPLIES]) * 1e3
        centre = frequency[SUPPLIES.index(1.80)]
        slope = (frequency[-1] - frequency[0]) / (supplies[-1] - supplies[0])
        axes.plot(supplies, frequency - centre, "o-",
                  label=f"{label}, {centre / 1e3:.3f} GHz at 1.8 V, {slope:.1f} MHz/V")

    axes.set_xlabel("vdd (V)")
    axes.set_ylabel("frequency change from 1.8 V (MHz)")
    axes.set_title("Static supply pushing at mid tune, extracted core")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    save(figure, args.png)


if __name__ == "__main__":
    run_main(main)
