# generates doc/wake.png from the wake bench of records/records.toml at tt:
#   signoff sim records/records.toml wake --corner tt --samples 0 --out build/records/wake.tt
#   python3 doc/plots/wake.py build/records/wake.tt --png doc/wake.png
import argparse
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np

from runs import PlotError, run_main, save

from rhoca_measure import MeasureError, edges, envelope, read_wrdata
from rhoca_measure.benches import TANK_PERIODS

NS = 1e-9


def main():
    parser = argparse.ArgumentParser(description="Plot the wake-up sequence.")
    parser.add_argument("run", help="signoff sim output folder of the wake run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--png", default="doc/wake.png")
    args = parser.parse_args()

    path = Path(args.run) / "spec" / "wake" / args.corner / "wake.dat"
    try:
        record = read_wrdata(path)
        record.require("dp", "dn", "pd", "done")
        time = record.time
        differential = record["dp"] - record["dn"]
        cycle_times, amplitude_p = envelope(time, record["dp"], differential,
                                            period_range=TANK_PERIODS)
        _, amplitude_n = envelope(time, record["dn"], differential, period_range=TANK_PERIODS)
        vdd = float(record["pd"][0])
        handovers = edges(time, record["done"], vdd, "rising")
    except MeasureError as error:
        raise PlotError(str(error)) from None
    if handovers.size == 0:
        raise PlotError(f"{path}: done never rises")

    # break the envelope where the drains rest
    gaps = np.flatnonzero(np.diff(cycle_times) > 2 * TANK_PERIODS[1]) + 1
    cycle_times = np.insert(cycle_times, gaps, np.nan)
    amplitude_p = np.insert(amplitude_p, gaps, np.nan)
    amplitude_n = np.insert(amplitude_n, gaps, np.nan)

    figure, (drains, logic) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100,
                                           gridspec_kw={"height_ratios": [2, 1]})
    drains.plot(cycle_times / NS, amplitude_p, label="dp amplitude")
    drains.plot(cycle_times / NS, amplitude_n, label="dn amplitude", linestyle="--")
    drains.set_ylabel("drain amplitude (V)")
    drains.set_title(f"Wake-up, 20 ns power-down and second wake-up at {args.corner}, mid tune")
    drains.grid(True, alpha=0.3)

    logic.plot(time / NS, record["pd"], label="pd")
    logic.plot(time / NS, record["done"], label="done")
    logic.set_xlabel("time (ns)")
    logic.set_ylabel("V")
    logic.grid(True, alpha=0.3)

    for number, handover in enumerate(handovers):
        for axes in (drains, logic):
            axes.axvline(handover / NS, color="grey", linestyle=":",
                         label="hand-over" if number == 0 else None)
    drains.legend(loc="lower right")
    logic.legend(loc="center right")
    figure.tight_layout()
    save(figure, args.png)


if __name__ == "__main__":
    run_main(main)
