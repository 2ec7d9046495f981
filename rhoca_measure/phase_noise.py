import math
from pathlib import Path

import numpy as np

from .waveform import MeasureError

BOLTZMANN = 1.380649e-23
OFFSET = 1e6
LOCK_FREQUENCY = 2.5e9

# the active pair's noise is not in a .noise run at the class-c bias, where the pair is off;
# it is carried as the usual 1 + gamma factor, with gamma = 1 for short channels
DEVICE_NOISE_FACTOR = 2.0

NOISE_KEYS = (
    "s_tank", "s_gate", "f_res", "kvco_ss", "q_tank", "r_tank", "s_well", "s_loop", "s_tail")
POSITIVE_KEYS = ("s_tank", "s_gate", "f_res", "q_tank", "r_tank", "s_well", "s_loop", "s_tail")


def read_noise_file(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: file is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in NOISE_KEYS:
            raise MeasureError(f"{path.name} line {number}: cannot parse '{line}'")
        try:
            value = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: '{fields[1]}' is not a number")
        if not math.isfinite(value):
            raise MeasureError(f"{path.name} line {number}: {fields[0]} is not finite")
        values[fields[0]] = value
    missing = [key for key in NOISE_KEYS if key not in values]
    if missing:
        raise MeasureError(f"{path.name}: missing {', '.join(missing)}")
    for key in POSITIVE_KEYS:
        if not values[key] > 0:
            raise MeasureError(f"{path.name}: {key} must be positive, got {values[key]}")
    if values["s_loop"] > values["s_well"]:
        raise MeasureError(
            f"{path.name}: s_loop {values['s_loop']} exceeds the total at the wells, "
            f"s_well {values['s_well']}")
    return values


def tank_phase_noise(s_tank, f_res, q_tank, amplitude_diff, offset=OFFSET,
                     noise_factor=DEVICE_NOISE_FACTOR):
    """Leeson's form: the tank noise density at resonance, lifted by (f0 / 2 Q df)^2,
    over the differential peak amplitude squared."""
    if not amplitude_diff > 0:
        raise MeasureError(f"amplitude {amplitude_diff} V is not positive")
    lift = (f_res / (2 * q_tank * offset)) ** 2
    return noise_factor * s_tank * lift / amplitude_diff ** 2


def tail_phase_noise(s_tail, r_tank, f_res, q_tank, amplitude_diff, offset=OFFSET):
    """Tail current noise near twice the resonance, commutated by the pair: each sideband
    reaches the tank as a differential current of density s_tail / pi^2 (the first harmonic of
    the pair's square-wave steering, 4 / pi, halved for the differential current and halved
    again by the product). The tail capacitor's share of that current is not credited."""
    tank_density = s_tail / math.pi ** 2 * r_tank ** 2
    return tank_phase_noise(tank_density, f_res, q_tank, amplitude_diff, offset, noise_factor=1.0)


def bias_phase_noise(kvco, s_gate, offset=OFFSET):
    """Noise on the two varactor gates, each moving half the tuning capacitance:
    S_f = 2 (kvco / 2)^2 s_gate, and L = S_f / (2 df^2)."""
    frequency_noise = 2 * (kvco / 2) ** 2 * s_gate
    return frequency_noise / (2 * offset ** 2)


def well_phase_noise(kvco, s_well, offset=OFFSET):
    """Noise on the varactor wells moves every varactor at once: S_f = kvco^2 s_well."""
    return kvco ** 2 * s_well / (2 * offset ** 2)


def tune_steps(time, vtune, threshold=1e-3):
    """Spans of constant vtune between steps larger than threshold, as (start, stop) times."""
    time = np.asarray(time, dtype=float)
    vtune = np.asarray(vtune, dtype=float)
    if time.size < 2 or time.shape != vtune.shape:
        raise MeasureError(f"{time.size} time and {vtune.size} vtune samples, no tuning steps")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vtune))):
        raise MeasureError("vtune record is not finite")
    jumps = np.flatnonzero(np.abs(np.diff(vtune)) > threshold)
    starts = np.concatenate(([0], jumps + 1))
    stops = np.concatenate((jumps, [time.size - 1]))
    return [(time[a], time[b]) for a, b in zip(starts, stops) if b > a]


def lock_point(vtunes, frequencies, target=LOCK_FREQUENCY):
    """The vtune where the tuning curve crosses target, and the curve's slope there.

    The crossing is bracketed by two measured points. With three or more points, the parabola
    through the three nearest the crossing gives both values, because the large-signal curve
    bends enough over 0.1 V that a chord's slope can be 20 % off."""
    vtunes = np.asarray(vtunes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if vtunes.ndim != 1 or vtunes.shape != frequencies.shape or vtunes.size < 2:
        raise MeasureError(
            f"{vtunes.size} vtune and {frequencies.size} frequency values, two pairs or more needed")
    if not (np.all(np.isfinite(vtunes)) and np.all(np.isfinite(frequencies))):
        raise MeasureError("tuning points are not finite")

    order = np.argsort(vtunes)
    vtunes, frequencies = vtunes[order], frequencies[order]
    if np.any(np.diff(vtunes) <= 0):
        raise MeasureError(f"tuning points repeat a vtune: {vtunes}")
    rises = np.diff(frequencies)
    if not (np.all(rises > 0) or np.all(rises < 0)):
        raise MeasureError(
            "tuning curve is not monotonic: "
            + ", ".join(f"{f * 1e-9:.4f} GHz at {v:.3f} V" for v, f in zip(vtunes, frequencies)))

    below = frequencies <= target
    if np.all(below) or not np.any(below):
        raise MeasureError(
            f"{target * 1e-9:.3f} GHz lies outside the measured "
            f"{frequencies.min() * 1e-9:.4f} to {frequencies.max() * 1e-9:.4f} GHz "
            f"over vtune {vtunes[0]:.3f} to {vtunes[-1]:.3f} V")
    segment = np.flatnonzero(below[:-1] != below[1:])[0]
    v_low, v_high = vtunes[segment], vtunes[segment + 1]
    f_low, f_high = frequencies[segment], frequencies[segment + 1]
    estimate = v_low + (target - f_low) * (v_high - v_low) / (f_high - f_low)
    if vtunes.size == 2:
        return estimate, (f_high - f_low) / (v_high - v_low)

    # the nearest three, in vtune
    nearest = np.sort(np.argsort(np.abs(vtunes - estimate), kind="stable")[:3])
    centre = vtunes[nearest].mean()
    curvature, slope, offset = np.polyfit(vtunes[nearest] - centre, frequencies[nearest], 2)
    # a parabola through both ends of the bracket crosses the target once inside it
    roots = [root + centre for root in _quadratic_roots(curvature, slope, offset - target)]
    inside = [root for root in roots if v_low - 1e-9 <= root <= v_high + 1e-9]
    if not inside:
        raise MeasureError(
            f"no crossing of {target * 1e-9:.3f} GHz between {v_low:.3f} and {v_high:.3f} V")
    vtune = inside[0]
    return vtune, 2 * curvature * (vtune - centre) + slope


def _quadratic_roots(a, b, c):
    # the cancellation-free form, because a is near zero on an almost straight curve
    discriminant = b * b - 4 * a * c
    if discriminant < 0:
        return []
    q = -0.5 * (b + math.copysign(math.sqrt(discriminant), b))
    roots = []
    if a != 0:
        roots.append(q / a)
    if q != 0:
        roots.append(c / q)
    return roots


def thermal_gate_noise(resistance, temperature=300.0):
    return 4 * BOLTZMANN * temperature * resistance


def dbc(ratio):
    if not ratio > 0:
        raise MeasureError(f"phase noise ratio {ratio} is not positive")
    return 10 * math.log10(ratio)
