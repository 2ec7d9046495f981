from pathlib import Path

import numpy as np

from .measures import DIFFERENTIAL_HYSTERESIS, check_window, crossings, tank_frequency
from .waveform import MeasureError, read_wrdata

# the frequency over eight periods, about 3.2 ns, against the final value over the last 10 ns
PERIODS = 8
FINAL_SPAN = 10e-9
SETTLE_BAND = 1e6

# the final value must hold within half the band over the last 20 ns, or the run is too short
FINAL_CHECK = 20e-9


def frequency_track(time, differential):
    """(centre time, frequency) over each run of PERIODS whole periods"""
    zero = crossings(time, differential, 0.0, "rising", DIFFERENTIAL_HYSTERESIS)
    if len(zero) < PERIODS + 1:
        raise MeasureError(f"{len(zero)} rising crossings of dp - dn, {PERIODS + 1} needed")
    starts, ends = zero[:-PERIODS], zero[PERIODS:]
    return (starts + ends) / 2, PERIODS / (ends - starts)


def settling(centres, frequencies, step, stop, band=SETTLE_BAND):
    """The time from the step until the frequency stays within band of its final value, and the
    final value."""
    check_window(centres, step, stop)
    final_window = (centres >= stop - FINAL_SPAN) & (centres <= stop)
    final = np.mean(frequencies[final_window])
    check = (centres >= stop - FINAL_CHECK) & (centres <= stop)
    if np.max(np.abs(frequencies[check] - final)) > band / 2:
        raise MeasureError(
            f"the frequency still moves by more than {band / 2e6:g} MHz over the last "
            f"{FINAL_CHECK * 1e9:.0f} ns")
    after = centres >= step
    outside = np.flatnonzero(after & (np.abs(frequencies - final) > band))
    if outside.size == 0:
        return 0.0, final
    return centres[outside[-1]] - step, final


def measure_vstep(directory, vdd):
    record = read_wrdata(Path(directory) / "vstep.dat")
    record.require("dp", "dn", "vtune_source")
    time = record.time
    rises = crossings(time, record["vtune_source"], np.mean(
        [record["vtune_source"][0], record["vtune_source"][-1]]), "rising")
    if rises.size != 1:
        raise MeasureError(f"vstep.dat: the vtune source steps up {rises.size} times, once is needed")
    step = rises[0]
    centres, frequencies = frequency_track(time, record["dp"] - record["dn"])
    settle, final = settling(centres, frequencies, step, centres[-1])
    initial = tank_frequency(time, record["dp"] - record["dn"], step - FINAL_SPAN, step)
    return {
        "t_settle_ns": settle * 1e9,
        "f_before_ghz": initial * 1e-9,
        "f_after_ghz": final * 1e-9,
        "step_mhz": (final - initial) * 1e-6,
    }
