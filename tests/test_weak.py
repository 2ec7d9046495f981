import numpy as np
import pytest

from rhoca_measure import MeasureError
from rhoca_measure.__main__ import main
from rhoca_measure.weak import measure_weak, moving_average, restart_count, step_dip

VDD = 1.8
F_TANK = 2.5e9
NS = 1e-9
STOP = 785 * NS
STEP_AT = (605 * NS, 665 * NS, 725 * NS)
HOLD = 30 * NS
LEVELS = {7: 0.80, 6: 0.79, 5: 0.78, 3: 0.76}


def pulse(time, start, stop, edge=0.1 * NS):
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - stop) / edge, 0, 1)
    return rise - fall


def bump(time, at, depth, tau=2 * NS):
    x = np.clip((time - at) / tau, 0, None)
    return depth * x * np.exp(1 - x)


def settle(time, at, start, end, tau=1.5 * NS):
    x = np.clip((time - at) / tau, 0, None)
    return np.where(time < at, start, end + (start - end) * np.exp(-x))


def weak_nodes(dips=None, swing=(0.70, 0.66), slump="dn", steps=STEP_AT, late_bit=None,
               restarts=(), done_drops=(), one_way=None):
    time = np.arange(0, STOP + 1e-15, 25e-12)
    dips = {} if dips is None else dips

    pd = VDD * (1 - pulse(time, 2 * NS, STOP + NS))
    bands = []
    for bit, at in enumerate(steps):
        low = pulse(time, at, at + HOLD)
        if one_way == bit:
            low = pulse(time, at, STOP + NS)
        if late_bit == bit:
            low = low + pulse(time, 0, steps[0])
        bands.append(VDD * (1 - low))

    # vtail moves to each code's level and back; a planted dip (bit, edge): depth comes 8 ns after
    # a falling edge, once the new level has settled, or at a rising edge, whose level then waits
    vtail = np.full_like(time, LEVELS[7])
    for bit, at in enumerate(steps):
        code = 7 - (1 << bit)
        back = at + HOLD + (12 * NS if (bit, "rise") in dips else 0)
        vtail = np.where(time >= at, settle(time, at, LEVELS[7], LEVELS[code]), vtail)
        vtail = np.where(time >= back, settle(time, back, LEVELS[code], LEVELS[7]), vtail)
    for (bit, edge), depth in dips.items():
        vtail = vtail - bump(time, steps[bit] + (HOLD if edge == "rise" else 8 * NS), depth)
    vtail = vtail + 0.004 * np.sin(4 * np.pi * F_TANK * time)

    amplitude_p = np.full_like(time, swing[0])
    amplitude_n = np.full_like(time, swing[1])
    dip = (time > 698 * NS) & (time < 703 * NS)
    if slump == "dn":
        amplitude_n[dip] = 0.5
    elif slump == "dp":
        amplitude_p[dip] = 0.5
    phase = 2 * np.pi * F_TANK * time
    dp = VDD + amplitude_p * np.sin(phase)
    dn = VDD - amplitude_n * np.sin(phase)

    # the deepest tail point lies outside the steady window and must not count
    tail = 0.30 + 0.04 * np.sin(2 * phase) - 0.2 * pulse(time, 300 * NS, 302 * NS)
    vdsat = np.full_like(time, 0.2)

    done = VDD * pulse(time, 60 * NS, STOP + NS)
    restart = np.zeros_like(time)
    for at in restarts:
        restart += VDD * pulse(time, at, at + NS)
    for at, back in done_drops:
        done -= VDD * pulse(time, at, back)

    return time, {
        "dp": dp, "dn": dn, "tail": tail, "vdsat_tail": vdsat, "vtail": vtail, "pd": pd,
        "done": done, "restart": restart, "band0": bands[0], "band1": bands[1], "band2": bands[2],
    }


def write_weak(directory, time, nodes, drop=None):
    names = [name for name in nodes if name != drop]
    table = np.column_stack([time, *(nodes[name] for name in names)])
    path = directory / "weak.dat"
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *names]) + "\n")
        np.savetxt(handle, table, fmt="% .10e")
    return directory


def run(tmp_path, **options):
    time, nodes = weak_nodes(**options)
    return measure_weak(write_weak(tmp_path, time, nodes), VDD)


# known answers

def test_weak_figures(tmp_path):
    figures = run(tmp_path, dips={(1, "fall"): 8e-3, (2, "rise"): 3e-3},
                  restarts=(710 * NS,), done_drops=((711 * NS, 760 * NS),))
    assert figures["amp_min_v"] == pytest.approx(0.66, abs=2e-3)
    assert figures["headroom_v"] == pytest.approx(0.26 - 0.2, abs=1e-3)
    assert figures["dip_bit0_mv"] == pytest.approx(0.0, abs=0.3)
    assert figures["dip_bit1_mv"] == pytest.approx(8.0, abs=0.3)
    assert figures["dip_bit2_mv"] == pytest.approx(3.0, abs=0.3)
    assert figures["band_step_dip_mv"] == pytest.approx(figures["dip_bit1_mv"])
    assert figures["step_amp_min_v"] == pytest.approx(0.5, abs=2e-3)
    assert figures["restarts_wake"] == 0
    assert figures["restarts_steps"] == 1
    assert figures["restarts"] == 1


def test_dip_largest_in_both_orders(tmp_path):
    first = run(tmp_path, dips={(1, "fall"): 3e-3, (2, "rise"): 8e-3})
    assert first["dip_bit1_mv"] == pytest.approx(3.0, abs=0.3)
    assert first["dip_bit2_mv"] == pytest.approx(8.0, abs=0.3)
    assert first["band_step_dip_mv"] == pytest.approx(8.0, abs=0.3)
    second = run(tmp_path, dips={(1, "fall"): 8e-3, (2, "rise"): 3e-3})
    assert second["band_step_dip_mv"] == pytest.approx(8.0, abs=0.3)


def test_level_change_is_no_dip(tmp_path):
    # each code moves vtail by 10 to 40 mV; a reference on the higher level would read that
    figures = run(tmp_path)
    assert figures["band_step_dip_mv"] == pytest.approx(0.0, abs=0.3)


def test_rise_above_is_no_dip(tmp_path):
    figures = run(tmp_path, dips={(0, "rise"): -20e-3})
    assert figures["dip_bit0_mv"] == pytest.approx(0.0, abs=0.3)


def test_smaller_drain_in_both_orders(tmp_path):
    assert run(tmp_path, swing=(0.70, 0.66))["amp_min_v"] == pytest.approx(0.66, abs=2e-3)
    assert run(tmp_path, swing=(0.64, 0.70))["amp_min_v"] == pytest.approx(0.64, abs=2e-3)
    assert run(tmp_path, slump="dp")["step_amp_min_v"] == pytest.approx(0.5, abs=2e-3)
    assert run(tmp_path, slump=None)["step_amp_min_v"] == pytest.approx(0.66, abs=3e-3)


def test_restarts_in_each_phase(tmp_path):
    figures = run(tmp_path, restarts=(300 * NS, 700 * NS), done_drops=((400 * NS, 450 * NS),))
    assert figures["restarts_wake"] == 2
    assert figures["restarts_steps"] == 1
    assert figures["restarts"] == 3


def test_restart_count_pulse_and_fall_once():
    time = np.arange(0, 200 * NS, 10e-12)
    done = VDD * (pulse(time, 20 * NS, 300 * NS) - pulse(time, 101 * NS, 150 * NS))
    restart = VDD * pulse(time, 100 * NS, 102 * NS)
    assert restart_count(time, restart, done, VDD, 0, 200 * NS) == 1
    assert restart_count(time, np.zeros_like(time), done, VDD, 0, 200 * NS) == 1
    assert restart_count(time, restart, done, VDD, 0, 90 * NS) == 0
    # the first rise of done is the wake-up, not a restart
    assert restart_count(time, np.zeros_like(time), VDD * pulse(time, 20 * NS, 300 * NS), VDD,
                         0, 200 * NS) == 0


def test_step_dip_known_answer():
    time = np.arange(0, 60 * NS, 10e-12)
    level = np.where(time < 20 * NS, 0.8, 0.77) - bump(time, 20 * NS, 6e-3)
    centre, average = moving_average(time, level, 1 * NS)
    assert step_dip(centre, average, 20 * NS, 55 * NS) * 1e3 == pytest.approx(6.0, abs=0.2)


def test_moving_average_of_ramp():
    time = np.linspace(0, 10 * NS, 1001)
    centre, average = moving_average(time, 2 * time / NS, 1 * NS)
    assert centre[0] == pytest.approx(0.5 * NS)
    assert np.allclose(average, 2 * centre / NS)


# refused inputs

def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure_weak(tmp_path, VDD)


@pytest.mark.parametrize("drop", ["vtail", "restart", "band1", "vdsat_tail"])
def test_missing_vector(tmp_path, drop):
    time, nodes = weak_nodes()
    with pytest.raises(MeasureError, match=drop):
        measure_weak(write_weak(tmp_path, time, nodes, drop=drop), VDD)


def test_garbled_line(tmp_path):
    time, nodes = weak_nodes()
    path = write_weak(tmp_path, time, nodes) / "weak.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500][:40]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        measure_weak(tmp_path, VDD)


def test_steps_too_early(tmp_path):
    with pytest.raises(MeasureError, match="350 ns"):
        run(tmp_path, steps=(305 * NS, 365 * NS, 425 * NS))


def test_bit_stepping_one_way(tmp_path):
    with pytest.raises(MeasureError, match="band2 must step both ways"):
        run(tmp_path, one_way=2)


def test_not_code_seven(tmp_path):
    with pytest.raises(MeasureError, match="code 7"):
        run(tmp_path, late_bit=2)


def test_dead_tank_in_steady_window(tmp_path):
    with pytest.raises(MeasureError, match="dp"):
        run(tmp_path, swing=(0.0, 0.0))


def test_command_line(tmp_path, capsys):
    time, nodes = weak_nodes()
    write_weak(tmp_path, time, nodes)
    assert main(["weak", "--dir", str(tmp_path), "--vdd", str(VDD)], environment={}) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["amp_min_v"]) == pytest.approx(0.66, abs=2e-3)
    assert main(["weak", "--dir", str(tmp_path)], environment={}) == 1
