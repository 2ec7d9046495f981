import argparse
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rhoca_measure.measures import tank_frequency  # noqa: E402
from rhoca_measure.tune import MID_TUNE, choose_band, covers  # noqa: E402
from rhoca_measure.waveform import MeasureError, read_wrdata  # noqa: E402

CODES = 8
LEVELS = [round(0.3 * step, 1) for step in range(7)]
TUNE_TOP = 1.8
STRETCH = 5e-9

# the bound of the tune bench, 0.04 % of the frequency between the last two stretches
DRIFT_BOUND = 1e6

# band sources swing rail to rail, so half the highest one is the logic threshold
MIN_BAND_HIGH = 1.0

# a class-c core that is kicked below its sustaining swing decays to rest until the restart
# block re-arms it; such a window is kept and marked rather than voiding the run
STOPPED_SWING = 0.1
SLICE = 1e-9


def windows(record):
    """(start, stop, code, vtune, driven) of each stretch of constant band code, drive level and
    driver state"""
    record.require("dp", "dn", "band0", "band1", "band2", "drive", "driver_on")
    bands = [record[f"band{bit}"] for bit in range(3)]
    high = max(band.max() for band in bands)
    if high < MIN_BAND_HIGH:
        raise MeasureError(f"{record.path}: no band source rises above {MIN_BAND_HIGH:g} V")

    codes = sum((band > high / 2).astype(int) << bit for bit, band in enumerate(bands))
    levels = np.round(record["drive"], 3)
    driven = record["driver_on"] > 0.5
    time = record.time
    changes = np.flatnonzero(
        (np.diff(codes) != 0) | (np.diff(levels) != 0) | (np.diff(driven) != 0)) + 1
    starts = np.concatenate(([0], changes))
    stops = np.concatenate((changes - 1, [len(time) - 1]))
    return [(time[a], time[b], int(codes[a]), float(levels[a]) + 0.0, bool(driven[a]))
            for a, b in zip(starts, stops)]


def smallest_swing(time, differential, start, stop):
    """smallest peak-to-peak of the differential over the 1 ns slices of a window"""
    inside = (time >= start) & (time < stop)
    slices = np.floor((time[inside] - start) / SLICE).astype(int)
    values = differential[inside]
    bounds = np.flatnonzero(np.diff(slices)) + 1
    return min(np.ptp(part) for part in np.split(values, bounds) if part.size)


def point(time, differential, start, stop, wake):
    """frequency, drift and status of one window"""
    if smallest_swing(time, differential, stop - STRETCH, stop) < STOPPED_SWING:
        return np.nan, np.nan, "stopped"
    last = tank_frequency(time, differential, stop - STRETCH, stop)
    if not wake and smallest_swing(time, differential, start + SLICE, stop) < STOPPED_SWING:
        try:
            previous = tank_frequency(time, differential, stop - 2 * STRETCH, stop - STRETCH)
        except MeasureError:
            previous = np.nan
        return last, last - previous, "restarted"
    previous = tank_frequency(time, differential, stop - 2 * STRETCH, stop - STRETCH)
    drift = last - previous
    return last, drift, "settled" if abs(drift) <= DRIFT_BOUND else "unsettled"


def measured_windows(path):
    """every window in run order with its frequency, drift and status"""
    record = read_wrdata(path)
    differential = record["dp"] - record["dn"]
    time = record.time

    rows = []
    for start, stop, code, level, driven in windows(record):
        label = f"code {code} at {level:g} V"
        if stop - start < 2 * STRETCH:
            raise MeasureError(f"{path}: {label} lasts only {(stop - start) * 1e9:.1f} ns")
        try:
            # the first window holds the wake-up, so it starts at rest
            measured = point(time, differential, start, stop, not rows)
        except MeasureError as error:
            raise MeasureError(f"{path}: {label}: {error}") from None
        rows.append((start, stop, code, level, driven, *measured))
    return rows


def band_curves(path):
    """rows of code, vtune, frequency at the window's end, its drift over the last two
    stretches and the window's status"""
    points = {}
    for _, _, code, level, driven, *measured in measured_windows(path):
        label = f"code {code} at {level:g} V"
        if not driven:
            raise MeasureError(f"{path}: {label} runs with the vtune driver off")
        if (code, level) in points:
            raise MeasureError(f"{path}: {label} runs twice")
        points[(code, level)] = measured

    missing = [f"{code} at {level:g} V" for code in range(CODES) for level in LEVELS
               if (code, level) not in points]
    if missing:
        raise MeasureError(f"{path}: no window for code {', '.join(missing)}")
    return [(code, level, *points[(code, level)]) for code in range(CODES) for level in LEVELS]


def tune_choice(listing, path):
    """the tune bench's band choice read from its windows, with the chosen band's ends and the
    number of windows that did not settle"""
    middles, tops, bottoms = {}, {}, {}
    for _, _, code, level, driven, frequency, _, status in listing:
        if driven and status != "stopped":
            for at, found in ((MID_TUNE, middles), (TUNE_TOP, tops), (0, bottoms)):
                if level == at:
                    found.setdefault(code, frequency)
    missing = [f"{code} at {level:g} V"
               for level, found in ((MID_TUNE, middles), (TUNE_TOP, tops), (0, bottoms))
               for code in range(CODES) if code not in found]
    if missing:
        raise MeasureError(f"{path}: no running window for code {', '.join(missing)}")

    chosen = choose_band(middles)
    curve = [frequency for _, _, code, _, driven, frequency, _, status in listing
             if driven and code == chosen and status != "stopped"]
    unsettled = sum(status != "settled" for *_, status in listing)
    return {"band": chosen, "band_covers": int(covers(bottoms[chosen], tops[chosen])),
            "f_low_ghz": min(curve) * 1e-9, "f_high_ghz": max(curve) * 1e-9,
            "unsettled_windows": unsettled}


def figures(frequency, drift):
    return ["" if np.isnan(value) else f"{value * scale:.{digits}f}"
            for value, scale, digits in ((frequency, 1e-9, 5), (drift, 1e-6, 3))]


def main():
    parser = argparse.ArgumentParser(description="Tuning curve of every band from tune_bands.dat.")
    parser.add_argument("data", type=Path, help="tune_bands.dat of one run")
    parser.add_argument("--csv", type=Path, help="write here rather than to stdout")
    parser.add_argument("--windows", action="store_true",
                        help="list every window in run order, for any run of the same vectors "
                        "(tune.dat too)")
    parser.add_argument("--choose", action="store_true",
                        help="apply the tune bench's band choice to a tune.dat")
    args = parser.parse_args()

    try:
        if args.windows or args.choose:
            listing = measured_windows(args.data)
            if args.choose:
                choice = tune_choice(listing, args.data)
        else:
            rows = band_curves(args.data)
    except MeasureError as error:
        sys.exit(f"band_curves: {error}")

    if args.choose:
        for name, value in choice.items():
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
        return

    if args.windows:
        writer = csv.writer(sys.stdout, lineterminator="\n")
        writer.writerow(["start_ns", "stop_ns", "code", "vtune_v", "driven", "f_ghz", "drift_mhz",
                         "status"])
        for start, stop, code, level, driven, frequency, drift, status in listing:
            writer.writerow([f"{start * 1e9:.1f}", f"{stop * 1e9:.1f}", code, f"{level:.1f}",
                             int(driven), *figures(frequency, drift), status])
        return

    for code, level, _, drift, status in rows:
        if status != "settled":
            moved = "" if np.isnan(drift) else f", {drift * 1e-6:.2f} MHz over the last 5 ns"
            print(f"band_curves: code {code} at {level:g} V {status}{moved}", file=sys.stderr)

    handle = args.csv.open("w", newline="") if args.csv else sys.stdout
    writer = csv.writer(handle, lineterminator="\n")
    writer.writerow(["code", "vtune_v", "f_ghz", "drift_mhz", "status"])
    for code, level, frequency, drift, status in rows:
        writer.writerow([code, f"{level:.1f}", *figures(frequency, drift), status])
    if args.csv:
        handle.close()


if __name__ == "__main__":
    main()
