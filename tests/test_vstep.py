import numpy as np
import pytest

from rhoca_measure import MeasureError
from rhoca_measure.vstep import frequency_track, measure_vstep, settling

NS = 1e-9
STEP = 100 * NS


def frequency_law(time, tau, rise=40e6, base=2.5e9, sign=1.0):
    after = np.clip(time - STEP, 0, None)
    return base + sign * rise * (time >= STEP) * (1 - np.exp(-after / tau))


def write_run(path, tau=10 * NS, stop=300 * NS, sign=1.0, source=None, drop=None):
    step = 0.5e-12
    time = np.arange(0, stop, step)
    frequency = frequency_law(time, tau, sign=sign)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(frequency[:-1] * step)))
    vectors = {"dp": 1.8 + 0.7 * np.sin(phase), "dn": 1.8 - 0.7 * np.sin(phase),
               "vtune_source": source(time) if source else 0.9 + 0.3 * (time >= STEP)}
    if drop:
        del vectors[drop]
    # every fourth point keeps the file small and the crossings exact to well under 1 ps
    keep = slice(None, None, 4)
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *vectors]) + "\n")
        np.savetxt(handle, np.column_stack([time[keep], *(v[keep] for v in vectors.values())]),
                   fmt="% .12e")


@pytest.mark.parametrize("tau", [5 * NS, 10 * NS, 20 * NS])
def test_settling_known_exponential(tmp_path, tau):
    write_run(tmp_path / "vstep.dat", tau=tau)
    figures = measure_vstep(tmp_path, 1.8)
    # 40 MHz decaying to 1 MHz takes ln(40) time constants, less the half window of the track
    expected = tau * np.log(40) * 1e9
    assert figures["t_settle_ns"] == pytest.approx(expected, abs=2.5)
    assert figures["step_mhz"] == pytest.approx(40, abs=0.5)
    assert figures["f_before_ghz"] == pytest.approx(2.5, abs=1e-4)


def test_settling_of_a_falling_frequency(tmp_path):
    write_run(tmp_path / "vstep.dat", tau=10 * NS, sign=-1.0)
    figures = measure_vstep(tmp_path, 1.8)
    assert figures["step_mhz"] == pytest.approx(-40, abs=0.5)
    assert figures["t_settle_ns"] == pytest.approx(10 * np.log(40), abs=2.5)


def test_a_run_that_ends_unsettled_fails(tmp_path):
    write_run(tmp_path / "vstep.dat", tau=60 * NS, stop=220 * NS)
    with pytest.raises(MeasureError, match="still moves"):
        measure_vstep(tmp_path, 1.8)


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(MeasureError):
        measure_vstep(tmp_path, 1.8)
    write_run(tmp_path / "vstep.dat", drop="vtune_source")
    with pytest.raises(MeasureError, match="vtune_source"):
        measure_vstep(tmp_path, 1.8)
    write_run(tmp_path / "vstep.dat", source=lambda time: np.full_like(time, 0.9))
    with pytest.raises(MeasureError, match="steps up 0 times"):
        measure_vstep(tmp_path, 1.8)


def test_track_needs_periods():
    time = np.linspace(0, 1 * NS, 1000)
    with pytest.raises(MeasureError, match="crossings"):
        frequency_track(time, np.sin(2 * np.pi * 2.5e9 * time))
    with pytest.raises(MeasureError):
        settling(np.array([0.0, 1.0]), np.array([1.0, 1.0]), 2.0, 1.0)
