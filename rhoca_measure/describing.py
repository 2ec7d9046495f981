import math

import numpy as np

from .waveform import MeasureError


def phasor(time, value, frequency, start, stop):
    """Complex amplitude of the component at frequency, as value = Re(X exp(j w t))."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 16:
        raise MeasureError(f"too few samples between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    t = time[inside]
    x = value[inside]
    basis = np.exp(-2j * np.pi * frequency * t)
    return 2 * np.trapezoid(x * basis, t) / (t[-1] - t[0])


def last_periods(time, frequency, periods):
    stop = time[-1]
    start = stop - periods / frequency
    if start < time[0]:
        raise MeasureError(
            f"{periods} periods at {frequency * 1e-9:.4f} GHz do not fit in the record "
            f"({time[0] * 1e9:.3f} to {stop * 1e9:.3f} ns)")
    return start, stop


def drain_admittance(time, dp, dn, current_p, current_n, frequency, periods=5):
    """Capacitance and conductance per drain under differential drive.

    The currents flow into the block at each drain. Common-mode voltage and current are left out.
    """
    start, stop = last_periods(time, frequency, periods)
    voltage = phasor(time, (dp - dn) / 2, frequency, start, stop)
    current = phasor(time, (current_p - current_n) / 2, frequency, start, stop)
    if abs(voltage) < 1e-3:
        raise MeasureError(f"differential drive of {abs(voltage) * 1e3:.3f} mV is too small")
    admittance = current / voltage
    omega = 2 * np.pi * frequency
    return admittance.imag / omega, admittance.real, abs(voltage)


def tank_frequency(inductance, resistance, capacitance):
    """Phase balance of a differential inductor L + R with C on each side."""
    omega_squared = 2 / (inductance * capacitance) - (resistance / inductance) ** 2
    if not omega_squared > 0:
        raise MeasureError("no resonance: the inductor's loss exceeds its reactance")
    return math.sqrt(omega_squared) / (2 * math.pi)


def inductor_conductance(inductance, resistance, frequency):
    """Conductance per drain of a differential inductor L + R."""
    omega = 2 * np.pi * frequency
    return 2 * resistance / (resistance ** 2 + (omega * inductance) ** 2)


def balance_amplitude(amplitudes, conductances):
    """Amplitude at which the net conductance per drain crosses zero from below.

    Returns None when it is positive at the smallest amplitude (no oscillation).
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    conductances = np.asarray(conductances, dtype=float)
    if len(amplitudes) < 2 or np.any(np.diff(amplitudes) <= 0):
        raise MeasureError("amplitude grid must hold two or more ascending points")
    if conductances[0] >= 0:
        return None
    for index in range(1, len(amplitudes)):
        if conductances[index] >= 0:
            low, high = conductances[index - 1], conductances[index]
            share = -low / (high - low)
            return amplitudes[index - 1] + share * (amplitudes[index] - amplitudes[index - 1])
    raise MeasureError(
        f"net conductance still negative at {amplitudes[-1]:.3f} V: the amplitude lies above the grid")
