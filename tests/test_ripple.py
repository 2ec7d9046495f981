import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rhoca_measure.ripple import cycle_frequency, sine_component

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
F_TANK = 2.45e9
NS = 1e-9
ONSET = 200 * NS
RIPPLE = 20e-3


def grid(stop, start=160 * NS, seed=3, smallest=2e-12, largest=4e-12):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int((stop - start) / smallest) + 10)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop - smallest], stop)


def ripple_nodes(time, fr, pushing, lag=0.0, ripple=RIPPLE, chirp=0.0):
    # vdd = VDD + ripple sin(w (t - onset)) from the onset on, and the tank frequency follows it
    # by pushing (Hz/V) with the given lag in radians
    omega = 2 * np.pi * fr
    after = np.clip(time - ONSET, 0, None)
    on = time > ONSET
    vsup = VDD + ripple * np.sin(omega * after) * on
    deviation = pushing * ripple
    swing = deviation / omega * (np.cos(-lag) - np.cos(omega * after - lag)) * on
    phase = 2 * np.pi * (F_TANK * time + swing + 0.5 * chirp * (time - time[0]) ** 2)
    return {"dp": VDD + 0.8 * np.sin(phase), "dn": VDD - 0.8 * np.sin(phase), "vsup": vsup}


def write_ripple(directory, fr, pushing, stop=None, drop=(), **options):
    stop = ONSET + 200 * NS + min(max(3 / fr, 40 * NS), 2e-6) if stop is None else stop
    time = grid(stop)
    vectors = ripple_nodes(time, fr, pushing, **options)
    for name in drop:
        del vectors[name]
    path = Path(directory) / "ripple.dat"
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *vectors]) + "\n")
        np.savetxt(handle, np.column_stack([time, *vectors.values()]), fmt="% .11e")
    return path


def command(directory, *options, fr=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory), SIGNOFF_CORNER="tt")
    environment.pop("SIGNOFF_FR", None)
    if fr is not None:
        environment["SIGNOFF_FR"] = str(fr)
    return subprocess.run([sys.executable, "-m", "rhoca_measure", "ripple", *options],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"([a-z0-9_]+) = (-?\d+(?:\.\d+)?)", line)
        assert match, line
        values[match.group(1)] = float(match.group(2))
    return values


def refused(result, fragment):
    assert result.returncode != 0
    assert result.stdout == ""
    assert fragment in result.stderr


# fit

def test_sine_component_amplitude_and_phase():
    times = np.linspace(0, 3e-7, 700)
    values = 2.0 + 5e4 * times + 0.3 * np.sin(2 * np.pi * 1e7 * times + 0.7)
    amplitude, phase, residual = sine_component(times, values, 1e7)
    assert amplitude == pytest.approx(0.3, rel=1e-6)
    assert phase == pytest.approx(0.7, abs=1e-6)
    assert residual < 1e-9


def test_cycle_frequency_of_a_chirp():
    time = grid(260 * NS)
    rate = 1e15
    phase = 2 * np.pi * (F_TANK * time + 0.5 * rate * (time - time[0]) ** 2)
    times, values = cycle_frequency(time, np.sin(phase))
    expected = F_TANK + rate * (times - time[0])
    assert np.max(np.abs(values - expected)) < 2e4


# ripple command

@pytest.mark.parametrize("fr", [1e6, 10e6, 200e6])
@pytest.mark.parametrize("pushing", [15.6e6, -15.6e6])
def test_ripple_known_deviation(tmp_path, fr, pushing):
    write_ripple(tmp_path, fr, pushing)
    values = figures(command(tmp_path, fr=fr))
    assert list(values) == [
        "f_ripple_mhz", "ripple_mv", "f_mean_ghz", "kripple_mhz_per_v", "ripple_phase_deg"]
    assert values["f_ripple_mhz"] == pytest.approx(fr * 1e-6)
    assert values["ripple_mv"] == pytest.approx(20.0, rel=1e-3)
    assert values["f_mean_ghz"] == pytest.approx(F_TANK * 1e-9, rel=1e-4)
    assert values["kripple_mhz_per_v"] == pytest.approx(15.6, rel=0.01)
    if pushing > 0:
        assert values["ripple_phase_deg"] == pytest.approx(0.0, abs=1.0)
    else:
        assert abs(values["ripple_phase_deg"]) == pytest.approx(180.0, abs=1.0)


@pytest.mark.parametrize("lag_deg", [30.0, -60.0])
def test_ripple_lag(tmp_path, lag_deg):
    write_ripple(tmp_path, 30e6, 8e6, lag=np.radians(lag_deg))
    values = figures(command(tmp_path, fr=30e6))
    assert values["kripple_mhz_per_v"] == pytest.approx(8.0, rel=0.01)
    assert values["ripple_phase_deg"] == pytest.approx(-lag_deg, abs=1.0)


def test_ripple_scales_with_measured_amplitude(tmp_path):
    write_ripple(tmp_path, 10e6, 15.6e6, ripple=10e-3)
    values = figures(command(tmp_path, fr=10e6))
    assert values["ripple_mv"] == pytest.approx(10.0, rel=1e-3)
    assert values["kripple_mhz_per_v"] == pytest.approx(15.6, rel=0.01)


def test_ripple_fr_option_over_environment(tmp_path):
    write_ripple(tmp_path, 30e6, 15.6e6)
    values = figures(command(tmp_path, "--fr", "30e6", fr=10e6))
    assert values["kripple_mhz_per_v"] == pytest.approx(15.6, rel=0.01)


@pytest.mark.parametrize("options, fr, fragment", [
    ({}, 30e6, "not at fr"),
    ({"ripple": 2e-3}, 10e6, "at least 5 mV"),
    ({"stop": ONSET + 250 * NS}, 10e6, "0 ripple period(s)"),
    ({"chirp": 1e15}, 10e6, "before the ripple: frequency not settled"),
    ({"drop": ("vsup",)}, 10e6, "vector(s) vsup missing"),
])
def test_ripple_refuses(tmp_path, options, fr, fragment):
    write_ripple(tmp_path, 10e6, 15.6e6, **options)
    refused(command(tmp_path, fr=fr), fragment)


def test_ripple_flat_supply_refused(tmp_path):
    write_ripple(tmp_path, 10e6, 15.6e6, ripple=0.0)
    refused(command(tmp_path, fr=10e6), "vsup never moves")


def test_ripple_missing_and_garbled_input(tmp_path):
    refused(command(tmp_path, fr=10e6), "ripple.dat: file missing")
    path = write_ripple(tmp_path, 10e6, 15.6e6)
    refused(command(tmp_path), "SIGNOFF_FR is not set")
    refused(command(tmp_path, fr="ten"), "SIGNOFF_FR 'ten' is not a number")
    lines = path.read_text().splitlines()
    lines[700] = lines[700].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    refused(command(tmp_path, fr=10e6), "ripple.dat:701: unparsed line")
