import math

import numpy as np
import pytest

from rhoca_measure.benches import _lock
from rhoca_measure.phase_noise import (
    BOLTZMANN,
    bias_phase_noise,
    dbc,
    lock_point,
    read_noise_file,
    tail_phase_noise,
    tank_phase_noise,
    thermal_gate_noise,
    tune_steps,
    well_phase_noise,
)
from rhoca_measure.waveform import MeasureError

GOOD_NOISE = {
    "s_tank": "1e-17", "s_gate": "6e-17", "f_res": "2.46e9", "kvco_ss": "8e7", "q_tank": "7.9",
    "r_tank": "650", "s_well": "1.7e-17", "s_loop": "1.5e-17", "s_tail": "1e-22"}


def noise_text(**changes):
    values = {**GOOD_NOISE, **changes}
    return "".join(f"{key} {value}\n" for key, value in values.items() if value is not None)


def curve(vtune):
    # 2.50 GHz at 1.025 V, where the slope is 200 MHz/V; the chord from 1.0 to 1.1 V gives 210
    offset = np.asarray(vtune) - 0.9
    return 2.478125e9 + 150e6 * offset + 200e6 * offset ** 2


def test_bias_term_known_resistor_and_kvco():
    # 3 kohm at 300 K on each varactor gate, 400 MHz/V, 1 MHz offset:
    # S_f = 2 (2e8)^2 4kT 3e3 = 3.98 Hz^2/Hz, L = S_f / 2e12 = 1.99e-12, -117.0 dBc/Hz
    s_gate = thermal_gate_noise(3e3)
    assert s_gate == pytest.approx(4 * BOLTZMANN * 300 * 3e3)
    assert dbc(bias_phase_noise(400e6, s_gate)) == pytest.approx(-117.01, abs=0.02)


def test_bias_term_scales_with_kvco_squared_and_resistance():
    base = bias_phase_noise(200e6, thermal_gate_noise(3e3))
    assert bias_phase_noise(400e6, thermal_gate_noise(3e3)) == pytest.approx(4 * base)
    assert bias_phase_noise(200e6, thermal_gate_noise(6e3)) == pytest.approx(2 * base)
    # the sign of kvco does not matter
    assert bias_phase_noise(-200e6, thermal_gate_noise(3e3)) == pytest.approx(base)


def test_tank_term_known_answer():
    # 600 ohm tank at 300 K, f0 2.5 GHz, Q 8, 1.6 V differential peak, factor 2:
    # 2 * 4kT 600 * (2.5e9 / 16e6)^2 / 1.6^2 = 1.9e-13
    s_tank = 4 * BOLTZMANN * 300 * 600
    expected = 2 * s_tank * (2.5e9 / 16e6) ** 2 / 1.6 ** 2
    value = tank_phase_noise(s_tank, 2.5e9, 8.0, 1.6)
    assert value == pytest.approx(expected)
    assert dbc(value) == pytest.approx(10 * math.log10(expected))
    # doubling the swing buys 6 dB, doubling Q buys 6 dB
    assert dbc(tank_phase_noise(s_tank, 2.5e9, 8.0, 3.2)) == pytest.approx(dbc(value) - 6.02, abs=0.01)
    assert dbc(tank_phase_noise(s_tank, 2.5e9, 16.0, 1.6)) == pytest.approx(dbc(value) - 6.02, abs=0.01)


def test_tank_term_refuses_no_swing():
    with pytest.raises(MeasureError):
        tank_phase_noise(1e-17, 2.5e9, 8.0, 0.0)


def test_noise_file_reads_and_refuses(tmp_path):
    good = tmp_path / "pn_noise.txt"
    good.write_text(noise_text())
    values = read_noise_file(good)
    assert values["kvco_ss"] == pytest.approx(8e7)
    assert values["s_loop"] == pytest.approx(1.5e-17)

    missing = tmp_path / "missing.txt"
    with pytest.raises(MeasureError, match="missing"):
        read_noise_file(missing)

    short = tmp_path / "short.txt"
    short.write_text(noise_text(q_tank=None, s_loop=None))
    with pytest.raises(MeasureError, match="q_tank, .*s_loop"):
        read_noise_file(short)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text(noise_text(s_gate=""))
    with pytest.raises(MeasureError, match="line 2"):
        read_noise_file(garbled)

    # the small-signal kvco under its old name is refused, not taken for the large-signal one
    renamed = tmp_path / "renamed.txt"
    renamed.write_text(noise_text().replace("kvco_ss", "kvco"))
    with pytest.raises(MeasureError, match="line 4"):
        read_noise_file(renamed)

    negative = tmp_path / "negative.txt"
    negative.write_text(noise_text(s_tank="-1e-17"))
    with pytest.raises(MeasureError, match="positive"):
        read_noise_file(negative)

    # the resistor's share cannot exceed the total at the wells
    swapped = tmp_path / "swapped.txt"
    swapped.write_text(noise_text(s_well="1.5e-17", s_loop="1.7e-17"))
    with pytest.raises(MeasureError, match="s_loop"):
        read_noise_file(swapped)


def test_tail_term_known_answer():
    # 1e-22 A^2/Hz of tail noise over pi^2, through 650 ohm, lifted by (f0 / 2 q df)^2
    s_tail, r_tank, f_res, q_tank, swing = 1e-22, 650.0, 2.5e9, 8.0, 1.6
    expected = s_tail / math.pi ** 2 * r_tank ** 2 * (f_res / (2 * q_tank * 1e6)) ** 2 / swing ** 2
    assert tail_phase_noise(s_tail, r_tank, f_res, q_tank, swing) == pytest.approx(expected, rel=1e-9)
    # four times the tail noise is 6 dB, twice the swing is -6 dB
    base = dbc(tail_phase_noise(s_tail, r_tank, f_res, q_tank, swing))
    assert dbc(tail_phase_noise(4 * s_tail, r_tank, f_res, q_tank, swing)) == pytest.approx(base + 6.02, abs=0.01)
    assert dbc(tail_phase_noise(s_tail, r_tank, f_res, q_tank, 2 * swing)) == pytest.approx(base - 6.02, abs=0.01)
    with pytest.raises(MeasureError):
        tail_phase_noise(s_tail, r_tank, f_res, q_tank, 0.0)


def test_well_term_known_resistor_and_kvco():
    # 1 kohm at 300 K on the wells, 200 MHz/V, 1 MHz offset:
    # S_f = (2e8)^2 4kT 1e3 = 0.663 Hz^2/Hz, L = S_f / 2e12 = 3.31e-13, -124.8 dBc/Hz
    s_well = thermal_gate_noise(1e3)
    assert dbc(well_phase_noise(200e6, s_well)) == pytest.approx(-124.80, abs=0.02)
    # the wells move both varactors together, the gates one each
    assert well_phase_noise(200e6, s_well) == pytest.approx(2 * bias_phase_noise(200e6, s_well))
    assert well_phase_noise(-200e6, s_well) == pytest.approx(well_phase_noise(200e6, s_well))


def test_lock_point_on_a_known_curve():
    vtunes = [0.9, 1.0, 1.1]
    vtune, kvco = lock_point(vtunes, curve(vtunes))
    assert vtune == pytest.approx(1.025, abs=1e-9)
    assert kvco == pytest.approx(200e6, rel=1e-6)

    # either order of the points, and more points than three
    vtune, kvco = lock_point(vtunes[::-1], curve(vtunes[::-1]))
    assert (vtune, kvco) == pytest.approx((1.025, 200e6), rel=1e-6)
    wide = [1.3, 0.7, 1.1, 0.9, 1.0, 0.8, 1.2]
    assert lock_point(wide, curve(wide)) == pytest.approx((1.025, 200e6), rel=1e-6)

    # a falling curve gives a negative slope at the same vtune
    falling = 5e9 - curve(vtunes)
    assert lock_point(vtunes, falling) == pytest.approx((1.025, -200e6), rel=1e-6)


def test_lock_point_two_points_and_other_targets():
    assert lock_point([0.9, 1.1], [2.45e9, 2.55e9]) == pytest.approx((1.0, 500e6))
    assert lock_point([1.1, 0.9], [2.55e9, 2.45e9]) == pytest.approx((1.0, 500e6))
    # a target on a measured point
    vtunes = [0.9, 1.0, 1.1]
    vtune, kvco = lock_point(vtunes, curve(vtunes), target=float(curve(1.0)))
    assert vtune == pytest.approx(1.0, abs=1e-9)
    assert kvco == pytest.approx(190e6, rel=1e-6)


def test_lock_point_refuses():
    vtunes = [0.9, 1.0, 1.1]
    with pytest.raises(MeasureError, match="outside"):
        lock_point(vtunes, curve(vtunes) + 50e6)
    with pytest.raises(MeasureError, match="outside"):
        lock_point(vtunes, curve(vtunes) - 50e6)
    with pytest.raises(MeasureError, match="monotonic"):
        lock_point(vtunes, [2.49e9, 2.52e9, 2.51e9])
    with pytest.raises(MeasureError, match="repeat"):
        lock_point([0.9, 1.0, 1.0], [2.49e9, 2.51e9, 2.52e9])
    with pytest.raises(MeasureError, match="pairs"):
        lock_point([0.9, 1.0, 1.1], [2.49e9, 2.51e9])
    with pytest.raises(MeasureError, match="pairs"):
        lock_point([1.0], [2.5e9])
    with pytest.raises(MeasureError, match="finite"):
        lock_point([0.9, 1.0, 1.1], [2.49e9, float("nan"), 2.52e9])


def test_tune_steps_known_levels():
    time = np.arange(101) * 1e-9
    vtune = np.where(time < 40e-9, 0.9, np.where(time < 70e-9, 1.0, 1.1))
    # a 0.5 mV wobble is not a step
    vtune[20] += 0.5e-3
    steps = tune_steps(time, vtune)
    assert np.ravel(steps) == pytest.approx([0, 39e-9, 40e-9, 69e-9, 70e-9, 100e-9])

    with pytest.raises(MeasureError, match="samples"):
        tune_steps(time, vtune[:-1])
    vtune[50] = float("nan")
    with pytest.raises(MeasureError, match="finite"):
        tune_steps(time, vtune)


def write_tune_record(path, levels, frequencies, hold=60e-9, drift=0.0, names="time dp dn vtune"):
    # 10 ps steps, 40 to the cycle; the last level's frequency may drift linearly over its hold
    step = 10e-12
    time = np.arange(round(len(levels) * hold / step) + 1) * step
    index = np.minimum((time // hold).astype(int), len(levels) - 1)
    vtune = np.asarray(levels)[index]
    frequency = np.asarray(frequencies)[index]
    last = index == len(levels) - 1
    frequency = frequency + last * drift * (time - (len(levels) - 1) * hold) / hold
    phase = 2 * np.pi * np.concatenate(([0], np.cumsum(frequency[:-1] * step)))
    swing = 0.4 * np.sin(phase)
    table = np.column_stack((time, 0.9 + swing, 0.9 - swing, vtune))
    np.savetxt(path, table, header=names, comments="")


def test_lock_from_a_tuning_record(tmp_path):
    # the search levels ahead of the three lock points are ignored, though they are 4 MHz off
    levels = [0.9, 1.08, 1.05, 0.9, 1.0, 1.1]
    frequencies = [curve(level) + (4e6 if number < 3 else 0) for number, level in enumerate(levels)]
    write_tune_record(tmp_path / "pn_tune.dat", levels, frequencies)
    vtune, kvco = _lock(tmp_path)
    assert vtune == pytest.approx(1.025, abs=1e-3)
    assert kvco == pytest.approx(200e6, rel=0.02)

    # the lock points taken high to low give the same answer
    levels = [0.9, 1.1, 1.0, 0.9]
    write_tune_record(tmp_path / "pn_tune.dat", levels, [curve(level) for level in levels])
    assert _lock(tmp_path) == pytest.approx((1.025, 200e6), rel=0.02)


def test_lock_refuses_a_bad_record(tmp_path):
    record = tmp_path / "pn_tune.dat"
    levels = [0.9, 1.0, 1.1]
    frequencies = [curve(level) for level in levels]

    # 5 MHz of drift over the last 60 ns is 0.8 MHz between its last two stretches
    write_tune_record(record, levels, frequencies, drift=5e6)
    with pytest.raises(MeasureError, match="lock point 3: frequency not settled"):
        _lock(tmp_path)

    write_tune_record(record, levels[:2], frequencies[:2])
    with pytest.raises(MeasureError, match="2 vtune level"):
        _lock(tmp_path)

    write_tune_record(record, levels, frequencies, hold=15e-9)
    with pytest.raises(MeasureError, match="held"):
        _lock(tmp_path)

    write_tune_record(record, levels, frequencies, names="time dp dn vvar")
    with pytest.raises(MeasureError, match="vtune"):
        _lock(tmp_path)
