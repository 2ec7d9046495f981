import math

import pytest

from rhoca_measure.phase_noise import (
    BOLTZMANN,
    bias_phase_noise,
    dbc,
    read_noise_file,
    tail_phase_noise,
    tank_phase_noise,
    thermal_gate_noise,
)
from rhoca_measure.waveform import MeasureError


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
    good.write_text("s_tank 1e-17\ns_gate 6e-17\nf_res 2.46e9\nkvco 4e8\nq_tank 7.9\nr_tank 650\ns_tail 1e-22\n")
    values = read_noise_file(good)
    assert values["kvco"] == pytest.approx(4e8)

    missing = tmp_path / "missing.txt"
    with pytest.raises(MeasureError, match="missing"):
        read_noise_file(missing)

    short = tmp_path / "short.txt"
    short.write_text("s_tank 1e-17\ns_gate 6e-17\nf_res 2.46e9\nkvco 4e8\n")
    with pytest.raises(MeasureError, match="q_tank"):
        read_noise_file(short)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("s_tank 1e-17\ns_gate \nf_res 2.46e9\nkvco 4e8\nq_tank 7.9\nr_tank 650\ns_tail 1e-22\n")
    with pytest.raises(MeasureError, match="line 2"):
        read_noise_file(garbled)

    negative = tmp_path / "negative.txt"
    negative.write_text("s_tank -1e-17\ns_gate 6e-17\nf_res 2.46e9\nkvco 4e8\nq_tank 7.9\nr_tank 650\ns_tail 1e-22\n")
    with pytest.raises(MeasureError, match="positive"):
        read_noise_file(negative)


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
