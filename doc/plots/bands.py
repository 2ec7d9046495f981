import argparse
import csv
import math
from pathlib import Path

import matplotlib.pyplot as plt
from matplotlib.lines import Line2D

from runs import PlotError, run_main, save

CORNERS = {"tt": ("-", 1.6, "tt, 27 C"), "ss": ("--", 1.0, "ss, -40 C"), "ff": (":", 1.2, "ff, 85 C")}
COLUMNS = ("code", "vtune_v", "f_ghz")
CODES = range(8)
WINDOW = (2.45, 2.55)
MARGINS = (2.413, 2.588)


def read_bands(path):
    if not path.is_file():
        raise PlotError(f"{path}: file missing")
    curves = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or any(name not in reader.fieldnames for name in COLUMNS):
            raise PlotError(f"{path}: header {reader.fieldnames} lacks one of {', '.join(COLUMNS)}")
        for number, row in enumerate(reader, start=2):
            try:
                # only settled windows are drawn, so a curve breaks where the oscillation stopped
                code, level = int(row["code"]), float(row["vtune_v"])
                ghz = float(row["f_ghz"]) if row.get("status", "settled") == "settled" else math.nan
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{number}: unparsed line") from None
            curves.setdefault(code, []).append((level, ghz))
    missing = [str(code) for code in CODES
               if sum(not math.isnan(ghz) for _, ghz in curves.get(code, [])) < 2]
    if missing:
        raise PlotError(f"{path}: fewer than 2 points for code {', '.join(missing)}")
    return {code: sorted(points) for code, points in curves.items()}


def main():
    parser = argparse.ArgumentParser(description="Plot the tuning curve of every band.")
    parser.add_argument("folder", type=Path, help="folder of tt.csv, ss.csv and ff.csv")
    parser.add_argument("--png", default="doc/bands.png")
    args = parser.parse_args()

    corners = {corner: read_bands(args.folder / f"{corner}.csv") for corner in CORNERS}
    colours = plt.get_cmap("tab10")

    figure, axes = plt.subplots(figsize=(8, 5.5), dpi=100)
    axes.axhspan(*WINDOW, color="tab:green", alpha=0.12, linewidth=0)
    for margin in MARGINS:
        axes.axhline(margin, color="grey", linewidth=0.8, linestyle="--")

    for corner, curves in corners.items():
        style, width, _ = CORNERS[corner]
        for code in CODES:
            levels, frequencies = zip(*curves[code])
            axes.plot(levels, frequencies, color=colours(code), linestyle=style,
                      linewidth=width)

    codes = [Line2D([], [], color=colours(code), label=f"code {code}") for code in CODES]
    styles = [Line2D([], [], color="black", linestyle=style, linewidth=width, label=label)
              for style, width, label in CORNERS.values()]
    axes.legend(handles=codes + styles, ncol=2, fontsize="small", loc="upper left")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Tuning curve of every band, window 2.45 to 2.55 GHz shaded, "
                   "dashed at 2.413 and 2.588 GHz", fontsize="medium")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    save(figure, args.png)


if __name__ == "__main__":
    run_main(main)
