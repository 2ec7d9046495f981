import math
from pathlib import Path

from .waveform import MeasureError

BOLTZMANN = 1.380649e-23
OFFSET = 1e6

# the active pair's noise is not in a .noise run at the class-c bias, where the pair is off;
# it is carried as the usual 1 + gamma factor, with gamma = 1 for short channels
DEVICE_NOISE_FACTOR = 2.0

NOISE_KEYS = ("s_tank", "s_gate", "f_res", "kvco", "q_tank", "r_tank", "s_tail")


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
    for key in ("s_tank", "s_gate", "f_res", "q_tank", "r_tank", "s_tail"):
        if not values[key] > 0:
            raise MeasureError(f"{path.name}: {key} must be positive, got {values[key]}")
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


def thermal_gate_noise(resistance, temperature=300.0):
    return 4 * BOLTZMANN * temperature * resistance


def dbc(ratio):
    if not ratio > 0:
        raise MeasureError(f"phase noise ratio {ratio} is not positive")
    return 10 * math.log10(ratio)
