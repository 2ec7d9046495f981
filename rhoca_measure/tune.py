import sys
from pathlib import Path

import numpy as np

from .measures import edges, settled_frequency
from .phase_noise import LOCK_FREQUENCY
from .waveform import MeasureError, read_wrdata

CODES = 8
LOW_TARGET = 2.413e9
HIGH_TARGET = 2.588e9
TUNE_TOP = 1.8
MID_TUNE = 0.9

# the tuning gain's spread is judged where the loop may lock, away from the curve's ends
RATIO_LOW = 0.2
RATIO_HIGH = 1.6
STRETCH = 5e-9

# 1 MHz between the last two 5 ns stretches is 0.04 % of the frequency, a fifth of the
# stand-in row's bound
FREQUENCY_DRIFT = 1e6

# the tuning curve's inner points only set the tuning gain, and a vtune step in the steep part of
# the curve still creeps after 45 ns, so they are held to 5 MHz (0.2 %)
CURVE_DRIFT = 5e6

# a level under 1 mV is the same drive level
LEVEL_RESOLUTION = 1e-3

# a window counts only with class c settled over its last 20 ns (or the whole of a shorter one):
# done high, vbias within 10 mV of the reference and the tank swinging, and with no restart since
# the window opened
SETTLE_SPAN = 20e-9
BIAS_ERROR = 10e-3
MIN_SWING = 1.0

# the swing over the last 5 ns against the first 5 ns of the last 20 ns, which catches a class-c
# point that is still dying once vbias has settled
SWING_DRIFT = 0.01


def _segments(time, states):
    """(start, stop, state) of each stretch over which the control state holds"""
    changes = [0] + [index for index in range(1, len(states)) if states[index] != states[index - 1]]
    bounds = changes + [len(states)]
    return [(time[bounds[k]], time[bounds[k + 1] - 1], states[bounds[k]])
            for k in range(len(changes))]


def _control_states(record, vdd):
    bits = [record[f"band{bit}"] > vdd / 2 for bit in range(3)]
    codes = bits[0].astype(int) + 2 * bits[1].astype(int) + 4 * bits[2].astype(int)
    levels = np.round(record["drive"] / LEVEL_RESOLUTION).astype(int)
    driven = record["driver_on"] > 0.5
    return list(zip(codes.tolist(), levels.tolist(), driven.tolist()))


def window_fault(record, start, stop, vdd):
    """Why the window from start to stop does not count, or None where it does."""
    time = record.time
    opened = (time >= start) & (time <= stop)
    if np.max(record["restart"][opened]) > vdd / 2:
        return "a restart fired"
    if np.min(record["done"][(time >= max(stop - SETTLE_SPAN, start)) & (time <= stop)]) < vdd / 2:
        return "done low"
    differential = record["dp"] - record["dn"]
    last = np.ptp(differential[(time >= stop - STRETCH) & (time <= stop)])
    if last < MIN_SWING:
        return f"{last:.2f} V peak to peak across the drains"
    earliest = max(stop - SETTLE_SPAN, start)
    settled = (time >= earliest) & (time <= stop)
    error = record["vbias"][settled] - record["vref"][settled]
    worst = error[np.argmax(np.abs(error))]
    if abs(worst) > BIAS_ERROR:
        return f"vbias {worst * 1e3:+.1f} mV from vref"
    earlier = np.ptp(differential[(time >= earliest) & (time <= earliest + STRETCH)])
    if abs(last - earlier) > SWING_DRIFT * last:
        return f"swing moved {100 * (last - earlier) / last:+.1f} % in 15 ns"
    return None


def weakest_state(record, start, stop):
    """The tail's lowest headroom over the window's last 20 ns and the smaller drain's swing
    (half its peak to peak) over the last 5 ns."""
    time = record.time
    settled = (time >= max(stop - SETTLE_SPAN, start)) & (time <= stop)
    headroom = np.min(record["tail"][settled] - record["vdsat_tail"][settled])
    last = (time >= stop - STRETCH) & (time <= stop)
    swing = min(np.ptp(record[drain][last]) / 2 for drain in ("dp", "dn"))
    return headroom, swing


def choose_band(middles, target=LOCK_FREQUENCY):
    """The code whose frequency at the fixed mid-tune level lies nearest the target."""
    if not middles:
        raise MeasureError("no code held class c at mid tune")
    return min(sorted(middles), key=lambda code: abs(middles[code] - target))


def covers(bottom, top):
    return bottom <= LOW_TARGET and top >= HIGH_TARGET


def locking_gain(levels, frequencies, target=LOCK_FREQUENCY, low=RATIO_LOW, high=RATIO_HIGH):
    """vtune at the target frequency, the slope of the curve's segment there, and the ratio of
    the largest to the smallest segment slope between low and high"""
    order = np.argsort(levels)
    levels = np.asarray(levels, dtype=float)[order]
    frequencies = np.asarray(frequencies, dtype=float)[order]
    if len(levels) < 2 or np.any(np.diff(levels) <= 0):
        raise MeasureError("the tuning curve needs two or more distinct vtune levels")
    slopes = np.diff(frequencies) / np.diff(levels)
    if np.any(slopes <= 0):
        raise MeasureError("the tuning curve is not monotonic")
    inside = np.nonzero((frequencies[:-1] <= target) & (frequencies[1:] >= target))[0]
    if inside.size == 0:
        raise MeasureError(
            f"{target * 1e-9:g} GHz lies outside the curve, "
            f"{frequencies[0] * 1e-9:.4f} to {frequencies[-1] * 1e-9:.4f} GHz")
    segment = inside[0]
    lock = levels[segment] + (target - frequencies[segment]) / slopes[segment]
    span = (levels[:-1] >= low - LEVEL_RESOLUTION) & (levels[1:] <= high + LEVEL_RESOLUTION)
    if np.count_nonzero(span) < 2:
        raise MeasureError(f"the tuning curve has fewer than two segments within {low:g} to {high:g} V")
    return lock, slopes[segment], slopes[span].max() / slopes[span].min()


def measure_tune(directory, vdd):
    record = read_wrdata(Path(directory) / "tune.dat")
    record.require("dp", "dn", "band0", "band1", "band2", "drive", "driver_on",
                   "done", "restart", "vbias", "vref", "tail", "vdsat_tail")
    time = record.time
    differential = record["dp"] - record["dn"]

    top_level = round(TUNE_TOP / LEVEL_RESOLUTION)
    mid_level = round(MID_TUNE / LEVEL_RESOLUTION)

    # every window's frequency, or None for one that does not count
    windows, spans = {}, {}
    for start, stop, state in _segments(time, _control_states(record, vdd)):
        code, level, driven = state
        if stop - start < 2 * STRETCH:
            raise MeasureError(
                f"tune.dat: code {code} at {level * LEVEL_RESOLUTION:g} V lasts only "
                f"{(stop - start) * 1e9:.1f} ns")
        label = f"code {code} at {level * LEVEL_RESOLUTION:g} V{'' if driven else ' on the stand-in'}"
        fault = window_fault(record, start, stop, vdd)
        value = None
        if fault is None:
            inner = driven and level not in (0, top_level, mid_level)
            bound = CURVE_DRIFT if inner else FREQUENCY_DRIFT
            try:
                value = settled_frequency(time, differential, stop, bound, STRETCH)
            except MeasureError as error:
                fault = str(error)
        if fault is not None:
            print(f"tune.dat {label}, {start * 1e9:.1f} to {stop * 1e9:.1f} ns, does not count: "
                  f"{fault}", file=sys.stderr)
        windows.setdefault(state, []).append(value)
        spans.setdefault(state, []).append((start, stop))

    # each code's first window at mid tune, then at either end
    middles, tops, bottoms = {}, {}, {}
    for code in range(CODES):
        for level, found_at in ((mid_level, middles), (top_level, tops), (0, bottoms)):
            found = windows.get((code, level, True))
            if not found:
                raise MeasureError(
                    f"tune.dat: code {code} never runs at {level * LEVEL_RESOLUTION:g} V")
            if found[0] is not None:
                found_at[code] = found[0]

    held = sorted(set(tops) & set(bottoms))
    figures = {"restarts": len(edges(time, record["restart"], vdd, "rising")),
               "windows_missed": sum(value is None for values in windows.values() for value in values),
               "bands_held": len(held)}
    chosen = choose_band(middles)
    curve_codes = {code for (code, level, driven) in windows
                   if level not in (0, top_level, mid_level) or not driven}
    if curve_codes != {chosen}:
        raise MeasureError(
            f"tune.dat: the tuning curve runs in code {sorted(curve_codes)}, "
            f"the search chooses code {chosen}")
    figures["band"] = chosen
    if chosen in held:
        figures["band_covers"] = int(covers(bottoms[chosen], tops[chosen]))
    for code in range(CODES):
        if code in bottoms:
            figures[f"f_code{code}_low_ghz"] = bottoms[code] * 1e-9
        if code in middles:
            figures[f"f_code{code}_mid_ghz"] = middles[code] * 1e-9
        if code in tops:
            figures[f"f_code{code}_high_ghz"] = tops[code] * 1e-9

    # band figures only where every band end held
    if len(held) == CODES:
        figures["overlap_min_pct"] = min(
            100 * (tops[code + 1] - bottoms[code]) / bottoms[code] for code in range(CODES - 1))
        last = CODES - 1
        figures["lowest_range_less_step_pct"] = 100 * (
            tops[last] / bottoms[last] - bottoms[last - 1] / bottoms[last])

    # the chosen band's figures only where every one of its windows counted
    chosen_windows = {(level, driven): values for (code, level, driven), values in windows.items()
                      if code == chosen}
    missed = sum(value is None for values in chosen_windows.values() for value in values)
    figures["band_windows_missed"] = missed
    if missed:
        return figures

    # the chosen band's weakest state, its last window at vtune 0 from the driver
    start, stop = spans[(chosen, 0, True)][-1]
    figures["low_headroom_v"], figures["low_swing_v"] = weakest_state(record, start, stop)

    curve = {level: values[-1] for (level, driven), values in chosen_windows.items() if driven}
    levels = sorted(curve)
    frequencies = [curve[level] for level in levels]
    volts = [level * LEVEL_RESOLUTION for level in levels]
    figures["f_low_ghz"] = min(frequencies) * 1e-9
    figures["f_high_ghz"] = max(frequencies) * 1e-9

    # a band that misses the window may not reach the locking frequency at all
    if min(frequencies) <= LOCK_FREQUENCY <= max(frequencies):
        lock, gain, ratio = locking_gain(volts, frequencies)
        figures["vtune_lock_v"] = lock
        figures["kvco_lock_mhz_per_v"] = gain * 1e-6
        figures["kvco_ratio"] = ratio

    deviations = []
    for (level, driven), values in chosen_windows.items():
        if not driven:
            ideal = chosen_windows.get((level, True))
            if not ideal:
                raise MeasureError(
                    f"tune.dat: code {chosen} at {level * LEVEL_RESOLUTION:g} V runs on the "
                    "stand-in but never from the driver")
            deviations.append((level, 100 * (values[-1] - ideal[-1]) / ideal[-1]))
    if len(deviations) < 2:
        raise MeasureError("tune.dat: the stand-in runs at fewer than two vtune levels")
    for level, deviation in sorted(deviations):
        volts = f"{level * LEVEL_RESOLUTION:.1f}".replace(".", "v")
        figures[f"standin_dev_{volts}_pct"] = deviation
    figures["standin_dev_pct"] = max(abs(deviation) for _, deviation in deviations)
    return figures
