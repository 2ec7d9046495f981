from pathlib import Path

import numpy as np

from .benches import STEADY_WINDOW, TANK_PERIODS, _wake_segment
from .measures import check_window, edges, envelope, envelope_mean, window_minimum
from .waveform import MeasureError, read_wrdata

# the weakest state must hold this long after pd falls before the band steps begin; at ss, -40 C
# the tail's headroom settles as vbias reaches vref, to within 0.5 mV of its final value 300 ns after
# pd falls (weak run at ss on commit c0d6324), so the steady window before 350 ns sees the settled state
WEAK_SPAN = 350e-9
BAND_BITS = ("band0", "band1", "band2")

# the first step's own edge is left out of the check that the code is 7 before it
EDGE_GUARD = 1e-9

# vtail is averaged over 1 ns to remove its ripple at twice the tank frequency; a charge dump on
# the tail gate lasts 5 ns or more, so the average keeps it
VTAIL_AVERAGE = 1e-9

# each level is the average over the last 5 ns before the step and before the next one
LEVEL_WINDOW = 5e-9

# a slice holds two tank cycles or more, so its half peak-to-peak is the swing, and a slice of a
# dead tank reads near zero instead of being skipped
SWING_SLICE = 1e-9

# the delay generator drops done within a few ns of a restart pulse
RESTART_MERGE = 10e-9

VECTORS = ("dp", "dn", "tail", "vdsat_tail", "vtail", "pd", "done", "restart", *BAND_BITS)


def restart_count(time, restart, done, vdd, start, stop):
    # a restart shows as a pulse on restart, as done falling after its first rise, or both; a fall
    # soon after a pulse is the same event
    pulses = edges(time, restart, vdd, "rising")
    rises = edges(time, done, vdd, "rising")
    falls = edges(time, done, vdd, "falling")
    falls = falls[falls > rises[0]] if rises.size else falls[:0]
    alone = [fall for fall in falls
             if not np.any((pulses <= fall) & (pulses > fall - RESTART_MERGE))]
    events = np.concatenate((pulses, alone))
    return int(np.count_nonzero((events >= start) & (events < stop)))


def moving_average(time, value, width):
    # exact over the piecewise-linear waveform, from its running integral
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
    centre = time[(time >= time[0] + width / 2) & (time <= time[-1] - width / 2)]
    if centre.size < 2:
        raise MeasureError(f"record shorter than the {width * 1e9:g} ns average")
    upper = np.interp(centre + width / 2, time, integral)
    lower = np.interp(centre - width / 2, time, integral)
    return centre, (upper - lower) / width


def step_dip(centre, average, at, until, level_window=LEVEL_WINDOW):
    # depth of the averaged level under the lower of its settled levels before and after the step
    if until - at < 2 * level_window:
        raise MeasureError(
            f"step at {at * 1e9:.3f} ns held {(until - at) * 1e9:.1f} ns, "
            f"{2 * level_window * 1e9:.0f} ns are needed")
    check_window(centre, at - level_window, until)

    def mean(start, stop):
        inside = (centre >= start) & (centre <= stop)
        if not inside.any():
            raise MeasureError(f"no sample in {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
        return float(np.mean(average[inside]))

    before = mean(at - level_window, at)
    after = mean(until - level_window, until)
    during = average[(centre >= at) & (centre <= until)]
    # a level that only moves between its two settled values has no dip
    return max(min(before, after) - float(np.min(during)), 0.0)


def slice_swing(time, drain, start, stop, width=SWING_SLICE):
    check_window(time, start, stop)
    count = int((stop - start) // width)
    if count < 1:
        raise MeasureError(
            f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is shorter than one "
            f"{width * 1e9:g} ns slice")
    swings = []
    for k in range(count):
        a, b = np.searchsorted(time, [start + k * width, start + (k + 1) * width])
        if b - a < 2:
            raise MeasureError(f"fewer than two samples in the slice at {time[a] * 1e9:.3f} ns")
        swings.append(np.ptp(drain[a:b]) / 2)
    return np.array(swings)


def band_steps(time, record, vdd, after):
    # every edge of a band pin after the weak span, with its bit; each bit must fall and rise
    steps = []
    for bit, name in enumerate(BAND_BITS):
        falls = edges(time, record[name], vdd, "falling")
        rises = edges(time, record[name], vdd, "rising")
        falls, rises = falls[falls > after], rises[rises > after]
        if falls.size == 0 or rises.size == 0:
            raise MeasureError(
                f"{name} must step both ways after the weak span "
                f"({falls.size} falling, {rises.size} rising edges)")
        steps += [(at, bit) for at in np.concatenate((falls, rises))]
    return sorted(steps)


def pulse_figures(record, vdd, pd_falls, stop):
    """The pd pulse's place against the first hand-over and the wake-up after it."""
    time = record.time
    if pd_falls.size != 2:
        raise MeasureError(f"weak.dat: pd falls {pd_falls.size} times, once or twice expected")
    rises = edges(time, record["pd"], vdd, "rising")
    rises = rises[(rises > pd_falls[0]) & (rises < pd_falls[1])]
    handovers = edges(time, record["done"], vdd, "rising")
    if rises.size != 1 or handovers.size == 0 or handovers[0] > rises[0]:
        raise MeasureError("weak.dat: the pd pulse must come after done first rises")
    after = _wake_segment(record, record["dp"] - record["dn"], pd_falls[1], stop, handovers, 2)
    return {
        "pulse_after_handover_ns": (rises[0] - handovers[0]) * 1e9,
        "pulse_ns": (pd_falls[1] - rises[0]) * 1e9,
        "pulse_wake_ns": after["wake"] * 1e9,
    }


def measure_weak(directory, vdd):
    path = Path(directory) / "weak.dat"
    record = read_wrdata(path)
    record.require(*VECTORS)
    time = record.time
    name = path.name

    # the weakest state is judged from the last wake-up, after the pd pulse at the hand-over
    pd_falls = edges(time, record["pd"], vdd, "falling")
    if pd_falls.size == 0:
        raise MeasureError(f"{name}: pd never falls")
    wake = pd_falls[-1]
    steps = band_steps(time, record, vdd, wake)
    first = steps[0][0]
    if first - wake < WEAK_SPAN:
        raise MeasureError(
            f"{name}: the first band step comes {(first - wake) * 1e9:.1f} ns after pd falls, "
            f"{WEAK_SPAN * 1e9:.0f} ns are needed")

    # weakest state
    start = first - STEADY_WINDOW
    check_window(time, start, first)
    for bit in BAND_BITS:
        if window_minimum(time, record[bit], start, first - EDGE_GUARD) < vdd / 2:
            raise MeasureError(f"{name}: {bit} is not high before the steps, code 7 is expected")
    differential = record["dp"] - record["dn"]
    swings = []
    for drain in ("dp", "dn"):
        try:
            cycle_times, amplitude = envelope(
                time, record[drain], differential, start, first, TANK_PERIODS)
            swings.append(envelope_mean(cycle_times, amplitude, start, first))
        except MeasureError as error:
            raise MeasureError(f"{name} {drain}: {error}") from None
    headroom = window_minimum(time, record["tail"] - record["vdsat_tail"], start, first)

    # band steps
    stop = time[-1]
    centre, vtail = moving_average(time, record["vtail"], VTAIL_AVERAGE)
    boundaries = [at for at, _ in steps[1:]] + [stop]
    dips = [0.0] * len(BAND_BITS)
    for (at, bit), until in zip(steps, boundaries):
        try:
            dip = step_dip(centre, vtail, at, min(until, centre[-1]))
        except MeasureError as error:
            raise MeasureError(f"{name} vtail: {error}") from None
        dips[bit] = max(dips[bit], dip)
    step_swing = min(
        float(np.min(slice_swing(time, record[drain], first, stop))) for drain in ("dp", "dn"))

    restarts = [
        restart_count(time, record["restart"], record["done"], vdd, a, b)
        for a, b in ((wake, first), (first, stop + 1e-15))]

    figures = {}
    if pd_falls.size > 1:
        figures.update(pulse_figures(record, vdd, pd_falls, first))
    figures.update({
        "amp_min_v": min(swings),
        "headroom_v": headroom,
        "restarts": sum(restarts),
        "restarts_wake": restarts[0],
        "restarts_steps": restarts[1],
        "band_step_dip_mv": max(dips) * 1e3,
    })
    figures.update({f"dip_bit{bit}_mv": dip * 1e3 for bit, dip in enumerate(dips)})
    figures["step_amp_min_v"] = step_swing
    return figures
