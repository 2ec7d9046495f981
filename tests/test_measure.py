import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rhoca_measure import (
    MeasureError,
    edges,
    envelope,
    first_reach,
    frequency_pushing,
    read_wrdata,
    settle_time,
    settled_amplitude,
    tank_frequency,
    time_average,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
F_TANK = 2.5e9
NS = 1e-9


# synthetic waveforms

def grid(stop, seed=1, smallest=1e-12, largest=4e-12):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(stop / smallest) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop - smallest], stop)


def step(time, at, width=50e-12):
    return 0.5 * (1 + np.tanh((time - at) / width))


def drains(time, amplitude_p, amplitude_n=None, frequency=F_TANK):
    amplitude_n = amplitude_p if amplitude_n is None else amplitude_n
    phase = 2 * np.pi * frequency * time if np.isscalar(frequency) else frequency
    return VDD + amplitude_p * np.sin(phase), VDD - amplitude_n * np.sin(phase)


def divider(time, skip=None):
    # toggles on every rising zero crossing of the tank, or misses one
    toggles = np.arange(1, int(time[-1] * F_TANK) + 1) / F_TANK
    if skip is not None:
        toggles = np.delete(toggles, skip)
    return VDD * (np.searchsorted(toggles, time, side="right") % 2)


def write_record(path, time, **vectors):
    table = np.column_stack([time, *vectors.values()])
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<16}" for name in ["time", *vectors]) + "\n")
        np.savetxt(handle, table, fmt="% .8e")
    return path


def write_osc(directory, amplitude_p=0.7, amplitude_n=0.65, tau=None, skip=None, drop=()):
    time = grid(60 * NS)
    envelope_shape = 1.0 if tau is None else 1 - np.exp(-time / tau)
    dp, dn = drains(time, amplitude_p * envelope_shape, amplitude_n * envelope_shape)
    vectors = {
        "dp": dp,
        "dn": dn,
        "div": divider(time, skip),
        "tail": 0.35 + 0.05 * np.sin(4 * np.pi * F_TANK * time),
        "vdsat_tail": np.full_like(time, 0.15),
        "ivdd": 5e-3 + 1e-3 * np.sin(4 * np.pi * F_TANK * time),
        "vsup": np.full_like(time, VDD),
    }
    for name in drop:
        del vectors[name]
    return write_record(directory / "osc.dat", time, **vectors)


def wake_amplitude(x, handover, tau_start, before, after, tau_after, delay=2 * NS):
    grow = before * (1 - np.exp(-np.clip(x - delay, 0, None) / tau_start))
    at_handover = before * (1 - np.exp(-(handover - delay) / tau_start))
    settle = after - (after - at_handover) * np.exp(-np.clip(x - handover, 0, None) / tau_after)
    return np.where(x < handover, grow, settle)


def wake_segment(fall, handover, tau_start, rise=None):
    return {"fall": fall, "rise": rise, "handover": handover, "tau_start": tau_start,
            "before": 0.5, "after": 0.7, "tau_after": 4 * NS}


def write_wake(directory, segments, stop=220 * NS):
    time = grid(stop, smallest=2e-12, largest=6e-12)
    amplitude = np.zeros_like(time)
    active = np.zeros_like(time)
    done = np.zeros_like(time)
    vbias = np.zeros_like(time)
    for segment in segments:
        fall, rise, handover = segment["fall"], segment["rise"], segment["handover"]
        end = stop + 1 if rise is None else rise
        inside = (time >= fall) & (time < end)
        shape = {key: segment[key] for key in ("tau_start", "before", "after", "tau_after")}
        amplitude[inside] = wake_amplitude(time[inside] - fall, handover, **shape)
        active += step(time, fall) - step(time, end)
        done += step(time, fall + handover) - step(time, end)
        vbias += 0.6 * (step(time, fall) - step(time, end))
        vbias -= 0.25 * (step(time, fall + handover + 0.3 * NS) - step(time, end))
    dp, dn = drains(time, amplitude)
    return write_record(directory / "wake.dat", time, dp=dp, dn=dn, pd=VDD * (1 - active),
                        done=VDD * done, vbias=vbias)


def wake_truth(segment):
    x = np.arange(0, 100 * NS, 1e-12)
    shape = {key: segment[key] for key in ("tau_start", "before", "after", "tau_after")}
    amplitude = wake_amplitude(x, segment["handover"], **shape)
    outside = np.flatnonzero(np.abs(amplitude - segment["after"]) > 0.1 * segment["after"])
    reach = x[np.argmax(amplitude >= 0.2)]
    before = (x >= segment["handover"] - 3 * NS) & (x < segment["handover"])
    return {"wake": x[outside[-1]], "margin": segment["handover"] - reach,
            "amp_before": amplitude[before].mean()}


def write_tank(path, frequencies, span, vsup=None):
    time = grid(span * len(frequencies))
    frequency = np.array(frequencies)[np.minimum((time // span).astype(int), len(frequencies) - 1)]
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(frequency[:-1] * np.diff(time))))
    dp, dn = drains(time, 0.7, frequency=phase)
    vectors = {"dp": dp, "dn": dn}
    if vsup is not None:
        vectors["vsup"] = np.full_like(time, vsup)
    else:
        vectors["vtune"] = time / time[-1] * VDD
    return write_record(path, time, **vectors)


# command

def command(bench, directory, *options, vdd=VDD):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory), SIGNOFF_VDD=str(vdd),
                       SIGNOFF_TEMP="27", SIGNOFF_CORNER="tt")
    return subprocess.run([sys.executable, "-m", "rhoca_measure", bench, *options],
                          cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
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


# reading

def test_reads_ngspice_sample():
    record = read_wrdata(CASES / "wrdata_sample.dat")
    assert record.names == ["time", "dp", "v(b)", "i(v1)"]
    assert len(record.time) == 208
    assert record.time[-1] == pytest.approx(2e-9)
    assert record["b"][-1] == pytest.approx(-0.134174062)
    assert record["i(v1)"][1] == pytest.approx(-6.28255664e-07)


def test_missing_file_and_vector(tmp_path):
    with pytest.raises(MeasureError, match="file missing"):
        read_wrdata(tmp_path / "osc.dat")
    record = read_wrdata(CASES / "wrdata_sample.dat")
    with pytest.raises(MeasureError, match="vdsat_tail"):
        record.require("dp", "vdsat_tail")
    with pytest.raises(MeasureError, match="'dn' missing"):
        record["dn"]


@pytest.mark.parametrize("header, rows, fragment", [
    ("time dp", ["0 1", "1e-12 abc"], ":3: unparsed line"),
    ("time dp", ["0 1", "1e-12 2 3"], ":3: 3 fields"),
    ("time dp", ["0 1", "1e-12 nan"], ":3: value not finite"),
    ("time dp", ["0 1", "2e-12 1", "1e-12 1"], ":4: time not increasing"),
    ("time dp", ["0 1", "0 1"], ":3: time not increasing"),
    ("time dp time dn", ["0 1 0 1"], "wr_singlescale"),
    ("dp dn", ["0 1"], "expected 'time'"),
    ("", [], "empty file"),
])
def test_garbled_file(tmp_path, header, rows, fragment):
    columns = len(header.split())
    padding = [f"{(k + 10) * 1e-12:e}" + " 1" * (columns - 1) for k in range(12)]
    lines = [header, *rows, *padding] if header else []
    path = tmp_path / "bad.dat"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=re.escape(fragment)):
        read_wrdata(path)


def test_too_few_rows(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("time dp\n0 1\n1e-12 2\n")
    with pytest.raises(MeasureError, match="2 rows"):
        read_wrdata(path)


# frequency and edges

@pytest.mark.parametrize("frequency", [2.3e9, 2.5e9, 2.7e9])
def test_tank_frequency(frequency):
    time = grid(50 * NS)
    dp, dn = drains(time, 0.6, frequency=frequency)
    measured = tank_frequency(time, dp - dn, 5 * NS, 45 * NS)
    assert measured == pytest.approx(frequency, rel=5e-4)


def test_too_few_cycles():
    time = grid(20 * NS)
    dp, dn = drains(time, 0.6)
    with pytest.raises(MeasureError, match="cycles"):
        tank_frequency(time, dp - dn, 5 * NS, 7 * NS)
    with pytest.raises(MeasureError, match="0 cycles"):
        tank_frequency(time, np.zeros_like(time), 5 * NS, 15 * NS)
    with pytest.raises(MeasureError, match="outside the record"):
        tank_frequency(time, dp - dn, 5 * NS, 25 * NS)


def test_edge_direction():
    time = grid(10 * NS)
    pulse = VDD * (step(time, 3 * NS) - step(time, 7 * NS))
    assert edges(time, pulse, VDD, "rising") == pytest.approx([3 * NS], abs=1e-12)
    assert edges(time, pulse, VDD, "falling") == pytest.approx([7 * NS], abs=1e-12)
    with pytest.raises(ValueError):
        edges(time, pulse, VDD, "both")


def test_edge_glitch_counts_once():
    time = grid(10 * NS)
    signal = VDD * step(time, 3 * NS) - 0.2 * VDD * (step(time, 3.3 * NS) - step(time, 3.6 * NS))
    assert len(edges(time, signal, VDD, "rising")) == 1
    assert len(edges(time, signal, VDD, "falling")) == 0


# envelope and settling

def test_envelope_per_drain():
    time = grid(20 * NS)
    dp, dn = drains(time, 0.7, 0.55)
    _, amplitude_p = envelope(time, dp, dp - dn)
    _, amplitude_n = envelope(time, dn, dp - dn)
    assert amplitude_p == pytest.approx(np.full_like(amplitude_p, 0.7), rel=2e-3)
    assert amplitude_n == pytest.approx(np.full_like(amplitude_n, 0.55), rel=2e-3)


def test_settle_time_rising():
    time = grid(80 * NS)
    start, tau = 5 * NS, 5 * NS
    amplitude = 0.7 * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    dp, dn = drains(time, amplitude)
    cycle_times, measured = envelope(time, dp, dp - dn)
    final = settled_amplitude(cycle_times, measured, time[-1])
    assert final == pytest.approx(0.7, rel=2e-3)
    assert settle_time(cycle_times, measured, final, start) == pytest.approx(
        tau * np.log(10), abs=0.05 * NS)
    assert first_reach(cycle_times, measured, 0.2) == pytest.approx(
        start - tau * np.log(1 - 0.2 / 0.7), abs=0.05 * NS)


def test_settle_time_from_above():
    time = grid(80 * NS)
    tau = 4 * NS
    dp, dn = drains(time, 0.7 * (1 + 0.5 * np.exp(-time / tau)))
    cycle_times, measured = envelope(time, dp, dp - dn)
    final = settled_amplitude(cycle_times, measured, time[-1])
    assert settle_time(cycle_times, measured, final, 0.0) == pytest.approx(
        tau * np.log(5), abs=0.05 * NS)


def test_unsettled_amplitude_refused():
    time = grid(60 * NS)
    dp, dn = drains(time, 0.7 * (1 - np.exp(-time / (30 * NS))))
    cycle_times, measured = envelope(time, dp, dp - dn)
    with pytest.raises(MeasureError, match="not settled"):
        settled_amplitude(cycle_times, measured, time[-1])
    with pytest.raises(MeasureError, match="never reaches"):
        first_reach(cycle_times, measured, 0.8)


# averages and pushing

def test_time_average_keeps_sign():
    time = grid(10 * NS)
    current = -2e-6 + 1e-6 * time / time[-1]
    assert time_average(time, current, 0.0, time[-1]) == pytest.approx(-1.5e-6, rel=1e-9)
    assert time_average(time, -current, 0.0, time[-1]) == pytest.approx(1.5e-6, rel=1e-9)


def test_pushing_either_order():
    forward = frequency_pushing(2.51e9, 1.62, 2.50e9, 1.98)
    backward = frequency_pushing(2.50e9, 1.98, 2.51e9, 1.62)
    assert forward == pytest.approx(10e6 / 0.36, rel=1e-9)
    assert backward == forward
    with pytest.raises(MeasureError, match="under 0.1 V"):
        frequency_pushing(2.51e9, 1.80, 2.50e9, 1.85)


# osc command

def test_osc_command(tmp_path):
    write_osc(tmp_path)
    values = figures(command("osc", tmp_path))
    assert list(values) == ["f_mid_ghz", "div_ratio", "amp_min_v", "p_mw", "tail_margin_v"]
    assert values["f_mid_ghz"] == pytest.approx(2.5, rel=5e-4)
    assert values["div_ratio"] == pytest.approx(1.0, abs=5e-4)
    assert values["amp_min_v"] == pytest.approx(0.65, rel=3e-3)
    assert values["p_mw"] == pytest.approx(9.0, rel=1e-3)
    assert values["tail_margin_v"] == pytest.approx(0.15, abs=1e-3)


def test_osc_smaller_drain_either_order(tmp_path):
    write_osc(tmp_path, amplitude_p=0.6, amplitude_n=0.75)
    assert figures(command("osc", tmp_path))["amp_min_v"] == pytest.approx(0.6, rel=3e-3)


def test_osc_skipped_divider_cycle(tmp_path):
    write_osc(tmp_path, skip=120)
    assert figures(command("osc", tmp_path))["div_ratio"] < 0.995


@pytest.mark.parametrize("options, fragment", [
    ({"tau": 30 * NS}, "not settled"),
    ({"drop": ("vdsat_tail",)}, "vdsat_tail"),
    ({"amplitude_p": 0.0, "amplitude_n": 0.0}, "0 cycles"),
])
def test_osc_refuses(tmp_path, options, fragment):
    write_osc(tmp_path, **options)
    refused(command("osc", tmp_path), fragment)


def test_missing_and_garbled_input(tmp_path):
    refused(command("osc", tmp_path), "file missing")
    path = write_osc(tmp_path)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    refused(command("osc", tmp_path), "osc.dat:501: unparsed line")


# tune command

@pytest.mark.parametrize("frequencies, monotonic", [
    ([2.40e9, 2.50e9, 2.62e9], 1),
    ([2.50e9, 2.40e9, 2.62e9], 0),
    ([2.62e9, 2.50e9, 2.40e9], 0),
])
def test_tune_command(tmp_path, frequencies, monotonic):
    write_tank(tmp_path / "tune.dat", frequencies, 30 * NS)
    values = figures(command("tune", tmp_path, "--windows", "10:30,40:60,70:90"))
    for number, frequency in enumerate(frequencies, start=1):
        assert values[f"f_tune{number}_ghz"] == pytest.approx(frequency * 1e-9, rel=5e-4)
    assert values["f_low_ghz"] == pytest.approx(2.40, rel=5e-4)
    assert values["f_high_ghz"] == pytest.approx(2.62, rel=5e-4)
    assert values["monotonic"] == monotonic


def test_tune_needs_windows(tmp_path):
    write_tank(tmp_path / "tune.dat", [2.5e9], 30 * NS)
    refused(command("tune", tmp_path), "--windows")
    refused(command("tune", tmp_path, "--windows", "10:5,20:30"), "does not end")


# wake command

FAST = {"handover": 30 * NS, "tau_start": 5 * NS}
SLOW = {"handover": 20 * NS, "tau_start": 8 * NS}


@pytest.mark.parametrize("first, second", [(FAST, SLOW), (SLOW, FAST)])
def test_wake_command(tmp_path, first, second):
    segments = [wake_segment(10 * NS, rise=110 * NS, **first), wake_segment(120 * NS, **second)]
    write_wake(tmp_path, segments)
    values = figures(command("wake", tmp_path))
    truth = [wake_truth(segment) for segment in segments]

    assert values["t_wake_ns"] == pytest.approx(truth[0]["wake"] / NS, abs=0.1)
    assert values["t_rewake_ns"] == pytest.approx(truth[1]["wake"] / NS, abs=0.1)
    assert values["t_handover_ns"] == pytest.approx(first["handover"] / NS, abs=0.01)
    assert values["startup_margin_ns"] == pytest.approx(
        min(truth[0]["margin"], truth[1]["margin"]) / NS, abs=0.1)
    assert values["amp_before_v"] == pytest.approx(truth[0]["amp_before"], rel=5e-3)
    assert values["amp_after_v"] == pytest.approx(0.7, rel=3e-3)
    assert values["vbias_handover_v"] == pytest.approx(0.6, abs=1e-3)


def test_wake_late_core_gives_negative_margin(tmp_path):
    late = {"handover": 3 * NS, "tau_start": 5 * NS}
    segments = [wake_segment(10 * NS, rise=110 * NS, **FAST), wake_segment(120 * NS, **late)]
    write_wake(tmp_path, segments)
    margin = figures(command("wake", tmp_path))["startup_margin_ns"]
    expected = wake_truth(segments[1])["margin"] / NS
    assert expected < -0.5
    assert margin == pytest.approx(expected, abs=0.1)


def test_wake_needs_second_wake_up(tmp_path):
    write_wake(tmp_path, [wake_segment(10 * NS, **FAST)], stop=120 * NS)
    refused(command("wake", tmp_path), "second wake-up")


# push and pd commands

def test_push_command(tmp_path):
    write_tank(tmp_path / "push_lo.dat", [2.51e9], 50 * NS, vsup=1.62)
    write_tank(tmp_path / "push_hi.dat", [2.50e9], 50 * NS, vsup=1.98)
    values = figures(command("push", tmp_path))
    assert values["f_lo_ghz"] == pytest.approx(2.51, rel=5e-4)
    assert values["f_hi_ghz"] == pytest.approx(2.50, rel=5e-4)
    assert values["kpush_mhz_per_v"] == pytest.approx(10 / 0.36, rel=0.05)

    write_tank(tmp_path / "push_lo.dat", [2.51e9], 50 * NS, vsup=1.98)
    write_tank(tmp_path / "push_hi.dat", [2.50e9], 50 * NS, vsup=1.62)
    refused(command("push", tmp_path), "above push_lo.dat")


@pytest.mark.parametrize("current, printed", [(-0.4e-6, -0.4), (1.5e-6, 1.5)])
def test_pd_command(tmp_path, current, printed):
    time = grid(100 * NS, smallest=10e-12, largest=40e-12)
    ivdd = np.where(time < 50 * NS, 3e-6, current)
    write_record(tmp_path / "pd.dat", time, ivdd=ivdd)
    assert figures(command("pd", tmp_path)) == {"i_pd_ua": pytest.approx(printed, rel=1e-6)}
