import math

import numpy as np
import pytest

from rhoca_measure.describing import (
    balance_amplitude,
    drain_admittance,
    inductor_conductance,
    phasor,
    tank_frequency,
)
from rhoca_measure.model_bench import (
    BenchError,
    band_admittance,
    echoed,
    nominal_band,
    printed,
    spice_number,
    wiring_capacitance,
)
from rhoca_measure.waveform import MeasureError

FREQUENCY = 2.5e9
PERIODS = 5


def step_cv_effective(c_low, c_high, v_step, bias, amplitude):
    """Fundamental capacitance of a step C-V driven by bias + amplitude sin(wt)."""
    u = (bias - v_step) / amplitude
    u = min(1.0, max(-1.0, u))
    share = 0.5 + (math.asin(u) + u * math.sqrt(1 - u * u)) / math.pi
    return c_low + (c_high - c_low) * share


def driven_pair(capacitance, conductance, bias, amplitude, samples=40000):
    time = np.linspace(0, PERIODS / FREQUENCY, samples)
    omega = 2 * np.pi * FREQUENCY
    slope = amplitude * omega * np.cos(omega * time)
    dp = bias + amplitude * np.sin(omega * time)
    dn = bias - amplitude * np.sin(omega * time)
    current_p = capacitance(dp) * slope + conductance * (dp - bias)
    current_n = -capacitance(dn) * slope + conductance * (dn - bias)
    return time, dp, dn, current_p, current_n


def test_linear_capacitor_and_conductance():
    time, dp, dn, ip, in_ = driven_pair(lambda v: np.full_like(v, 1.6e-12), 2e-3, 1.8, 0.8)
    capacitance, conductance, swing = drain_admittance(time, dp, dn, ip, in_, FREQUENCY, PERIODS)
    assert capacitance == pytest.approx(1.6e-12, rel=1e-3)
    assert conductance == pytest.approx(2e-3, rel=1e-3)
    assert swing == pytest.approx(0.8, rel=1e-3)


def test_negative_conductance_keeps_its_sign():
    time, dp, dn, ip, in_ = driven_pair(lambda v: np.full_like(v, 1e-12), -3e-3, 1.8, 0.5)
    _, conductance, _ = drain_admittance(time, dp, dn, ip, in_, FREQUENCY, PERIODS)
    assert conductance == pytest.approx(-3e-3, rel=1e-3)


def test_swapped_currents_read_negative():
    time, dp, dn, ip, in_ = driven_pair(lambda v: np.full_like(v, 1e-12), 1e-3, 1.8, 0.5)
    capacitance, conductance, _ = drain_admittance(time, dp, dn, in_, ip, FREQUENCY, PERIODS)
    assert capacitance < 0 and conductance < 0


@pytest.mark.parametrize("v_step", [1.5, 1.8, 2.2])
def test_step_cv_large_signal_capacitance(v_step):
    c_low, c_high, bias, amplitude = 1.0e-12, 2.0e-12, 1.8, 0.6

    def capacitance(v):
        return np.where(v >= v_step, c_high, c_low)

    time, dp, dn, ip, in_ = driven_pair(capacitance, 0.0, bias, amplitude, samples=200000)
    measured, _, _ = drain_admittance(time, dp, dn, ip, in_, FREQUENCY, PERIODS)
    expected = step_cv_effective(c_low, c_high, v_step, bias, amplitude)
    assert measured == pytest.approx(expected, rel=5e-3)

    # the small-signal value at the bias point misses the large-signal average
    small = c_high if bias >= v_step else c_low
    if v_step != bias:
        assert abs(small - expected) > 0.1e-12


def test_phasor_of_a_cosine():
    time = np.linspace(0, 4 / FREQUENCY, 8001)
    value = 0.3 * np.cos(2 * np.pi * FREQUENCY * time + 0.5)
    result = phasor(time, value, FREQUENCY, time[0], time[-1])
    assert abs(result) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(result) == pytest.approx(0.5, abs=1e-3)


def test_record_too_short_fails():
    time, dp, dn, ip, in_ = driven_pair(lambda v: np.full_like(v, 1e-12), 0.0, 1.8, 0.5)
    with pytest.raises(MeasureError):
        drain_admittance(time, dp, dn, ip, in_, FREQUENCY, 10)


def test_no_drive_fails():
    time, dp, dn, ip, in_ = driven_pair(lambda v: np.full_like(v, 1e-12), 0.0, 1.8, 1e-5)
    with pytest.raises(MeasureError):
        drain_admittance(time, dp, dn, ip, in_, FREQUENCY, PERIODS)


def test_tank_frequency():
    lossless = tank_frequency(5e-9, 0.0, 2e-12)
    assert lossless == pytest.approx(1 / (2 * math.pi * math.sqrt(5e-9 * 1e-12)), rel=1e-9)
    lossy = tank_frequency(5e-9, 7.854, 2e-12)
    assert lossy < lossless
    assert lossy == pytest.approx(lossless * math.sqrt(1 - (7.854 / 5e-9) ** 2 * 5e-9 * 1e-12), rel=1e-9)
    with pytest.raises(MeasureError):
        tank_frequency(5e-9, 1e3, 2e-12)


def test_inductor_conductance():
    # q = 10 at 2.5 ghz: parallel resistance q w l differential, half of it per drain
    inductance = 5e-9
    resistance = 2 * math.pi * 2.5e9 * inductance / 10
    expected = 2 / (10 * 2 * math.pi * 2.5e9 * inductance)
    assert inductor_conductance(inductance, resistance, 2.5e9) == pytest.approx(expected, rel=0.02)


def test_balance_amplitude():
    assert balance_amplitude([0.5, 0.7, 0.9], [-2e-3, -1e-3, 1e-3]) == pytest.approx(0.8)
    assert balance_amplitude([0.5, 0.7, 0.9], [-2e-3, 2e-3, 4e-3]) == pytest.approx(0.6)
    assert balance_amplitude([0.5, 0.7, 0.9], [1e-3, 2e-3, 3e-3]) is None
    with pytest.raises(MeasureError):
        balance_amplitude([0.5, 0.7, 0.9], [-3e-3, -2e-3, -1e-3])
    with pytest.raises(MeasureError):
        balance_amplitude([0.7, 0.5, 0.9], [-2e-3, -1e-3, 1e-3])


def test_spice_numbers():
    assert spice_number("15f") == pytest.approx(15e-15)
    assert spice_number("2.5meg") == pytest.approx(2.5e6)
    assert spice_number("3.3") == pytest.approx(3.3)
    with pytest.raises(BenchError):
        spice_number("fifteen")


def test_wiring_capacitance(tmp_path):
    netlist = tmp_path / "top.spice"
    netlist.write_text(
        "* top\n.subckt rhoca vdd vss dp dn\ncwdp dp vss 15f\ncwdn vss dn 12f\n"
        "cother dp dn 1p\n.ends rhoca\ncoutside dp vss 1p\n")
    assert wiring_capacitance(netlist, "dp") == pytest.approx(15e-15)
    assert wiring_capacitance(netlist, "dn") == pytest.approx(12e-15)


def test_echoed_lines():
    output = "noise\nsmall 0.0 1.7e-12 3e-4\nsmall 0.3 1.6e-12 3e-4\n"
    assert echoed(output, "small", 2)[1] == [0.3, 1.6e-12, 3e-4]
    with pytest.raises(BenchError):
        echoed(output, "small", 3)
    with pytest.raises(BenchError):
        echoed("small 0.0 nan? 1\n", "small", 1)


def test_printed_figures():
    assert printed("f_model_ghz = 2.456\n", "f_model_ghz") == pytest.approx(2.456)
    with pytest.raises(BenchError):
        printed("f_model_ghz = 2.4\nf_model_ghz = 2.5\n", "f_model_ghz")
    with pytest.raises(BenchError):
        printed("f_model_ghz = x\n", "f_model_ghz")
    with pytest.raises(BenchError):
        printed("", "f_model_ghz")


@pytest.mark.parametrize("text, code", [
    (".param band0=1 band1=1 band2=0\n", 3),
    ("* band\n.param band0=0 band1=0 band2=1\n", 4),
    (".PARAM band2 = 1\n.param band1=0\n.param band0=1 vref=0.55\n", 5),
])
def test_nominal_band(text, code):
    assert nominal_band(text) == code


@pytest.mark.parametrize("text", [
    ".param band0=1 band1=1\n",
    ".param band0=1 band1=2 band2=0\n",
    ".param band0=1 band1=1 band2=0\n.param band1=0\n",
    "* .param band0=1 band1=1 band2=0\n",
    "",
])
def test_nominal_band_refuses_garbled_files(text):
    with pytest.raises(BenchError):
        nominal_band(text)


def test_band_admittance():
    # 30 ff a code and 0.1 ms of switch loss a code, nominal code 3
    points = {code: (1.5e-12 + 30e-15 * code, 1e-3 + 1e-4 * code, 3.7e-3) for code in range(8)}
    bands = band_admittance(points, 3)
    assert bands[3] == (0.0, 0.0)
    assert bands[7][0] == pytest.approx(120e-15, rel=1e-9)
    assert bands[0][0] == pytest.approx(-90e-15, rel=1e-9)
    assert bands[7][1] == pytest.approx(4e-4, rel=1e-9)
    assert bands[0][1] == pytest.approx(-3e-4, rel=1e-9)
    assert band_admittance(points, 0)[3][0] == pytest.approx(90e-15, rel=1e-9)


def test_band_admittance_needs_every_code():
    points = {code: (1.5e-12, 1e-3, 3.7e-3) for code in range(8)}
    del points[5]
    with pytest.raises(BenchError):
        band_admittance(points, 3)
    with pytest.raises(BenchError):
        band_admittance(points, 5)
