import numpy as np

from .waveform import MeasureError

MIN_CYCLES = 8
MIN_CYCLE_SAMPLES = 4

# keeps numerical noise on a resting tank from making zero crossings
DIFFERENTIAL_HYSTERESIS = 0.01


def check_window(time, start, stop):
    if not stop > start:
        raise MeasureError(f"empty window {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    slack = 1e-6 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(
            f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the record "
            f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")


def crossings(time, value, level, direction, hysteresis=0.0):
    if direction == "rising":
        offset = value - level
    elif direction == "falling":
        offset = level - value
    else:
        raise ValueError(f"direction must be 'rising' or 'falling', not {direction!r}")

    index = np.flatnonzero((offset[:-1] < 0) & (offset[1:] >= 0))

    # a crossing counts only after the signal was beyond the hysteresis on the other side
    if hysteresis > 0:
        armed = np.cumsum(offset < -hysteresis)
        kept = []
        count = 0
        for i in index:
            if armed[i] > count:
                kept.append(i)
                count = armed[i]
        index = np.array(kept, dtype=int)

    fraction = -offset[index] / (offset[index + 1] - offset[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edges(time, value, vdd, direction):
    return crossings(time, value, vdd / 2, direction, hysteresis=0.1 * vdd)


def frequency(crossing_times, start, stop, min_cycles=MIN_CYCLES):
    inside = crossing_times[(crossing_times >= start) & (crossing_times <= stop)]
    cycles = len(inside) - 1
    if cycles < min_cycles:
        raise MeasureError(
            f"{max(cycles, 0)} cycles in {start * 1e9:.3f} to {stop * 1e9:.3f} ns, "
            f"at least {min_cycles} needed")
    return cycles / (inside[-1] - inside[0])


def tank_frequency(time, differential, start, stop):
    check_window(time, start, stop)
    zero = crossings(time, differential, 0.0, "rising", DIFFERENTIAL_HYSTERESIS)
    return frequency(zero, start, stop)


def cmos_frequency(time, value, vdd, start, stop):
    check_window(time, start, stop)
    return frequency(edges(time, value, vdd, "rising"), start, stop)


def envelope(time, drain, differential, start=None, stop=None, period_range=None):
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    check_window(time, start, stop)

    zero = crossings(time, differential, 0.0, "rising", DIFFERENTIAL_HYSTERESIS)
    zero = zero[(zero >= start) & (zero <= stop)]
    starts, ends = zero[:-1], zero[1:]
    if period_range is not None:
        period = ends - starts
        plausible = (period >= period_range[0]) & (period <= period_range[1])
        starts, ends = starts[plausible], ends[plausible]

    first = np.searchsorted(time, starts, side="left")
    last = np.searchsorted(time, ends, side="right")
    sparse = np.flatnonzero(last - first < MIN_CYCLE_SAMPLES)
    if sparse.size:
        raise MeasureError(
            f"time step too coarse, fewer than {MIN_CYCLE_SAMPLES} samples in the cycle "
            f"at {starts[sparse[0]] * 1e9:.3f} ns")

    amplitude = np.array([np.ptp(drain[a:b]) / 2 for a, b in zip(first, last)])
    return (starts + ends) / 2, amplitude


def envelope_mean(cycle_times, amplitude, start, stop):
    inside = (cycle_times >= start) & (cycle_times <= stop)
    if not inside.any():
        raise MeasureError(
            f"no oscillation cycle in {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    return float(np.mean(amplitude[inside]))


def settled_amplitude(cycle_times, amplitude, stop, start=None, stretch=10e-9, tolerance=0.02):
    if start is not None and stop - start < 2 * stretch:
        raise MeasureError(
            f"segment {start * 1e9:.3f} to {stop * 1e9:.3f} ns is shorter than "
            f"{2 * stretch * 1e9:.0f} ns, no final amplitude")
    last = envelope_mean(cycle_times, amplitude, stop - stretch, stop)
    previous = envelope_mean(cycle_times, amplitude, stop - 2 * stretch, stop - stretch)
    if abs(last - previous) > tolerance * abs(last):
        raise MeasureError(
            f"amplitude not settled before {stop * 1e9:.3f} ns "
            f"({previous:.4f} V, then {last:.4f} V over the last two "
            f"{stretch * 1e9:.0f} ns stretches)")
    return last


def settle_time(cycle_times, amplitude, final, reference, band=0.1):
    if cycle_times.size == 0:
        raise MeasureError("no oscillation cycle, no settling time")
    outside = np.flatnonzero(np.abs(amplitude - final) > band * abs(final))
    if outside.size == 0:
        return cycle_times[0] - reference
    k = outside[-1]
    if k == len(amplitude) - 1:
        raise MeasureError(f"envelope ends outside +/-{band:.0%} of its final value")

    level = final * (1 - band) if amplitude[k] < final else final * (1 + band)
    fraction = (level - amplitude[k]) / (amplitude[k + 1] - amplitude[k])
    return cycle_times[k] + fraction * (cycle_times[k + 1] - cycle_times[k]) - reference


def first_reach(cycle_times, amplitude, level):
    above = np.flatnonzero(amplitude >= level)
    if above.size == 0:
        raise MeasureError(f"envelope never reaches {level:g} V")
    k = above[0]
    if k == 0:
        return cycle_times[0]
    fraction = (level - amplitude[k - 1]) / (amplitude[k] - amplitude[k - 1])
    return cycle_times[k - 1] + fraction * (cycle_times[k] - cycle_times[k - 1])


def _window_samples(time, value, start, stop):
    check_window(time, start, stop)
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return grid, np.interp(grid, time, value)


def time_average(time, value, start, stop):
    grid, sample = _window_samples(time, value, start, stop)
    area = np.sum(0.5 * (sample[1:] + sample[:-1]) * np.diff(grid))
    return float(area / (stop - start))


def window_minimum(time, value, start, stop):
    return float(np.min(_window_samples(time, value, start, stop)[1]))


def peak_magnitude(time, value, start, stop):
    return float(np.max(np.abs(_window_samples(time, value, start, stop)[1])))


def share_above(time, values, level, start, stop, resolution=0.5e-12):
    # a fine uniform grid, because the union over several signals has no closed form
    check_window(time, start, stop)
    count = max(int(np.ceil((stop - start) / resolution)), 1)
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    above = np.zeros(count, dtype=bool)
    for value in values:
        above |= np.abs(np.interp(grid, time, value)) > level
    return float(np.mean(above))


def settled_level(time, value, stop, bound, stretch=10e-9):
    last = time_average(time, value, stop - stretch, stop)
    previous = time_average(time, value, stop - 2 * stretch, stop - stretch)
    if abs(last - previous) > bound:
        raise MeasureError(
            f"level not settled before {stop * 1e9:.3f} ns "
            f"({previous:.4f} V, then {last:.4f} V over the last two "
            f"{stretch * 1e9:.0f} ns stretches, bound {bound * 1e3:g} mV)")
    return last


def settled_frequency(time, differential, stop, bound, stretch=10e-9):
    last = tank_frequency(time, differential, stop - stretch, stop)
    previous = tank_frequency(time, differential, stop - 2 * stretch, stop - stretch)
    if abs(last - previous) > bound:
        raise MeasureError(
            f"frequency not settled before {stop * 1e9:.3f} ns "
            f"({previous * 1e-9:.5f} GHz, then {last * 1e-9:.5f} GHz over the last two "
            f"{stretch * 1e9:.0f} ns stretches, bound {bound * 1e-6:g} MHz)")
    return last


def cycle_means(time, value, differential, start, stop):
    check_window(time, start, stop)
    zero = crossings(time, differential, 0.0, "rising", DIFFERENTIAL_HYSTERESIS)
    zero = zero[(zero >= start) & (zero <= stop)]
    if zero.size < 2:
        raise MeasureError(
            f"no full oscillation cycle in {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    means = np.array([time_average(time, value, a, b) for a, b in zip(zero[:-1], zero[1:])])
    return (zero[:-1] + zero[1:]) / 2, means


def level_settle_time(times, values, final, step, reference, band=0.03):
    if step == 0:
        raise MeasureError("zero step, no settling time")
    if times.size == 0:
        raise MeasureError("no sample, no settling time")
    width = band * abs(step)
    outside = np.flatnonzero(np.abs(values - final) > width)
    if outside.size == 0:
        return times[0] - reference
    k = outside[-1]
    if k == len(values) - 1:
        raise MeasureError(
            f"level ends outside +/-{band:.0%} of its {abs(step) * 1e3:.1f} mV step")

    level = final + width if values[k] > final else final - width
    fraction = (level - values[k]) / (values[k + 1] - values[k])
    return times[k] + fraction * (times[k + 1] - times[k]) - reference


def frequency_pushing(frequency_a, supply_a, frequency_b, supply_b, min_step=0.1):
    step = abs(supply_b - supply_a)
    if step < min_step:
        raise MeasureError(
            f"supply step {step:.4f} V is under {min_step:g} V, pushing undecided")
    return abs(frequency_b - frequency_a) / step
