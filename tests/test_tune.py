import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rhoca_measure import MeasureError, choose_band, locking_gain

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
NS = 1e-9
SEGMENT = 12 * NS
GRAY = (0, 1, 3, 2, 6, 7, 5, 4)

# band frequencies in GHz at vtune 0, 0.9 and 1.8 V: code 5 lies nearest 2.50 GHz at 0.9 V
BOTTOMS = {0: 2.52, 1: 2.48, 2: 2.45, 3: 2.42, 4: 2.39, 5: 2.36, 6: 2.33, 7: 2.30}
MIDDLES = {0: 2.66, 1: 2.62, 2: 2.585, 3: 2.55, 4: 2.515, 5: 2.49, 6: 2.46, 7: 2.43}
TOPS = {0: 2.80, 1: 2.76, 2: 2.72, 3: 2.68, 4: 2.64, 5: 2.60, 6: 2.57, 7: 2.54}

# code 5's inner points: steeper from 0 to 0.2 V and flatter from 1.6 to 1.8 V than anywhere
# inside, so a ratio that took in the ends would read 4 instead of 1.25
CURVE = {0.2: 2.40, 0.55: 2.44, 0.9: 2.49, 1.25: 2.54, 1.6: 2.59}


def ghz(table):
    return {code: value * 1e9 for code, value in table.items()}


# band choice

def test_choice_takes_the_code_nearest_the_target_at_mid_tune():
    assert choose_band(ghz(MIDDLES)) == 5


def test_choice_in_either_order_and_either_side():
    middles = ghz(MIDDLES)
    middles[4], middles[5] = 2.507e9, 2.49e9
    assert choose_band(middles) == 4
    middles[4], middles[5] = 2.49e9, 2.507e9
    assert choose_band(middles) == 5
    # 6 MHz under the target against 7 MHz over it, and the reverse
    middles[4], middles[5] = 2.507e9, 2.494e9
    assert choose_band(middles) == 5
    middles[4], middles[5] = 2.506e9, 2.493e9
    assert choose_band(middles) == 4


def test_choice_needs_a_code():
    with pytest.raises(MeasureError, match="no code held"):
        choose_band({})


# tuning gain at the locking point

def test_locking_gain_known_curve():
    levels = [1.8, 0.0, 0.9, 0.2, 1.6]
    frequencies = [2.62e9, 2.30e9, 2.45e9, 2.40e9, 2.60e9]
    lock, gain, ratio = locking_gain(levels, frequencies)
    # 0.9 to 1.6 V carries 2.5 GHz with 150/0.7 MHz/V, against 50/0.7 from 0.2 to 0.9 V
    assert gain == pytest.approx(0.15e9 / 0.7, rel=1e-9)
    assert lock == pytest.approx(0.9 + 0.05e9 / (0.15e9 / 0.7), rel=1e-9)
    assert ratio == pytest.approx(3.0, rel=1e-9)


def test_locking_gain_refuses_a_fold_a_missed_target_and_a_short_span():
    with pytest.raises(MeasureError, match="not monotonic"):
        locking_gain([0.0, 0.9, 1.8], [2.40e9, 2.55e9, 2.52e9])
    with pytest.raises(MeasureError, match="outside"):
        locking_gain([0.0, 1.8], [2.51e9, 2.70e9])
    with pytest.raises(MeasureError, match="fewer than two segments"):
        locking_gain([0.0, 0.9, 1.8], [2.40e9, 2.45e9, 2.70e9])


# tune command on a made-up calibration run

def schedule(phase_code=5, standin_shift=0.001):
    """(code, vtune, driven, frequency) for every window of a calibration run"""
    rows = [(code, 0.9, True, MIDDLES[code]) for code in GRAY]
    rows += [(code, 0.0, True, BOTTOMS[code]) for code in reversed(GRAY)]
    rows += [(code, 1.8, True, TOPS[code]) for code in GRAY]
    curve = dict(CURVE) if phase_code == 5 else {
        level: BOTTOMS[phase_code] + (TOPS[phase_code] - BOTTOMS[phase_code]) * level / 1.8
        for level in CURVE}
    for level, frequency in sorted(curve.items(), reverse=True):
        rows.append((phase_code, level, True, frequency))
        if level == 0.9:
            rows.append((phase_code, level, False, frequency * (1 + standin_shift)))
    bottom = BOTTOMS[phase_code]
    rows += [(phase_code, 0.0, True, bottom), (phase_code, 0.0, False, bottom * (1 - standin_shift))]
    return rows


def write_run(path, rows, segment=SEGMENT, drop=None, creep=None, restart=(), bias=None,
              sink=None, tail_level=0.25, dn_share=1.0):
    """restart: segments with a restart pulse at their middle; bias: (segment, offset in V) held
    on vbias over that segment's second half; sink: (segment, share) by which the swing falls
    over that segment's last 5 ns"""
    step = 2e-12
    time = np.arange(0, segment * len(rows), step)
    index = np.minimum((time // segment).astype(int), len(rows) - 1)
    table = np.array([(code, level, driven, frequency * 1e9) for code, level, driven, frequency in rows])
    code, level, driven, frequency = (table[index, column] for column in range(4))
    if creep:
        # a linear drift in Hz/s over the whole of one segment
        number, rate = creep
        inside = index == number
        frequency = frequency + inside * rate * (time - number * segment)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(frequency[:-1] * step)))
    into = time - index * segment
    pulse = np.zeros_like(time)
    for number in restart:
        pulse[(index == number) & (np.abs(into - segment / 2) < 0.5 * NS)] = VDD
    vbias = np.full_like(time, 0.552)
    if bias:
        number, offset = bias
        vbias[(index == number) & (into > segment / 2)] += offset
    amplitude = np.full_like(time, 0.7)
    if sink:
        number, share = sink
        amplitude[(index == number) & (into > segment - 5 * NS)] *= 1 - share
    vectors = {
        "dp": VDD + amplitude * np.sin(phase), "dn": VDD - dn_share * amplitude * np.sin(phase),
        "vtune_pin": level,
        "band0": VDD * (code % 2), "band1": VDD * ((code // 2) % 2), "band2": VDD * (code // 4),
        "drive": level, "driver_on": driven,
        "done": np.full_like(time, VDD), "restart": pulse, "vbias": vbias,
        "vref": np.full_like(time, 0.55),
        "tail": tail_level + 0.02 * np.sin(2 * phase), "vdsat_tail": np.full_like(time, 0.15),
    }
    if drop:
        del vectors[drop]
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *vectors]) + "\n")
        np.savetxt(handle, np.column_stack([time, *vectors.values()]), fmt="% .10e")


def command(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "-m", "rhoca_measure", "tune"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"([a-z0-9_]+) = (-?\d+(?:\.\d+)?)", line)
        assert match, line
        values[match.group(1)] = float(match.group(2))
    return values


def test_tune_command(tmp_path):
    write_run(tmp_path / "tune.dat", schedule())
    values = figures(command(tmp_path))
    assert values["band"] == 5
    assert values["band_covers"] == 1
    assert values["f_low_ghz"] == pytest.approx(2.36, rel=2e-4)
    assert values["f_high_ghz"] == pytest.approx(2.60, rel=2e-4)
    assert values["f_code6_low_ghz"] == pytest.approx(2.33, rel=2e-4)
    assert values["f_code6_mid_ghz"] == pytest.approx(2.46, rel=2e-4)
    assert values["f_code6_high_ghz"] == pytest.approx(2.57, rel=2e-4)
    # code 5 topping 2.60 against code 4 bottoming at 2.39 is the narrowest overlap
    assert values["overlap_min_pct"] == pytest.approx(100 * (2.60 - 2.39) / 2.39, rel=1e-3)
    assert values["lowest_range_less_step_pct"] == pytest.approx(
        100 * (2.54 / 2.30 - 2.33 / 2.30), rel=1e-3)
    # 2.5 GHz lies between 0.9 V (2.49) and 1.25 V (2.54)
    assert values["kvco_lock_mhz_per_v"] == pytest.approx(50 / 0.35, rel=2e-3)
    assert values["vtune_lock_v"] == pytest.approx(0.9 + 0.01 / (0.05 / 0.35), rel=2e-3)
    # 0.05 GHz against 0.04 GHz per 0.35 V, the ends left out
    assert values["kvco_ratio"] == pytest.approx(1.25, rel=5e-3)
    assert values["standin_dev_0v0_pct"] == pytest.approx(-0.1, abs=2e-3)
    assert values["standin_dev_0v9_pct"] == pytest.approx(0.1, abs=2e-3)
    assert values["standin_dev_pct"] == pytest.approx(0.1, abs=2e-3)
    # tail at 0.25 V with 20 mV of 2f0 ripple over a 0.15 V vdsat
    assert values["low_headroom_v"] == pytest.approx(0.08, abs=1e-3)
    assert values["low_swing_v"] == pytest.approx(0.7, rel=1e-3)


@pytest.mark.parametrize("share", [0.9, 1.1])
def test_tune_command_takes_the_smaller_drain(tmp_path, share):
    write_run(tmp_path / "tune.dat", schedule(), dn_share=share)
    values = figures(command(tmp_path))
    assert values["low_swing_v"] == pytest.approx(0.7 * min(1.0, share), rel=1e-3)


def test_tune_command_refuses_a_curve_in_another_band(tmp_path):
    write_run(tmp_path / "tune.dat", schedule(phase_code=4))
    result = command(tmp_path)
    assert result.returncode != 0
    assert "chooses code 5" in result.stderr


def test_tune_command_refuses_missing_and_short_windows(tmp_path):
    for column in ("driver_on", "vdsat_tail"):
        write_run(tmp_path / "tune.dat", schedule(), drop=column)
        result = command(tmp_path)
        assert result.returncode != 0 and column in result.stderr
    write_run(tmp_path / "tune.dat", schedule(), segment=8 * NS)
    result = command(tmp_path)
    assert result.returncode != 0 and "lasts only" in result.stderr
    (tmp_path / "tune.dat").write_text("time dp\n0 1\n")
    assert command(tmp_path).returncode != 0


def test_tune_command_when_the_chosen_band_misses(tmp_path):
    shift = 0.3
    rows = [(code, level, driven, frequency + shift)
            for code, level, driven, frequency in schedule(phase_code=7)]
    write_run(tmp_path / "tune.dat", rows)
    values = figures(command(tmp_path))
    # every code lies above 2.50 GHz at 0.9 V, code 7 the least
    assert values["band"] == 7
    assert values["band_covers"] == 0
    assert values["f_low_ghz"] == pytest.approx(2.30 + shift, rel=2e-4)
    assert "kvco_ratio" not in values


@pytest.mark.parametrize("level, accepted", [(1.25, True), (0.0, False)])
def test_tune_command_drift_bounds(tmp_path, level, accepted):
    rows = schedule()
    number = next(k for k, row in enumerate(rows[24:], start=24) if row[1] == level and row[2])
    # 2 MHz per 5 ns: inside the inner points' bound, outside the band ends'
    write_run(tmp_path / "tune.dat", rows, creep=(number, 2e6 / 5e-9))
    result = command(tmp_path)
    values = figures(result)
    assert values["band_windows_missed"] == (0 if accepted else 1)
    assert ("f_low_ghz" in values) == accepted
    if not accepted:
        assert "not settled" in result.stderr


# windows that do not count

def search_row(rows, code, level):
    return next(k for k, row in enumerate(rows) if row[:3] == (code, level, True))


def test_tune_command_drops_a_search_window_with_a_restart(tmp_path):
    rows = schedule(phase_code=4)
    write_run(tmp_path / "tune.dat", rows, restart=[search_row(rows, 5, 0.9)])
    values = figures(command(tmp_path))
    # code 5 no longer counts at mid tune, so code 4 (15 MHz off) wins over code 6 (40 MHz)
    assert values["band"] == 4
    assert values["restarts"] == 1
    assert values["windows_missed"] == 1
    assert values["bands_held"] == 8
    assert "f_code5_mid_ghz" not in values
    assert values["f_low_ghz"] == pytest.approx(2.39, rel=2e-4)


def test_tune_command_drops_an_end_with_a_restart(tmp_path):
    rows = schedule()
    write_run(tmp_path / "tune.dat", rows, restart=[search_row(rows, 3, 0.0)])
    values = figures(command(tmp_path))
    assert values["band"] == 5
    assert values["bands_held"] == 7
    assert "f_code3_low_ghz" not in values
    assert values["f_code3_high_ghz"] == pytest.approx(2.68, rel=2e-4)
    assert values["f_low_ghz"] == pytest.approx(2.36, rel=2e-4)
    assert "overlap_min_pct" not in values
    assert "lowest_range_less_step_pct" not in values


@pytest.mark.parametrize("offset, counted", [(0.005, True), (-0.005, True), (0.009, False),
                                             (-0.015, False)])
def test_tune_command_bias_bound(tmp_path, offset, counted):
    rows = schedule(phase_code=5 if counted else 4)
    # vbias sits 2 mV over vref throughout
    write_run(tmp_path / "tune.dat", rows, bias=(search_row(rows, 5, 0.9), offset))
    values = figures(command(tmp_path))
    assert values["band"] == (5 if counted else 4)
    assert values["windows_missed"] == (0 if counted else 1)


def test_tune_command_keeps_no_band_figure_after_a_restart_in_the_band(tmp_path):
    rows = schedule()
    curve_row = next(k for k, row in enumerate(rows) if row[:3] == (5, 1.25, True))
    write_run(tmp_path / "tune.dat", rows, restart=[curve_row])
    values = figures(command(tmp_path))
    assert values["band"] == 5
    assert values["band_windows_missed"] == 1
    for name in ("f_low_ghz", "f_high_ghz", "kvco_ratio", "standin_dev_pct"):
        assert name not in values
    assert values["overlap_min_pct"] == pytest.approx(100 * (2.60 - 2.39) / 2.39, rel=1e-3)


def test_tune_command_fails_when_no_band_holds(tmp_path):
    rows = schedule()
    write_run(tmp_path / "tune.dat", rows,
              restart=[search_row(rows, code, 0.9) for code in range(8)])
    result = command(tmp_path)
    assert result.returncode != 0
    assert "no code held" in result.stderr


@pytest.mark.parametrize("share, counted", [(0.005, True), (-0.005, True), (0.015, False),
                                            (-0.015, False)])
def test_tune_command_swing_drift(tmp_path, share, counted):
    rows = schedule(phase_code=5 if counted else 4)
    write_run(tmp_path / "tune.dat", rows, sink=(search_row(rows, 5, 0.9), share))
    values = figures(command(tmp_path))
    assert values["band"] == (5 if counted else 4)
    assert values["windows_missed"] == (0 if counted else 1)


def test_tune_command_drops_a_window_with_done_low(tmp_path):
    rows = schedule(phase_code=4)
    path = tmp_path / "tune.dat"
    write_run(path, rows)
    lines = path.read_text().splitlines()
    names = lines[0].split()
    column = names.index("done")
    number = search_row(rows, 5, 0.9)
    # done low over the last 2 ns of code 5's window at mid tune
    kept = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        time = float(fields[0])
        if number * SEGMENT + SEGMENT - 2 * NS < time < (number + 1) * SEGMENT:
            fields[column] = "0"
        kept.append(" ".join(fields))
    path.write_text("\n".join(kept) + "\n")
    values = figures(command(tmp_path))
    assert values["band"] == 4
    assert values["windows_missed"] == 1
    assert values["restarts"] == 0
