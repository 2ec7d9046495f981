from pathlib import Path

import numpy as np

from .benches import FREQUENCY_DRIFT, SETTLE_STRETCH
from .measures import DIFFERENTIAL_HYSTERESIS, check_window, crossings, settled_frequency
from .waveform import MeasureError, read_wrdata

# the frequency follows the ripple's start with a time constant near 120 ns at tt
RIPPLE_SETTLE = 200e-9
MIN_PERIODS = 2
MIN_CYCLES_PER_PERIOD = 4

# the bench holds vdd exactly at its level until the ripple starts
ONSET_LEVEL = 1e-6

# at 1 MHz the sine takes about 8 ps to move vdd by ONSET_LEVEL, so the onset is found late
ONSET_SLACK = 1e-9

# a quarter of the bench's 20 mV, below which the ratio is undecided
MIN_RIPPLE = 5e-3

# share of the supply ripple left over by a sine at fr, more means fr is not the ripple's
MAX_SUPPLY_RESIDUAL = 0.05


def cycle_frequency(time, differential):
    zero = crossings(time, differential, 0.0, "rising", DIFFERENTIAL_HYSTERESIS)
    if zero.size < 2:
        raise MeasureError(f"{zero.size} rising zero crossing(s), no cycle")
    return (zero[:-1] + zero[1:]) / 2, 1 / np.diff(zero)


# amplitude a, phase in radians and residual rms of values ~ a sin(2 pi f t + phase) + c + d t
def sine_component(times, values, frequency):
    if times.size < 5:
        raise MeasureError(f"{times.size} samples, too few for a sine fit")
    omega = 2 * np.pi * frequency
    centre = times - times.mean()
    basis = np.column_stack(
        [np.sin(omega * times), np.cos(omega * times), np.ones_like(times), centre])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError("sine fit is singular, the window is too short for fr")
    sine, cosine = coefficients[:2]
    residual = values - basis @ coefficients
    return float(np.hypot(sine, cosine)), float(np.arctan2(cosine, sine)), float(
        np.sqrt(np.mean(residual**2)))


def ripple_onset(time, supply):
    moved = np.flatnonzero(np.abs(supply - supply[0]) > ONSET_LEVEL)
    if moved.size == 0:
        raise MeasureError("vsup never moves, no ripple")
    if moved[0] == 0:
        raise MeasureError("vsup moves from the first sample, no settled start")
    return time[moved[0] - 1]


def ripple_window(time, onset, ripple):
    stop = time[-1]
    periods = int(np.floor((stop - onset - RIPPLE_SETTLE + ONSET_SLACK) * ripple))
    if periods < MIN_PERIODS:
        raise MeasureError(
            f"{max(periods, 0)} ripple period(s) from {(onset + RIPPLE_SETTLE) * 1e9:.1f} ns to "
            f"the end at {stop * 1e9:.1f} ns, at least {MIN_PERIODS} needed")
    start = stop - periods / ripple
    check_window(time, start, stop)
    return start, stop, periods


def measure_ripple(directory, ripple):
    if not ripple > 0:
        raise MeasureError(f"ripple frequency {ripple} Hz is not positive")
    record = read_wrdata(Path(directory) / "ripple.dat")
    record.require("dp", "dn", "vsup")
    time, supply = record.time, record["vsup"]
    differential = record["dp"] - record["dn"]

    onset = ripple_onset(time, supply)
    try:
        settled_frequency(time, differential, onset, FREQUENCY_DRIFT, SETTLE_STRETCH)
    except MeasureError as error:
        raise MeasureError(f"ripple.dat before the ripple: {error}") from None
    start, stop, periods = ripple_window(time, onset, ripple)

    inside = (time >= start) & (time <= stop)
    supply_amplitude, supply_phase, supply_residual = sine_component(
        time[inside], supply[inside], ripple)
    if supply_residual > MAX_SUPPLY_RESIDUAL * supply_amplitude:
        raise MeasureError(
            f"ripple.dat vsup: {supply_residual * 1e3:.2f} mV rms left after a sine at "
            f"{ripple * 1e-6:g} MHz, so the ripple is not at fr")
    if supply_amplitude < MIN_RIPPLE:
        raise MeasureError(
            f"ripple.dat vsup: {supply_amplitude * 1e3:.2f} mV at fr, "
            f"at least {MIN_RIPPLE * 1e3:g} mV needed")

    cycle_times, cycle_values = cycle_frequency(time, differential)
    kept = (cycle_times >= start) & (cycle_times <= stop)
    cycles = np.count_nonzero(kept)
    if cycles < MIN_CYCLES_PER_PERIOD * periods:
        raise MeasureError(
            f"ripple.dat dp-dn: {cycles} cycles in {periods} ripple period(s), "
            f"at least {MIN_CYCLES_PER_PERIOD} a period needed")
    deviation, deviation_phase, _ = sine_component(
        cycle_times[kept], cycle_values[kept], ripple)

    # a cycle's frequency is its mean over the cycle, which scales the component at fr by sin(x)/x
    mean = float(np.mean(cycle_values[kept]))
    x = np.pi * ripple / mean
    deviation /= np.sin(x) / x

    phase = np.degrees(np.angle(np.exp(1j * (deviation_phase - supply_phase))))
    return {
        "f_ripple_mhz": ripple * 1e-6,
        "ripple_mv": supply_amplitude * 1e3,
        "f_mean_ghz": mean * 1e-9,
        "kripple_mhz_per_v": deviation / supply_amplitude * 1e-6,
        "ripple_phase_deg": float(phase),
    }
