# generates doc/tuning.png from the tuning curves of the model that build/records/tuning holds,
# one file for each parameter set of model/corners (tt.csv, tt_cold.csv, ...) with the columns
# vtune_v, f_ghz and amp_v, as make model-records writes them
#   python3 doc/plots/tuning.py build/records/tuning --png doc/tuning.png
import argparse
import csv
import re
from pathlib import Path

import matplotlib.pyplot as plt

from runs import PlotError, run_main, save

LOCKED = ("tt", "ss", "ff")
TEMPERATURES = {"tt": 27, "ss": -40, "ff": 85, "cold": -40, "hot": 85}
COLUMNS = ("vtune_v", "f_ghz", "amp_v")
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
NAME = re.compile(r"(tt|ss|ff)(_cold|_hot)?")


def read_curve(path):
    if not path.is_file():
        raise PlotError(f"{path}: file missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or any(name not in reader.fieldnames for name in COLUMNS):
            raise PlotError(f"{path}: header {reader.fieldnames} lacks one of {', '.join(COLUMNS)}")
        curve = {name: [] for name in COLUMNS}
        for number, row in enumerate(reader, start=2):
            try:
                for name in COLUMNS:
                    curve[name].append(float(row[name]))
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{number}: unparsed line") from None
    if len(curve["vtune_v"]) < 2:
        raise PlotError(f"{path}: {len(curve['vtune_v'])} points, at least 2 needed")
    return curve


def main():
    parser = argparse.ArgumentParser(description="Plot the model's tuning curves.")
    parser.add_argument("folder", type=Path, help="folder of the <set>.csv files")
    parser.add_argument("--png", default="doc/tuning.png")
    args = parser.parse_args()

    curves = {stem: read_curve(args.folder / f"{stem}.csv") for stem in LOCKED}
    for path in sorted(args.folder.glob("*.csv")):
        if NAME.fullmatch(path.stem) and path.stem not in curves:
            curves[path.stem] = read_curve(path)

    figure, (frequency, amplitude) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100,
                                                  gridspec_kw={"height_ratios": [2, 1]})
    for stem, curve in curves.items():
        corner, _, end = stem.partition("_")
        temp = TEMPERATURES[end or corner]
        style = {"color": COLOURS[corner], "linestyle": "-" if stem in LOCKED else ":",
                 "linewidth": 1.8 if stem in LOCKED else 1.0, "label": f"{corner}, {temp} C"}
        frequency.plot(curve["vtune_v"], curve["f_ghz"], **style)
        amplitude.plot(curve["vtune_v"], curve["amp_v"], **style)

    for limit in (2.45, 2.55):
        frequency.axhline(limit, color="grey", linewidth=0.8, linestyle="--")
    frequency.set_ylabel("frequency (GHz)")
    frequency.set_title("Tuning curves of the model, dashed at 2.45 and 2.55 GHz")
    frequency.grid(True, alpha=0.3)
    frequency.legend(ncol=3, fontsize="small")
    amplitude.set_xlabel("vtune (V)")
    amplitude.set_ylabel("amplitude (V)")
    amplitude.grid(True, alpha=0.3)
    figure.tight_layout()
    save(figure, args.png)


if __name__ == "__main__":
    run_main(main)
