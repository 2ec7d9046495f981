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
    level_settle_time,
    read_wrdata,
    settle_time,
    settled_amplitude,
    tank_frequency,
    time_average,
)
from rhoca_measure.benches import FREQUENCY_DRIFT, TAIL_DRIFT

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
F_TANK = 2.5e9
NS = 1e-9
GATE_BIAS = 0.55
VREF_BEFORE = 0.53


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


def osc_nodes(time, amplitude_p=0.7, amplitude_n=0.65, gate_p=0.6, gate_n=0.45, tau=None,
              skip=None, tail_drift=0.0, chirp=0.0):
    envelope_shape = 1.0 if tau is None else 1 - np.exp(-time / tau)
    phase = 2 * np.pi * (F_TANK * time + 0.5 * chirp * time**2)
    dp, dn = drains(time, amplitude_p * envelope_shape, amplitude_n * envelope_shape, phase)
    swing = envelope_shape * np.sin(phase)
    return {
        "dp": dp,
        "dn": dn,
        "div": divider(time, skip),
        "tail": 0.35 + 0.05 * np.sin(2 * phase) + tail_drift * time,
        "vdsat_tail": np.full_like(time, 0.15),
        "ivdd": 5e-3 + 1e-3 * np.sin(4 * np.pi * F_TANK * time),
        "vsup": np.full_like(time, VDD),
        "gp": GATE_BIAS - gate_p * swing,
        "gn": GATE_BIAS + gate_n * swing,
        "vtail": np.full_like(time, 0.75),
        "varup": 1.30 + 0.30 * swing,
        "varlp": 0.70 + 0.55 * swing,
        "vwell": np.full_like(time, 0.9),
        "vtune": np.full_like(time, 0.9),
        "ibias_current": 110e-6 + 2e-6 * np.sin(2 * phase),
        "ibias_voltage": np.full_like(time, 1.05),
    }


def write_osc(directory, drop=(), **options):
    time = grid(60 * NS)
    vectors = osc_nodes(time, **options)
    for name in drop:
        del vectors[name]
    return write_record(directory / "osc.dat", time, **vectors)


def pair_truth(nodes, start, stop, step=0.1e-12):
    # worst device of the pair on a fine uniform grid of the closed-form nodes
    time = np.arange(start, stop, step)
    vectors = nodes(time)
    devices = []
    for drain, gate in (("dp", "gp"), ("dn", "gn")):
        voltages = {"vdg": vectors[drain] - vectors[gate], "vds": vectors[drain] - vectors["tail"],
                    "vgs": vectors[gate] - vectors["tail"]}
        peaks = {name: np.max(np.abs(value)) for name, value in voltages.items()}
        above = np.zeros(time.size, dtype=bool)
        for value in voltages.values():
            above |= np.abs(value) > 1.98
        devices.append((peaks, 100 * above.mean()))
    return devices


def wake_amplitude(x, handover, tau_start, before, after, tau_after, delay=2 * NS):
    grow = before * (1 - np.exp(-np.clip(x - delay, 0, None) / tau_start))
    at_handover = before * (1 - np.exp(-(handover - delay) / tau_start))
    settle = after - (after - at_handover) * np.exp(-np.clip(x - handover, 0, None) / tau_after)
    return np.where(x < handover, grow, settle)


def wake_segment(fall, handover, tau_start, rise=None, **changes):
    segment = {"fall": fall, "rise": rise, "handover": handover, "tau_start": tau_start,
               "before": 0.5, "after": 0.7, "tau_after": 4 * NS,
               "kick": 0.2, "vbias_after": 0.52, "tau_bias": 5 * NS}
    segment.update(changes)
    return segment


def wake_nodes(time, segments):
    phase = 2 * np.pi * F_TANK * time
    amplitude = np.zeros_like(time)
    active = np.zeros_like(time)
    done = np.zeros_like(time)
    vbias = np.zeros_like(time)
    vref = np.full_like(time, VREF_BEFORE)
    for segment in segments:
        fall, rise, handover = segment["fall"], segment["rise"], segment["handover"]
        end = np.inf if rise is None else rise
        inside = (time >= fall) & (time < end)
        shape = {key: segment[key] for key in ("tau_start", "before", "after", "tau_after")}
        amplitude[inside] = wake_amplitude(time[inside] - fall, handover, **shape)
        window = step(time, fall) - step(time, end)
        active += window
        done += step(time, fall + handover) - step(time, end)

        # vbias falls exponentially from 0.6 V, vref rises by the kick in 1 ns and decays
        after = np.clip(time - fall - handover, 0, None)
        final = segment["vbias_after"]
        vbias += window * (final + (0.6 - final) * np.exp(-after / segment["tau_bias"]))
        rise_ramp = np.clip(after / NS, 0, 1)
        decay = np.exp(-np.clip(after - NS, 0, None) / (10 * NS))
        vref += window * segment["kick"] * rise_ramp * decay

        # a larger disturbance 110 ns after the hand-over, outside the kick's window
        vref += window * 0.3 * np.exp(-((after - 110 * NS) / NS) ** 2)

    swing = amplitude * np.sin(phase)
    dp, dn = drains(time, amplitude)
    vbias += (1 - active) * VREF_BEFORE + 0.005 * active * np.sin(2 * phase)
    return {
        "dp": dp,
        "dn": dn,
        "pd": VDD * (1 - active),
        "done": VDD * done,
        "vbias": vbias,
        "gp": vbias - 0.9 * swing,
        "gn": vbias + 0.8 * swing,
        "tail": active * (0.35 + 0.05 * np.sin(2 * phase)),
        "vtail": 0.75 * active,
        "varup": 1.30 + 0.3 * swing,
        "varlp": 0.70 + 0.6 * swing,
        "vwell": np.full_like(time, 0.9),
        "vtune": np.full_like(time, 0.9),
        "vref_pin": vref,
        "vref_source": np.full_like(time, 0.55),
    }


def write_wake(directory, segments, stop=280 * NS, drop=()):
    time = grid(stop, smallest=2e-12, largest=6e-12)
    vectors = wake_nodes(time, segments)
    for name in drop:
        del vectors[name]
    return write_record(directory / "wake.dat", time, **vectors)


def wake_truth(segment):
    x = np.arange(0, 100 * NS, 1e-12)
    shape = {key: segment[key] for key in ("tau_start", "before", "after", "tau_after")}
    amplitude = wake_amplitude(x, segment["handover"], **shape)
    outside = np.flatnonzero(np.abs(amplitude - segment["after"]) > 0.1 * segment["after"])
    reach = x[np.argmax(amplitude >= 0.2)]
    before = (x >= segment["handover"] - 3 * NS) & (x < segment["handover"])
    return {"wake": x[outside[-1]], "margin": segment["handover"] - reach,
            "amp_before": amplitude[before].mean(), "peak": amplitude.max()}


def write_tank(path, frequencies, span, vsup=None):
    time = grid(span * len(frequencies))
    frequency = np.array(frequencies)[np.minimum((time // span).astype(int), len(frequencies) - 1)]
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(frequency[:-1] * np.diff(time))))
    dp, dn = drains(time, 0.7, frequency=phase)
    vectors = {"dp": dp, "dn": dn}
    if vsup is not None:
        vectors["vsup"] = np.full_like(time, vsup)
        vectors["tail"] = 0.3 + 0.04 * np.sin(2 * phase)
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
    assert list(values) == [
        "f_mid_ghz", "div_ratio", "amp_min_v", "p_mw", "tail_margin_v",
        "pair_vdg_peak_v", "pair_vds_peak_v", "pair_vgs_peak_v",
        "tail_vdg_peak_v", "tail_vds_peak_v", "tail_vgs_peak_v", "var_vgw_peak_v",
        "var_vgs_peak_v", "var_vgb_peak_v",
        "pair_over_198_pct", "ibias_ua", "ibias_pin_v"]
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
    ({"drop": ("gn",)}, "vector(s) gn missing"),
    ({"drop": ("ibias_voltage",)}, "ibias_voltage"),
    ({"amplitude_p": 0.0, "amplitude_n": 0.0}, "0 cycles"),
    ({"tail_drift": 2 * TAIL_DRIFT / (10 * NS)}, "osc.dat tail: level not settled"),
    ({"chirp": 2 * FREQUENCY_DRIFT / (10 * NS)}, "osc.dat dp-dn: frequency not settled"),
])
def test_osc_refuses(tmp_path, options, fragment):
    write_osc(tmp_path, **options)
    refused(command("osc", tmp_path), fragment)


def test_osc_slow_drift_accepted(tmp_path):
    write_osc(tmp_path, tail_drift=0.5 * TAIL_DRIFT / (10 * NS),
              chirp=0.5 * FREQUENCY_DRIFT / (10 * NS))
    figures(command("osc", tmp_path))


# device stress

@pytest.mark.parametrize("options", [
    {"amplitude_p": 0.7, "gate_p": 0.6, "amplitude_n": 0.65, "gate_n": 0.45},
    {"amplitude_p": 0.65, "gate_p": 0.45, "amplitude_n": 0.7, "gate_n": 0.6},
])
def test_osc_stress_worse_device_either_order(tmp_path, options):
    write_osc(tmp_path, **options)
    values = figures(command("osc", tmp_path))
    devices = pair_truth(lambda time: osc_nodes(time, **options), 20 * NS, 60 * NS)
    (peaks_p, share_p), (peaks_n, share_n) = devices

    # the closed forms of the drain-to-gate peak and of its share over 1.98 V
    worst = max(options["amplitude_p"] + options["gate_p"],
                options["amplitude_n"] + options["gate_n"])
    headroom = 1.98 - (VDD - GATE_BIAS)
    assert values["pair_vdg_peak_v"] == pytest.approx(VDD - GATE_BIAS + worst, abs=2e-3)
    assert values["pair_over_198_pct"] == pytest.approx(
        100 * (np.pi - 2 * np.arcsin(headroom / worst)) / (2 * np.pi), abs=0.1)

    for name in ("vdg", "vds", "vgs"):
        assert abs(peaks_p[name] - peaks_n[name]) > 0.04
        assert values[f"pair_{name}_peak_v"] == pytest.approx(
            max(peaks_p[name], peaks_n[name]), abs=2e-3)
    assert abs(share_p - share_n) > 2
    assert values["pair_over_198_pct"] == pytest.approx(max(share_p, share_n), abs=0.1)

    assert values["tail_vdg_peak_v"] == pytest.approx(0.45, abs=1e-3)
    assert values["tail_vds_peak_v"] == pytest.approx(0.40, abs=1e-3)
    assert values["tail_vgs_peak_v"] == pytest.approx(0.75, abs=1e-3)
    # the upper group sets the peak against vss and the lower group the peak against the well
    assert values["var_vgs_peak_v"] == pytest.approx(1.60, abs=1e-3)
    assert values["var_vgw_peak_v"] == pytest.approx(0.75, abs=1e-3)
    assert values["var_vgb_peak_v"] == pytest.approx(1.60, abs=1e-3)


def test_osc_ibias_pin(tmp_path):
    write_osc(tmp_path)
    values = figures(command("osc", tmp_path))
    assert values["ibias_ua"] == pytest.approx(110.0, abs=0.05)
    assert values["ibias_pin_v"] == pytest.approx(1.05, abs=1e-4)


def test_missing_and_garbled_input(tmp_path):
    refused(command("osc", tmp_path), "file missing")
    path = write_osc(tmp_path)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    refused(command("osc", tmp_path), "osc.dat:501: unparsed line")


# wake command

FAST = {"handover": 30 * NS, "tau_start": 5 * NS, "kick": 0.2, "vbias_after": 0.52,
        "tau_bias": 5 * NS}
SLOW = {"handover": 20 * NS, "tau_start": 8 * NS, "kick": 0.12, "vbias_after": 0.5,
        "tau_bias": 8 * NS}


@pytest.mark.parametrize("first, second", [(FAST, SLOW), (SLOW, FAST)])
def test_wake_command(tmp_path, first, second):
    segments = [wake_segment(10 * NS, rise=160 * NS, **first), wake_segment(170 * NS, **second)]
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

    assert values["technique_gain"] == pytest.approx(0.7 / truth[0]["amp_before"], rel=6e-3)
    assert values["vref_kick_mv"] == pytest.approx(first["kick"] * 1e3, abs=1.0)
    assert values["vbias_offset_mv"] == pytest.approx(
        (first["vbias_after"] - 0.55) * 1e3, abs=0.5)
    assert values["vbias_settle_ns"] == pytest.approx(
        first["tau_bias"] * np.log(1 / 0.03) / NS, abs=0.3)
    assert values["overshoot_ratio"] == pytest.approx(1.0, abs=3e-3)


@pytest.mark.parametrize("gates", [(0.9, 0.6), (0.6, 0.9)])
def test_wake_stress_and_overshoot(tmp_path, gates, monkeypatch):
    segments = [wake_segment(10 * NS, rise=160 * NS, before=0.85, **FAST),
                wake_segment(170 * NS, **SLOW)]

    def nodes(time):
        vectors = wake_nodes(time, segments)
        swing = (vectors["dp"] - VDD) * (vectors["pd"] < VDD / 2)
        vectors["gp"] = vectors["vbias"] - gates[0] * swing
        vectors["gn"] = vectors["vbias"] + gates[1] * swing
        return vectors

    time = grid(280 * NS, smallest=2e-12, largest=6e-12)
    write_record(tmp_path / "wake.dat", time, **nodes(time))
    values = figures(command("wake", tmp_path))

    # peaks over the whole first wake-up, the share over its last 40 ns
    (peaks_p, _), (peaks_n, _) = pair_truth(nodes, 10 * NS, 160 * NS, step=0.25e-12)
    (_, share_p), (_, share_n) = pair_truth(nodes, 120 * NS, 160 * NS, step=0.25e-12)
    assert abs(peaks_p["vdg"] - peaks_n["vdg"]) > 0.05
    for name in ("vdg", "vds", "vgs"):
        assert values[f"pair_{name}_peak_v"] == pytest.approx(
            max(peaks_p[name], peaks_n[name]), abs=3e-3)
    assert abs(share_p - share_n) > 2
    assert values["pair_over_198_pct"] == pytest.approx(max(share_p, share_n), abs=0.1)

    peak = wake_truth(segments[0])["peak"]
    assert values["var_vgb_peak_v"] == pytest.approx(
        max(1.3 + 0.3 * peak, 0.7 + 0.6 * peak), abs=3e-3)
    assert values["tail_vds_peak_v"] == pytest.approx(0.40, abs=1e-3)
    assert values["tail_vgs_peak_v"] == pytest.approx(0.75, abs=1e-3)
    assert values["overshoot_ratio"] == pytest.approx(peak / 0.7, rel=5e-3)
    assert values["technique_gain"] < 1


def test_wake_late_core_gives_negative_margin(tmp_path):
    late = {"handover": 3 * NS, "tau_start": 5 * NS}
    segments = [wake_segment(10 * NS, rise=160 * NS, **FAST), wake_segment(170 * NS, **late)]
    write_wake(tmp_path, segments)
    margin = figures(command("wake", tmp_path))["startup_margin_ns"]
    expected = wake_truth(segments[1])["margin"] / NS
    assert expected < -0.5
    assert margin == pytest.approx(expected, abs=0.1)


def test_wake_needs_second_wake_up(tmp_path):
    write_wake(tmp_path, [wake_segment(10 * NS, **FAST)], stop=120 * NS)
    refused(command("wake", tmp_path), "second wake-up")


@pytest.mark.parametrize("options, fragment", [
    ({"drop": ("vref_source",)}, "vref_source"),
    ({"drop": ("tail",)}, "vector(s) tail missing"),
    ({"rise": 100 * NS}, "100 ns are needed"),
])
def test_wake_refuses(tmp_path, options, fragment):
    first = wake_segment(10 * NS, rise=options.get("rise", 160 * NS), **FAST)
    segments = [first, wake_segment(170 * NS, **SLOW)]
    write_wake(tmp_path, segments, drop=options.get("drop", ()))
    refused(command("wake", tmp_path), fragment)


def test_wake_refuses_drifting_tail(tmp_path):
    segments = [wake_segment(10 * NS, rise=160 * NS, **FAST), wake_segment(170 * NS, **SLOW)]
    time = grid(280 * NS, smallest=2e-12, largest=6e-12)
    vectors = wake_nodes(time, segments)
    vectors["tail"] += 2 * TAIL_DRIFT * np.clip(time - 120 * NS, 0, 40 * NS) / (10 * NS)
    write_record(tmp_path / "wake.dat", time, **vectors)
    refused(command("wake", tmp_path), "wake-up 1: tail: level not settled")


def test_level_settle_time_both_directions():
    times = np.linspace(0, 100 * NS, 2001)
    for sign in (1, -1):
        values = 0.5 + sign * 0.4 * np.exp(-times / (10 * NS))
        settle = level_settle_time(times, values, 0.5, sign * 0.4, 0.0)
        assert settle == pytest.approx(10 * NS * np.log(1 / 0.03), abs=0.05 * NS)
    with pytest.raises(MeasureError, match="ends outside"):
        level_settle_time(times, 0.5 + 0.4 * (1 - times / times[-1]), 0.45, 0.4, 0.0)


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


def test_push_refuses_unsettled(tmp_path):
    write_tank(tmp_path / "push_lo.dat", [2.51e9], 50 * NS, vsup=1.62)
    write_tank(tmp_path / "push_hi.dat", [2.50e9] * 4 + [2.50e9 + 2 * FREQUENCY_DRIFT], 10 * NS,
               vsup=1.98)
    refused(command("push", tmp_path), "push_hi.dat dp-dn: frequency not settled")

    path = write_tank(tmp_path / "push_hi.dat", [2.50e9], 50 * NS, vsup=1.98)
    record = read_wrdata(path)
    tail = record["tail"] - 2 * TAIL_DRIFT * (record.time > 40 * NS)
    write_record(path, record.time, dp=record["dp"], dn=record["dn"], vsup=record["vsup"],
                 tail=tail)
    refused(command("push", tmp_path), "push_hi.dat tail: level not settled")


PINS = ("ivdd", "iibias", "ivref", "ivvar")


def write_pd(directory, currents=(0.02e-6, -0.01e-6, 6.7e-6, -0.5e-6), outputs=(0.0, 0.0),
             drop=()):
    # power-down settles at 50 ns, only the last 20 % of the run is averaged
    time = grid(100 * NS, smallest=10e-12, largest=40e-12)
    late = time >= 50 * NS
    vectors = {pin: np.where(late, current, 3e-6) for pin, current in zip(PINS, currents)}
    vectors["idiv"] = np.where(late, 67.5e-6, 5e-6)
    vectors["outp"] = np.where(late, outputs[0], VDD / 2)
    vectors["outn"] = np.where(late, outputs[1], VDD / 2)
    for name in drop:
        del vectors[name]
    return write_record(directory / "pd.dat", time, **vectors)


@pytest.mark.parametrize("currents", [
    (0.02e-6, -0.01e-6, 6.7e-6, -0.5e-6),
    (-6.7e-6, 0.5e-6, -0.02e-6, 0.01e-6),
])
def test_pd_command(tmp_path, currents):
    write_pd(tmp_path, currents)
    values = figures(command("pd", tmp_path))
    assert list(values) == ["i_pd_ua", "i_vdd_ua", "i_ibias_ua", "i_vref_ua", "i_vvar_ua",
                            "outp_v", "outn_v", "outputs_complementary", "i_div_ua"]
    for pin, current in zip(("vdd", "ibias", "vref", "vvar"), currents):
        assert values[f"i_{pin}_ua"] == pytest.approx(abs(current) * 1e6, rel=1e-6)
    assert values["i_pd_ua"] == pytest.approx(7.23, rel=1e-6)
    assert values["i_div_ua"] == pytest.approx(67.5, rel=1e-6)


@pytest.mark.parametrize("outputs, complementary", [
    ((VDD, 0.0), 1),
    ((0.0, VDD), 1),
    ((0.0, 0.0), 0),
    ((VDD, VDD), 0),
    ((0.85 * VDD, 0.05 * VDD), 0),
    ((0.05 * VDD, 0.15 * VDD), 0),
    ((0.95 * VDD, 0.05 * VDD), 1),
])
def test_pd_outputs(tmp_path, outputs, complementary):
    write_pd(tmp_path, outputs=outputs)
    values = figures(command("pd", tmp_path))
    assert values["outp_v"] == pytest.approx(outputs[0], abs=1e-6)
    assert values["outn_v"] == pytest.approx(outputs[1], abs=1e-6)
    assert values["outputs_complementary"] == complementary


def test_pd_refuses(tmp_path):
    write_pd(tmp_path, drop=("ivref",))
    refused(command("pd", tmp_path), "vector(s) ivref missing")
    write_pd(tmp_path)
    refused(command("pd", tmp_path, vdd=0.0), "not positive")


# restart command

RESTART = {"handover": 30 * NS, "tau_start": 5 * NS, "before": 0.5, "after": 0.7,
           "tau_after": 4 * NS}


def write_restart(directory, kill=(50 * NS, 70 * NS), done_fall=75 * NS, done_rise=100 * NS,
                  stop=170 * NS, drop=()):
    time = grid(stop, smallest=2e-12, largest=6e-12)
    kill_rise, kill_fall = kill
    amplitude = np.where(time < kill_rise, 0.7,
                         0.7 * np.exp(-np.clip(time - kill_rise, 0, None) / NS))
    regrow = time >= kill_fall
    amplitude[regrow] = wake_amplitude(time[regrow] - kill_fall, **RESTART)
    dp, dn = drains(time, amplitude)

    done = np.ones_like(time)
    if done_fall is not None:
        done -= step(time, done_fall)
    if done_rise is not None:
        done += step(time, done_rise)
    vectors = {"dp": dp, "dn": dn, "done": VDD * done,
               "kill": VDD * (step(time, kill_rise) - step(time, kill_fall))}
    for name in drop:
        del vectors[name]
    return write_record(directory / "restart.dat", time, **vectors)


def restart_truth():
    x = np.arange(0, 100 * NS, 1e-12)
    amplitude = wake_amplitude(x, **RESTART)
    outside = np.flatnonzero(np.abs(amplitude - 0.7) > 0.07)
    return x[outside[-1]]


@pytest.mark.parametrize("done_fall, done_rise, rearmed", [
    (75 * NS, 100 * NS, 1),
    (60 * NS, 100 * NS, 1),
    (None, None, 0),
    (40 * NS, 100 * NS, 0),
    (60 * NS, 65 * NS, 0),
    (75 * NS, None, 0),
])
def test_restart_command(tmp_path, done_fall, done_rise, rearmed):
    write_restart(tmp_path, done_fall=done_fall, done_rise=done_rise)
    values = figures(command("restart", tmp_path))
    assert list(values) == ["t_restart_ns", "rearmed"]
    assert values["t_restart_ns"] == pytest.approx(restart_truth() / NS, abs=0.1)
    assert values["rearmed"] == rearmed


def test_restart_counts_from_kill_falling(tmp_path):
    write_restart(tmp_path, kill=(40 * NS, 70 * NS), done_fall=45 * NS)
    values = figures(command("restart", tmp_path))
    assert values["t_restart_ns"] == pytest.approx(restart_truth() / NS, abs=0.1)
    assert values["rearmed"] == 1


@pytest.mark.parametrize("options, fragment", [
    ({"drop": ("kill",)}, "vector(s) kill missing"),
    ({"kill": (50 * NS, 300 * NS)}, "kill never falls"),
    ({"stop": 110 * NS}, "not settled"),
])
def test_restart_refuses(tmp_path, options, fragment):
    write_restart(tmp_path, **options)
    refused(command("restart", tmp_path), fragment)


def test_restart_refuses_missing_and_nan(tmp_path):
    refused(command("restart", tmp_path), "restart.dat: file missing")
    path = write_restart(tmp_path)
    lines = path.read_text().splitlines()
    fields = lines[900].split()
    fields[1] = "nan"
    lines[900] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    refused(command("restart", tmp_path), "restart.dat:901: value not finite")


# core command

def write_core(directory, amplitude_p, amplitude_n, frequency=2.45e9, tau=None, drop=()):
    time = grid(60 * NS)
    shape = 1.0 if tau is None else 1 - np.exp(-time / tau)
    dp, dn = drains(time, amplitude_p * shape, amplitude_n * shape, frequency)
    vectors = {"dp": dp, "dn": dn}
    for name in drop:
        del vectors[name]
    return write_record(directory / "core.dat", time, **vectors)


@pytest.mark.parametrize("amplitudes", [(0.7, 0.6), (0.6, 0.7)])
def test_core_command(tmp_path, amplitudes):
    write_core(tmp_path, *amplitudes)
    values = figures(command("core", tmp_path))
    assert list(values) == ["amp_min_v", "amp_mismatch_pct", "f_core_ghz"]
    assert values["amp_min_v"] == pytest.approx(0.6, rel=3e-3)
    assert values["amp_mismatch_pct"] == pytest.approx(100 * 0.1 / 0.65, abs=0.1)
    assert values["f_core_ghz"] == pytest.approx(2.45, rel=5e-4)


def test_core_refuses(tmp_path):
    refused(command("core", tmp_path), "core.dat: file missing")
    write_core(tmp_path, 0.7, 0.6, tau=30 * NS)
    refused(command("core", tmp_path), "not settled")
    write_core(tmp_path, 0.7, 0.6, drop=("dn",))
    refused(command("core", tmp_path), "vector(s) dn missing")
    path = write_core(tmp_path, 0.7, 0.6)
    lines = path.read_text().splitlines()
    lines[700] = lines[700].replace(lines[700].split()[2], "NaN")
    path.write_text("\n".join(lines) + "\n")
    refused(command("core", tmp_path), "core.dat:701: value not finite")
