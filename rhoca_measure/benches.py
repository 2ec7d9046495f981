from contextlib import contextmanager
from pathlib import Path

from .measures import (
    check_window,
    cmos_frequency,
    edges,
    envelope,
    envelope_mean,
    first_reach,
    frequency_pushing,
    settle_time,
    settled_amplitude,
    tank_frequency,
    time_average,
    window_minimum,
)
from .phase_noise import bias_phase_noise, dbc, read_noise_file, tank_phase_noise
from .waveform import MeasureError, read_wrdata

STEADY_WINDOW = 40e-9
TANK_PERIODS = (0.2e-9, 1e-9)
STARTUP_LEVEL = 0.2
BEFORE_HANDOVER = 3e-9
VBIAS_WINDOW = 1e-9
PD_TAIL = 0.2
MIN_PUSH_STEP = 0.1


@contextmanager
def about(label):
    try:
        yield
    except MeasureError as error:
        raise MeasureError(f"{label}: {error}") from None


def _load(directory, name, vectors):
    record = read_wrdata(Path(directory) / name)
    record.require(*vectors)
    return record


def _steady(record):
    time = record.time
    stop = time[-1]
    start = stop - STEADY_WINDOW
    differential = record["dp"] - record["dn"]

    with about(f"{record.path.name} dp-dn"):
        check_window(time, start, stop)
        tank = tank_frequency(time, differential, start, stop)

    amplitudes = []
    for drain in ("dp", "dn"):
        with about(f"{record.path.name} {drain}"):
            cycle_times, amplitude = envelope(
                time, record[drain], differential, start, stop, TANK_PERIODS)
            settled_amplitude(cycle_times, amplitude, stop)
            amplitudes.append(envelope_mean(cycle_times, amplitude, start, stop))
    return start, stop, tank, amplitudes


def measure_osc(directory, vdd):
    record = _load(directory, "osc.dat", ("dp", "dn", "div", "tail", "vdsat_tail", "ivdd", "vsup"))
    time = record.time
    start, stop, tank, amplitudes = _steady(record)

    with about("osc.dat div"):
        divider = cmos_frequency(time, record["div"], vdd, start, stop)
    power = time_average(time, record["vsup"] * record["ivdd"], start, stop)
    margin = window_minimum(time, record["tail"] - record["vdsat_tail"], start, stop)

    return {
        "f_mid_ghz": tank * 1e-9,
        "div_ratio": 2 * divider / tank,
        "amp_min_v": min(amplitudes),
        "p_mw": power * 1e3,
        "tail_margin_v": margin,
    }


def measure_tune(directory, windows):
    record = _load(directory, "tune.dat", ("dp", "dn"))
    differential = record["dp"] - record["dn"]

    tuned = []
    for number, (start, stop) in enumerate(windows, start=1):
        with about(f"tune.dat window {number}"):
            tuned.append(tank_frequency(record.time, differential, start, stop))

    figures = {f"f_tune{number}_ghz": value * 1e-9 for number, value in enumerate(tuned, start=1)}
    figures["f_low_ghz"] = min(tuned) * 1e-9
    figures["f_high_ghz"] = max(tuned) * 1e-9
    figures["monotonic"] = int(all(b > a for a, b in zip(tuned, tuned[1:])))
    return figures


def _wake_segment(record, differential, start, stop, handovers, number):
    time = record.time
    with about(f"wake.dat wake-up {number}"):
        cycle_times, amplitude_p = envelope(
            time, record["dp"], differential, start, stop, TANK_PERIODS)
        _, amplitude_n = envelope(time, record["dn"], differential, start, stop, TANK_PERIODS)
        amplitude = (amplitude_p + amplitude_n) / 2

        final = settled_amplitude(cycle_times, amplitude, stop, start=start)
        wake = settle_time(cycle_times, amplitude, final, start)

        inside = handovers[(handovers >= start) & (handovers <= stop)]
        if inside.size == 0:
            raise MeasureError("done never rises")
        handover = inside[0]
        margin = handover - first_reach(cycle_times, amplitude, STARTUP_LEVEL)

    return {
        "cycle_times": cycle_times,
        "amplitude": amplitude,
        "final": final,
        "wake": wake,
        "handover": handover,
        "margin": margin,
    }


def measure_wake(directory, vdd):
    record = _load(directory, "wake.dat", ("dp", "dn", "pd", "done", "vbias"))
    time = record.time

    # segments run from pd falling to the next pd rising or the end
    falls = edges(time, record["pd"], vdd, "falling")
    rises = edges(time, record["pd"], vdd, "rising")
    segments = []
    for fall in falls[:2]:
        later = rises[rises > fall]
        segments.append((fall, later[0] if later.size else time[-1]))
    if len(segments) < 2:
        raise MeasureError(
            f"wake.dat: pd falls {len(segments)} time(s), a second wake-up is needed")

    differential = record["dp"] - record["dn"]
    handovers = edges(time, record["done"], vdd, "rising")
    first, second = [
        _wake_segment(record, differential, start, stop, handovers, number)
        for number, (start, stop) in enumerate(segments, start=1)]

    handover = first["handover"]
    with about("wake.dat before the hand-over"):
        amplitude_before = envelope_mean(
            first["cycle_times"], first["amplitude"], handover - BEFORE_HANDOVER, handover)
        vbias = time_average(time, record["vbias"], handover - VBIAS_WINDOW, handover)

    return {
        "t_wake_ns": first["wake"] * 1e9,
        "t_rewake_ns": second["wake"] * 1e9,
        "t_handover_ns": (handover - segments[0][0]) * 1e9,
        "startup_margin_ns": min(first["margin"], second["margin"]) * 1e9,
        "amp_before_v": amplitude_before,
        "amp_after_v": first["final"],
        "vbias_handover_v": vbias,
    }


def measure_push(directory):
    points = []
    for name in ("push_lo.dat", "push_hi.dat"):
        record = _load(directory, name, ("dp", "dn", "vsup"))
        start, stop, tank, _ = _steady(record)
        points.append((tank, time_average(record.time, record["vsup"], start, stop)))
    (f_lo, v_lo), (f_hi, v_hi) = points

    if v_hi - v_lo < MIN_PUSH_STEP:
        raise MeasureError(
            f"push_hi.dat supply {v_hi:.4f} V is not {MIN_PUSH_STEP:g} V or more "
            f"above push_lo.dat {v_lo:.4f} V")
    return {
        "f_lo_ghz": f_lo * 1e-9,
        "f_hi_ghz": f_hi * 1e-9,
        "kpush_mhz_per_v": frequency_pushing(f_lo, v_lo, f_hi, v_hi, MIN_PUSH_STEP) * 1e-6,
    }


def measure_pd(directory):
    record = _load(directory, "pd.dat", ("ivdd",))
    time = record.time
    start = time[-1] - PD_TAIL * (time[-1] - time[0])
    return {"i_pd_ua": time_average(time, record["ivdd"], start, time[-1]) * 1e6}


def measure_pn(directory):
    record = _load(directory, "pn_tran.dat", ("dp", "dn"))
    _, _, tank, amplitudes = _steady(record)
    noise = read_noise_file(Path(directory) / "pn_noise.txt")

    tank_term = tank_phase_noise(noise["s_tank"], noise["f_res"], noise["q_tank"], sum(amplitudes))
    bias_term = bias_phase_noise(noise["kvco"], noise["s_gate"])
    return {
        "pn_1mhz_dbc": dbc(tank_term + bias_term),
        "pn_tank_dbc": dbc(tank_term),
        "pn_varbias_dbc": dbc(bias_term),
        "kvco_mhz_per_v": noise["kvco"] * 1e-6,
        "q_tank": noise["q_tank"],
        "f_pn_ghz": tank * 1e-9,
    }
