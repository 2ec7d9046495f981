from pathlib import Path

import numpy as np

from .measures import settled_frequency
from .phase_noise import LOCK_FREQUENCY
from .waveform import MeasureError, read_wrdata

CODES = 8
LOW_TARGET = 2.413e9
HIGH_TARGET = 2.588e9
TUNE_TOP = 1.8
MID_TUNE = 0.9
STRETCH = 5e-9

# 1 MHz between the last two 5 ns stretches is 0.04 % of the frequency, a fifth of the
# stand-in row's bound
FREQUENCY_DRIFT = 1e6

# the tuning curve's inner points only set the tuning gain, and a vtune step in the steep part of
# the curve still creeps after 45 ns, so they are held to 5 MHz (0.2 %)
CURVE_DRIFT = 5e6

# a level under 1 mV is the same drive level
LEVEL_RESOLUTION = 1e-3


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


def choose_band(bottoms, tops):
    """The code whose margins at both ends are closest among the covering codes, else the code
    with the largest smaller margin, and whether it covers."""
    covering, fallback = None, None
    for code in sorted(bottoms):
        low = (LOW_TARGET - bottoms[code]) / LOW_TARGET
        high = (tops[code] - HIGH_TARGET) / HIGH_TARGET
        if low >= 0 and high >= 0:
            balance = abs(low - high)
            if covering is None or balance < covering[0]:
                covering = (balance, code)
        smaller = min(low, high)
        if fallback is None or smaller > fallback[0]:
            fallback = (smaller, code)
    if covering is not None:
        return covering[1], True
    return fallback[1], False


def locking_gain(levels, frequencies, target=LOCK_FREQUENCY):
    """vtune at the target frequency, the slope of the curve's segment there, and the ratio of
    the largest to the smallest segment slope"""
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
    return lock, slopes[segment], slopes.max() / slopes.min()


def measure_tune(directory, vdd):
    record = read_wrdata(Path(directory) / "tune.dat")
    record.require("dp", "dn", "band0", "band1", "band2", "drive", "driver_on")
    time = record.time
    differential = record["dp"] - record["dn"]

    top_level = round(TUNE_TOP / LEVEL_RESOLUTION)
    mid_level = round(MID_TUNE / LEVEL_RESOLUTION)

    windows = {}
    for start, stop, state in _segments(time, _control_states(record, vdd)):
        code, level, driven = state
        if stop - start < 2 * STRETCH:
            raise MeasureError(
                f"tune.dat: code {code} at {level * LEVEL_RESOLUTION:g} V lasts only "
                f"{(stop - start) * 1e9:.1f} ns")
        label = f"code {code} at {level * LEVEL_RESOLUTION:g} V{'' if driven else ' on the stand-in'}"
        inner = driven and level not in (0, top_level, mid_level)
        bound = CURVE_DRIFT if inner else FREQUENCY_DRIFT
        try:
            value = settled_frequency(time, differential, stop, bound, STRETCH)
        except MeasureError as error:
            raise MeasureError(f"tune.dat {label}: {error}") from None
        windows.setdefault(state, []).append(value)

    tops, bottoms = {}, {}
    for code in range(CODES):
        for level, ends in ((top_level, tops), (0, bottoms)):
            found = windows.get((code, level, True))
            if not found:
                raise MeasureError(
                    f"tune.dat: code {code} never runs at {level * LEVEL_RESOLUTION:g} V")
            ends[code] = found[0]

    chosen, covers = choose_band(bottoms, tops)
    curve_codes = {code for (code, level, driven) in windows if level not in (0, top_level)}
    if curve_codes != {chosen}:
        raise MeasureError(
            f"tune.dat: the tuning curve runs in code {sorted(curve_codes)}, "
            f"the search chooses code {chosen}")

    curve = {level: values[-1] for (code, level, driven), values in windows.items()
             if code == chosen and driven}
    levels = sorted(curve)
    frequencies = [curve[level] for level in levels]
    volts = [level * LEVEL_RESOLUTION for level in levels]
    # a band that misses the window may not reach the locking frequency at all
    lock = None
    if min(frequencies) <= LOCK_FREQUENCY <= max(frequencies):
        lock, gain, ratio = locking_gain(volts, frequencies)

    deviations = []
    for (code, level, driven), values in windows.items():
        if not driven:
            ideal = windows.get((code, level, True))
            if not ideal:
                raise MeasureError(
                    f"tune.dat: code {code} at {level * LEVEL_RESOLUTION:g} V runs on the "
                    "stand-in but never from the driver")
            deviations.append((level, 100 * (values[-1] - ideal[-1]) / ideal[-1]))
    if len(deviations) < 2:
        raise MeasureError("tune.dat: the stand-in runs at fewer than two vtune levels")

    figures = {"band": chosen, "band_covers": int(covers),
               "f_low_ghz": min(frequencies) * 1e-9, "f_high_ghz": max(frequencies) * 1e-9}
    for code in range(CODES):
        figures[f"f_code{code}_low_ghz"] = bottoms[code] * 1e-9
        figures[f"f_code{code}_high_ghz"] = tops[code] * 1e-9
    figures["overlap_min_pct"] = min(
        100 * (tops[code + 1] - bottoms[code]) / bottoms[code] for code in range(CODES - 1))
    last = CODES - 1
    figures["lowest_range_less_step_pct"] = 100 * (
        tops[last] / bottoms[last] - bottoms[last - 1] / bottoms[last])
    if lock is not None:
        figures["vtune_lock_v"] = lock
        figures["kvco_lock_mhz_per_v"] = gain * 1e-6
        figures["kvco_ratio"] = ratio
    for level, deviation in sorted(deviations):
        volts = f"{level * LEVEL_RESOLUTION:.1f}".replace(".", "v")
        figures[f"standin_dev_{volts}_pct"] = deviation
    figures["standin_dev_pct"] = max(abs(deviation) for _, deviation in deviations)
    return figures
