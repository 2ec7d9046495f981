from contextlib import contextmanager
from pathlib import Path

import numpy as np

from .measures import (
    check_window,
    cmos_frequency,
    cycle_means,
    edges,
    envelope,
    envelope_mean,
    first_reach,
    frequency_pushing,
    level_settle_time,
    peak_magnitude,
    settle_time,
    settled_amplitude,
    settled_frequency,
    settled_level,
    share_above,
    tank_frequency,
    time_average,
    window_minimum,
)
from .phase_noise import (
    LOCK_FREQUENCY,
    bias_phase_noise,
    dbc,
    lock_point,
    read_noise_file,
    tail_phase_noise,
    tank_phase_noise,
    tune_steps,
    well_phase_noise,
)
from .waveform import MeasureError, read_wrdata

STEADY_WINDOW = 40e-9
TANK_PERIODS = (0.2e-9, 1e-9)
STARTUP_LEVEL = 0.2
BEFORE_HANDOVER = 3e-9
VBIAS_WINDOW = 1e-9
PD_TAIL = 0.2
MIN_PUSH_STEP = 0.1
SETTLE_STRETCH = 10e-9
KICK_WINDOW = 100e-9
VBIAS_BAND = 0.03
RESTART_BAND = 0.1

# rated 1.8 V of the thin-oxide devices plus 10 %
STRESS_LIMIT = 1.98

# 5 mV in 10 ns is 1.5 % of the 0.32 V tail node and ten times the drift at tt
TAIL_DRIFT = 5e-3

# 0.5 MHz between stretches is 1.4 MHz/V of pushing over the 0.36 V step
FREQUENCY_DRIFT = 0.5e6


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


def _steady(record, tail=True, slope=True):
    time = record.time
    stop = time[-1]
    start = stop - STEADY_WINDOW
    differential = record["dp"] - record["dn"]

    with about(f"{record.path.name} dp-dn"):
        check_window(time, start, stop)
        tank = tank_frequency(time, differential, start, stop)
        if slope:
            settled_frequency(time, differential, stop, FREQUENCY_DRIFT, SETTLE_STRETCH)
    if tail:
        with about(f"{record.path.name} tail"):
            settled_level(time, record["tail"], stop, TAIL_DRIFT, SETTLE_STRETCH)

    amplitudes = []
    for drain in ("dp", "dn"):
        with about(f"{record.path.name} {drain}"):
            cycle_times, amplitude = envelope(
                time, record[drain], differential, start, stop, TANK_PERIODS)
            settled_amplitude(cycle_times, amplitude, stop)
            amplitudes.append(envelope_mean(cycle_times, amplitude, start, stop))
    return start, stop, tank, amplitudes


def _pair(record):
    tail = record["tail"]
    return [
        {"vdg": record[drain] - record[gate], "vds": record[drain] - tail,
         "vgs": record[gate] - tail}
        for drain, gate in (("dp", "gp"), ("dn", "gn"))]


def _stress(record, start, stop, steady_start, steady_stop):
    time = record.time
    pair = _pair(record)
    tail, vtail = record["tail"], record["vtail"]
    # with sources and drains on vss a gate's peak against the channel is the larger of its
    # peak against the well and its peak against vss
    gates = (record["varup"], record["varlp"])

    def peak(value):
        return peak_magnitude(time, value, start, stop)

    figures = {
        f"pair_{name}_peak_v": max(peak(device[name]) for device in pair)
        for name in ("vdg", "vds", "vgs")}
    figures["tail_vdg_peak_v"] = peak(tail - vtail)
    figures["tail_vds_peak_v"] = peak(tail)
    figures["tail_vgs_peak_v"] = peak(vtail)
    figures["var_vgw_peak_v"] = max(peak(gate - record["vwell"]) for gate in gates)
    figures["var_vgs_peak_v"] = max(peak(gate) for gate in gates)
    figures["var_vgb_peak_v"] = max(figures["var_vgw_peak_v"], figures["var_vgs_peak_v"])
    figures["pair_over_198_pct"] = 100 * max(
        share_above(time, device.values(), STRESS_LIMIT, steady_start, steady_stop)
        for device in pair)
    return figures


def measure_osc(directory, vdd):
    record = _load(directory, "osc.dat", (
        "dp", "dn", "div", "tail", "vdsat_tail", "ivdd", "vsup", "gp", "gn", "vtail", "varup", "varlp", "vwell",
        "vtune", "ibias_current", "ibias_voltage"))
    time = record.time
    start, stop, tank, amplitudes = _steady(record)

    with about("osc.dat div"):
        divider = cmos_frequency(time, record["div"], vdd, start, stop)
    power = time_average(time, record["vsup"] * record["ivdd"], start, stop)
    margin = window_minimum(time, record["tail"] - record["vdsat_tail"], start, stop)

    figures = {
        "f_mid_ghz": tank * 1e-9,
        "div_ratio": 2 * divider / tank,
        "amp_min_v": min(amplitudes),
        "p_mw": power * 1e3,
        "tail_margin_v": margin,
    }
    figures.update(_stress(record, start, stop, start, stop))
    figures["ibias_ua"] = time_average(time, record["ibias_current"], start, stop) * 1e6
    figures["ibias_pin_v"] = time_average(time, record["ibias_voltage"], start, stop)
    return figures


def _mean_envelope(record, differential, start, stop):
    time = record.time
    cycle_times, amplitude_p = envelope(
        time, record["dp"], differential, start, stop, TANK_PERIODS)
    _, amplitude_n = envelope(time, record["dn"], differential, start, stop, TANK_PERIODS)
    return cycle_times, (amplitude_p + amplitude_n) / 2


def _wake_segment(record, differential, start, stop, handovers, number):
    time = record.time
    with about(f"{record.path.name} wake-up {number}"):
        cycle_times, amplitude = _mean_envelope(record, differential, start, stop)
        final = settled_amplitude(cycle_times, amplitude, stop, start=start)
        settled_frequency(time, differential, stop, FREQUENCY_DRIFT, SETTLE_STRETCH)
        with about("tail"):
            settled_level(time, record["tail"], stop, TAIL_DRIFT, SETTLE_STRETCH)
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
    record = _load(directory, "wake.dat", (
        "dp", "dn", "pd", "done", "vbias", "gp", "gn", "tail", "vtail", "varup", "varlp", "vwell",
        "vtune",
        "vref_pin", "vref_source"))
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
        vref_before = time_average(time, record["vref_pin"], handover - VBIAS_WINDOW, handover)

    start, stop = segments[0]
    with about("wake.dat after the hand-over"):
        if handover + KICK_WINDOW > stop:
            raise MeasureError(
                f"pd rises {(stop - handover) * 1e9:.1f} ns after the hand-over, "
                f"{KICK_WINDOW * 1e9:.0f} ns are needed")
        kick = peak_magnitude(
            time, record["vref_pin"] - vref_before, handover, handover + KICK_WINDOW)
        vbias_late = time_average(time, record["vbias"], stop - SETTLE_STRETCH, stop)
        vref_source = time_average(time, record["vref_source"], stop - SETTLE_STRETCH, stop)

        # cycle means, because vbias carries a few mV of ripple at twice the tank frequency
        cycle_times, vbias_means = cycle_means(
            time, record["vbias"], differential, handover, stop)
        vbias_settle = level_settle_time(
            cycle_times, vbias_means, vbias_late, vbias - vbias_late, handover, VBIAS_BAND)

    with about("wake.dat wake-up 1"):
        stress = _stress(record, start, stop, stop - STEADY_WINDOW, stop)

    return {
        "t_wake_ns": first["wake"] * 1e9,
        "t_rewake_ns": second["wake"] * 1e9,
        "t_handover_ns": (handover - segments[0][0]) * 1e9,
        "startup_margin_ns": min(first["margin"], second["margin"]) * 1e9,
        "amp_before_v": amplitude_before,
        "amp_after_v": first["final"],
        "vbias_handover_v": vbias,
        "technique_gain": first["final"] / amplitude_before,
        "vref_kick_mv": kick * 1e3,
        "vbias_offset_mv": (vbias_late - vref_source) * 1e3,
        "vbias_settle_ns": vbias_settle * 1e9,
        **stress,
        "overshoot_ratio": max(first["amplitude"]) / first["final"],
    }


def measure_push(directory):
    points = []
    for name in ("push_lo.dat", "push_hi.dat"):
        record = _load(directory, name, ("dp", "dn", "vsup", "tail"))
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


def measure_pd(directory, vdd):
    record = _load(directory, "pd.dat", (
        "ivdd", "iibias", "ivref", "ivvar", "idiv", "outp", "outn"))
    time = record.time
    stop = time[-1]
    start = stop - PD_TAIL * (stop - time[0])

    def average(name):
        return time_average(time, record[name], start, stop)

    pins = {
        f"i_{pin}_ua": abs(average(f"i{pin}")) * 1e6 for pin in ("vdd", "ibias", "vref", "vvar")}
    outp, outn = average("outp"), average("outn")
    high, low = 0.9 * vdd, 0.1 * vdd
    return {
        "i_pd_ua": sum(pins.values()),
        **pins,
        "outp_v": outp,
        "outn_v": outn,
        "outputs_complementary": int((outp > high and outn < low) or (outn > high and outp < low)),
        "i_div_ua": average("idiv") * 1e6,
    }


# the pn bench's last three vtune levels, 0.1 V apart, each measured over its last 10 ns
# the varactor gates follow a vtune step through their 3 kohm with about 12 ns, so 0.5 MHz
# between stretches leaves about 0.3 MHz of a 0.1 V step unsettled
LOCK_POINTS = 3
LOCK_STRETCH = 10e-9
LOCK_DRIFT = 0.5e6


def _lock(directory):
    record = _load(directory, "pn_tune.dat", ("dp", "dn", "vtune"))
    time = record.time
    differential = record["dp"] - record["dn"]
    vtune = record["vtune"]

    with about("pn_tune.dat"):
        steps = tune_steps(time, vtune)
        if len(steps) < LOCK_POINTS:
            raise MeasureError(f"{len(steps)} vtune level(s), {LOCK_POINTS} are needed")

    levels, frequencies = [], []
    for number, (start, stop) in enumerate(steps[-LOCK_POINTS:], start=1):
        with about(f"pn_tune.dat lock point {number}"):
            if stop - start < 2 * LOCK_STRETCH:
                raise MeasureError(
                    f"vtune held {(stop - start) * 1e9:.1f} ns, "
                    f"{2 * LOCK_STRETCH * 1e9:.0f} ns are needed")
            frequencies.append(
                settled_frequency(time, differential, stop, LOCK_DRIFT, LOCK_STRETCH))
            levels.append(time_average(time, vtune, stop - LOCK_STRETCH, stop))

    with about("pn_tune.dat"):
        return lock_point(levels, frequencies, LOCK_FREQUENCY)


def measure_pn(directory):
    record = _load(directory, "pn_tran.dat", ("dp", "dn"))
    _, _, tank, amplitudes = _steady(record, tail=False, slope=False)
    noise = read_noise_file(Path(directory) / "pn_noise.txt")
    vtune_lock, kvco = _lock(directory)

    tank_term = tank_phase_noise(noise["s_tank"], noise["f_res"], noise["q_tank"], sum(amplitudes))

    # the macro's own bias resistors on the gates and in the return, then the loop filter's
    bias_term = bias_phase_noise(kvco, noise["s_gate"]) + well_phase_noise(
        kvco, noise["s_well"] - noise["s_loop"])
    loop_term = well_phase_noise(kvco, noise["s_loop"])
    tail_term = tail_phase_noise(
        noise["s_tail"], noise["r_tank"], noise["f_res"], noise["q_tank"], sum(amplitudes))
    return {
        "pn_1mhz_dbc": dbc(tank_term + bias_term + tail_term + loop_term),
        "pn_tank_dbc": dbc(tank_term),
        "pn_varbias_dbc": dbc(bias_term),
        "pn_tail_dbc": dbc(tail_term),
        "pn_loop_dbc": dbc(loop_term),
        "pn_loop_included": 1,
        "kvco_mhz_per_v": kvco * 1e-6,
        "vtune_lock_v": vtune_lock,
        "kvco_ss_mhz_per_v": noise["kvco_ss"] * 1e-6,
        "q_tank": noise["q_tank"],
        "f_pn_ghz": tank * 1e-9,
    }


def measure_restart(directory, vdd):
    record = _load(directory, "restart.dat", ("dp", "dn", "done", "kill"))
    time = record.time

    kill_rises = edges(time, record["kill"], vdd, "rising")
    if kill_rises.size == 0:
        raise MeasureError("restart.dat: kill never rises")
    kill_rise = kill_rises[0]
    kill_falls = edges(time, record["kill"], vdd, "falling")
    kill_falls = kill_falls[kill_falls > kill_rise]
    if kill_falls.size == 0:
        raise MeasureError("restart.dat: kill never falls after it rises")
    kill_fall = kill_falls[0]
    later = kill_rises[kill_rises > kill_fall]
    stop = later[0] if later.size else time[-1]

    differential = record["dp"] - record["dn"]
    with about("restart.dat after kill"):
        cycle_times, amplitude = _mean_envelope(record, differential, kill_fall, stop)
        final = settled_amplitude(cycle_times, amplitude, stop, start=kill_fall)
        settled_frequency(time, differential, stop, FREQUENCY_DRIFT, SETTLE_STRETCH)
        restart = settle_time(cycle_times, amplitude, final, kill_fall, RESTART_BAND)

    done_falls = edges(time, record["done"], vdd, "falling")
    done_falls = done_falls[(done_falls > kill_rise) & (done_falls <= stop)]
    rearmed = 0
    if done_falls.size:
        done_rises = edges(time, record["done"], vdd, "rising")
        rearmed = int(np.any(
            (done_rises > max(done_falls[0], kill_fall)) & (done_rises <= stop)))

    return {"t_restart_ns": restart * 1e9, "rearmed": rearmed}


def measure_core(directory):
    record = _load(directory, "core.dat", ("dp", "dn"))
    _, _, tank, (amplitude_p, amplitude_n) = _steady(record, tail=False)
    return {
        "amp_min_v": min(amplitude_p, amplitude_n),
        "amp_mismatch_pct": 200 * abs(amplitude_p - amplitude_n) / (amplitude_p + amplitude_n),
        "f_core_ghz": tank * 1e-9,
    }
