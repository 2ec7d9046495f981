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

# band ends in GHz: codes 3, 4 and 5 cover 2.413 to 2.588, code 3 the most evenly
BOTTOMS = {0: 2.52, 1: 2.48, 2: 2.44, 3: 2.39, 4: 2.37, 5: 2.34, 6: 2.31, 7: 2.28}
TOPS = {0: 2.85, 1: 2.80, 2: 2.76, 3: 2.62, 4: 2.60, 5: 2.59, 6: 2.58, 7: 2.55}
CURVE = {0.3: 2.41, 0.6: 2.43, 0.9: 2.46, 1.2: 2.52, 1.5: 2.60}


def ghz(table):
    return {code: value * 1e9 for code, value in table.items()}


# band choice

def test_choice_takes_the_most_balanced_covering_band():
    assert choose_band(ghz(BOTTOMS), ghz(TOPS)) == (3, True)


def test_choice_in_either_order_of_balance():
    bottoms, tops = ghz(BOTTOMS), ghz(TOPS)
    # code 2 made the more balanced one
    bottoms[2], tops[2] = 2.395e9, 2.615e9
    bottoms[3], tops[3] = 2.41e9, 2.75e9
    assert choose_band(bottoms, tops) == (2, True)
    bottoms[2], bottoms[3] = 2.41e9, 2.395e9
    tops[2], tops[3] = 2.75e9, 2.615e9
    assert choose_band(bottoms, tops) == (3, True)


def test_choice_falls_back_to_the_largest_smaller_margin():
    bottoms = {0: 2.50e9, 1: 2.45e9, 2: 2.42e9}
    tops = {0: 2.80e9, 1: 2.75e9, 2: 2.58e9}
    # code 1 misses 2.413 by 1.5 %, code 2 by 0.3 % at the low end and 0.3 % at the top
    assert choose_band(bottoms, tops) == (2, False)


# tuning gain at the locking point

def test_locking_gain_known_curve():
    lock, gain, ratio = locking_gain([1.8, 0.0, 0.9], [2.70e9, 2.40e9, 2.45e9])
    assert gain == pytest.approx(0.25e9 / 0.9, rel=1e-9)
    assert lock == pytest.approx(0.9 + 0.05e9 / (0.25e9 / 0.9), rel=1e-9)
    assert ratio == pytest.approx(5.0, rel=1e-9)


def test_locking_gain_refuses_a_fold_and_a_missed_target():
    with pytest.raises(MeasureError, match="not monotonic"):
        locking_gain([0.0, 0.9, 1.8], [2.40e9, 2.55e9, 2.52e9])
    with pytest.raises(MeasureError, match="outside"):
        locking_gain([0.0, 1.8], [2.51e9, 2.70e9])


# tune command on a made-up calibration run

def schedule(phase_code=3, standin_shift=0.001):
    """(code, vtune, driven, frequency) for every window of a calibration run"""
    rows = [(code, 0.0, True, BOTTOMS[code]) for code in reversed(range(8))]
    rows += [(code, 1.8, True, TOPS[code]) for code in range(8)]
    for level, frequency in sorted(CURVE.items(), reverse=True):
        rows.append((phase_code, level, True, frequency))
        if level == 0.9:
            rows.append((phase_code, level, False, frequency * (1 + standin_shift)))
    bottom = BOTTOMS[phase_code]
    rows += [(phase_code, 0.0, True, bottom), (phase_code, 0.0, False, bottom * (1 - standin_shift))]
    return rows


def write_run(path, rows, segment=SEGMENT, drop=None, creep=None, restart=(), bias=None,
              sink=None):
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
        "dp": VDD + amplitude * np.sin(phase), "dn": VDD - amplitude * np.sin(phase),
        "vtune_pin": level,
        "band0": VDD * (code % 2), "band1": VDD * ((code // 2) % 2), "band2": VDD * (code // 4),
        "drive": level, "driver_on": driven,
        "done": np.full_like(time, VDD), "restart": pulse, "vbias": vbias,
        "vref": np.full_like(time, 0.55),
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
    assert values["band"] == 3
    assert values["band_covers"] == 1
    assert values["f_low_ghz"] == pytest.approx(2.39, rel=2e-4)
    assert values["f_high_ghz"] == pytest.approx(2.62, rel=2e-4)
    assert values["f_code6_low_ghz"] == pytest.approx(2.31, rel=2e-4)
    assert values["f_code6_high_ghz"] == pytest.approx(2.58, rel=2e-4)
    # code 3 topping 2.62 against code 2 bottoming at 2.44 is the narrowest overlap
    assert values["overlap_min_pct"] == pytest.approx(100 * (2.62 - 2.44) / 2.44, rel=1e-3)
    assert values["lowest_range_less_step_pct"] == pytest.approx(
        100 * (2.55 / 2.28 - 2.31 / 2.28), rel=1e-3)
    # 2.5 GHz lies between 0.9 V (2.46) and 1.2 V (2.52)
    assert values["kvco_lock_mhz_per_v"] == pytest.approx(200, rel=2e-3)
    assert values["vtune_lock_v"] == pytest.approx(0.9 + 0.04 / 0.2, rel=2e-3)
    # 1.2 to 1.5 V against 0 to 0.3 V
    assert values["kvco_ratio"] == pytest.approx(0.08 / 0.02, rel=5e-3)
    assert values["standin_dev_0v0_pct"] == pytest.approx(-0.1, abs=2e-3)
    assert values["standin_dev_0v9_pct"] == pytest.approx(0.1, abs=2e-3)
    assert values["standin_dev_pct"] == pytest.approx(0.1, abs=2e-3)


def test_tune_command_refuses_a_curve_in_another_band(tmp_path):
    write_run(tmp_path / "tune.dat", schedule(phase_code=4))
    result = command(tmp_path)
    assert result.returncode != 0
    assert "chooses code 3" in result.stderr


def test_tune_command_refuses_missing_and_short_windows(tmp_path):
    write_run(tmp_path / "tune.dat", schedule(), drop="driver_on")
    result = command(tmp_path)
    assert result.returncode != 0 and "driver_on" in result.stderr
    write_run(tmp_path / "tune.dat", schedule(), segment=8 * NS)
    result = command(tmp_path)
    assert result.returncode != 0 and "lasts only" in result.stderr
    (tmp_path / "tune.dat").write_text("time dp\n0 1\n")
    assert command(tmp_path).returncode != 0


def test_tune_command_when_no_band_covers(tmp_path):
    shift = 0.3
    rows = [(code, level, driven, frequency + shift)
            for code, level, driven, frequency in schedule(phase_code=7)]
    write_run(tmp_path / "tune.dat", rows)
    values = figures(command(tmp_path))
    # every bottom end lies above 2.413 GHz, code 7 misses it by the least
    assert values["band"] == 7
    assert values["band_covers"] == 0
    assert values["f_low_ghz"] == pytest.approx(2.28 + shift, rel=2e-4)
    assert "kvco_ratio" not in values


@pytest.mark.parametrize("level, accepted", [(1.2, True), (0.0, False)])
def test_tune_command_drift_bounds(tmp_path, level, accepted):
    rows = schedule()
    number = next(k for k, row in enumerate(rows[16:], start=16) if row[1] == level and row[2])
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


def test_tune_command_drops_a_window_with_a_restart(tmp_path):
    rows = schedule(phase_code=4)
    write_run(tmp_path / "tune.dat", rows, restart=[search_row(rows, 3, 0.0)])
    values = figures(command(tmp_path))
    # code 3, the most balanced, no longer holds its low end, so code 4 is chosen
    assert values["band"] == 4
    assert values["restarts"] == 1
    assert values["windows_missed"] == 1
    assert values["bands_held"] == 7
    assert "f_code3_low_ghz" not in values
    assert values["f_code3_high_ghz"] == pytest.approx(2.62, rel=2e-4)
    assert values["f_low_ghz"] == pytest.approx(2.37, rel=2e-4)
    assert "overlap_min_pct" not in values
    assert "lowest_range_less_step_pct" not in values


@pytest.mark.parametrize("offset, counted", [(0.005, True), (-0.005, True), (0.009, False),
                                             (-0.015, False)])
def test_tune_command_bias_bound(tmp_path, offset, counted):
    rows = schedule(phase_code=3 if counted else 4)
    # vbias sits 2 mV over vref throughout
    write_run(tmp_path / "tune.dat", rows, bias=(search_row(rows, 3, 0.0), offset))
    values = figures(command(tmp_path))
    assert values["band"] == (3 if counted else 4)
    assert values["windows_missed"] == (0 if counted else 1)


def test_tune_command_keeps_no_band_figure_after_a_restart_in_the_band(tmp_path):
    rows = schedule()
    curve_row = next(k for k, row in enumerate(rows) if row[:3] == (3, 0.6, True))
    write_run(tmp_path / "tune.dat", rows, restart=[curve_row])
    values = figures(command(tmp_path))
    assert values["band"] == 3
    assert values["band_windows_missed"] == 1
    for name in ("f_low_ghz", "f_high_ghz", "kvco_ratio", "standin_dev_pct"):
        assert name not in values
    assert values["overlap_min_pct"] == pytest.approx(100 * (2.62 - 2.44) / 2.44, rel=1e-3)


def test_tune_command_fails_when_no_band_holds(tmp_path):
    rows = schedule()
    write_run(tmp_path / "tune.dat", rows,
              restart=[search_row(rows, code, 0.0) for code in range(8)])
    result = command(tmp_path)
    assert result.returncode != 0
    assert "no code held" in result.stderr


@pytest.mark.parametrize("share, counted", [(0.005, True), (-0.005, True), (0.015, False),
                                            (-0.015, False)])
def test_tune_command_swing_drift(tmp_path, share, counted):
    rows = schedule(phase_code=3 if counted else 4)
    write_run(tmp_path / "tune.dat", rows, sink=(search_row(rows, 3, 0.0), share))
    values = figures(command(tmp_path))
    assert values["band"] == (3 if counted else 4)
    assert values["windows_missed"] == (0 if counted else 1)


def test_tune_command_drops_a_window_with_done_low(tmp_path):
    rows = schedule(phase_code=4)
    path = tmp_path / "tune.dat"
    write_run(path, rows)
    lines = path.read_text().splitlines()
    names = lines[0].split()
    column = names.index("done")
    number = search_row(rows, 3, 0.0)
    # done low over the last 2 ns of code 3's window at 0 V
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
