# generates doc/ripple.png from the ripple runs of records/records.toml at tt:
#   signoff sim records/records.toml ripple --corner tt --samples 0 --at fr=1e6,3e6,10e6,30e6,100e6,200e6 --out build/records/ripple
#   python3 doc/plots/ripple.py build/records/ripple --pushing build/records/pushing --png doc/ripple.png
import argparse

import matplotlib.pyplot as plt
from matplotlib.ticker import FormatStrFormatter, NullFormatter

from runs import PlotError, point_folders, read_figures, run_main, save

RIPPLES_MHZ = (1, 3, 10, 30, 100, 200)


def read_ripple(runs):
    points = {}
    for run in runs:
        for folder in point_folders(run, "ripple"):
            if folder.name.startswith("tt_fr_"):
                figures = read_figures(folder)
                points[round(figures["f_ripple_mhz"], 6)] = figures
    missing = [f"{ripple} MHz" for ripple in RIPPLES_MHZ if ripple not in points]
    if missing:
        raise PlotError(f"no ripple run at tt for {', '.join(missing)}")
    return [points[ripple] for ripple in RIPPLES_MHZ]


def static_pushing(run):
    frequency = {}
    for supply in ("1.62", "1.98"):
        folder = next((path for path in point_folders(run, "osc") if path.name == f"tt_vdd_{supply}"), None)
        if folder is None:
            raise PlotError(f"{run}: no osc run at tt and {supply} V")
        frequency[supply] = read_figures(folder)["f_mid_ghz"]
    return (frequency["1.98"] - frequency["1.62"]) * 1e3 / (1.98 - 1.62)


def main():
    parser = argparse.ArgumentParser(description="Plot the frequency deviation under supply ripple.")
    parser.add_argument("runs", nargs="+", help="signoff sim output folders of the ripple runs")
    parser.add_argument("--png", default="doc/ripple.png")
    parser.add_argument("--pushing", help="output folder of the osc runs at five supplies")
    args = parser.parse_args()
    points = read_ripple(args.runs)
    static = static_pushing(args.pushing) if args.pushing else None

    figure, (deviation, phase) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100,
                                              gridspec_kw={"height_ratios": [2, 1]})
    ripples = [point["f_ripple_mhz"] for point in points]
    deviation.plot(ripples, [point["kripple_mhz_per_v"] for point in points], "o-",
                   label="20 mV ripple on vdd")
    if static is not None:
        deviation.axhline(abs(static), color="grey", linestyle="--",
                          label=f"static, osc at 1.62 and 1.98 V ({static:+.1f} MHz/V)")
    deviation.set_xscale("log")
    deviation.set_yscale("log")
    deviation.set_xticks(RIPPLES_MHZ)
    deviation.set_yticks([10, 20, 50, 100, 200, 500, 1000])
    deviation.set_ylim(0.7 * min(deviation.get_ylim()[0], 20), 1.3 * deviation.get_ylim()[1])
    for axis in (deviation.xaxis, deviation.yaxis):
        axis.set_major_formatter(FormatStrFormatter("%g"))
        axis.set_minor_formatter(NullFormatter())
    deviation.set_ylabel("deviation (MHz/V)")
    deviation.set_title("Frequency deviation under supply ripple at tt, mid tune, extracted core")
    deviation.grid(True, which="both", alpha=0.3)
    deviation.legend()

    phase.plot(ripples, [point["ripple_phase_deg"] for point in points], "o")
    if static is not None:
        for level in (0,) if static > 0 else (-180, 180):
            phase.axhline(level, color="grey", linestyle="--")
    phase.set_ylim(-180, 180)
    phase.set_yticks([-180, -90, 0, 90, 180])
    phase.set_xlabel("ripple frequency (MHz)")
    phase.set_ylabel("phase to vdd (deg)")
    phase.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    save(figure, args.png)


if __name__ == "__main__":
    run_main(main)
