import csv
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "records" / "band_curves.py"
VDD = 1.62
NS = 1e-9
SEGMENT = 11 * NS
STEP = 4e-12
LEVELS = [0.3 * step for step in range(7)]


def frequency(code, level):
    # unequal in every code and level, falling with code and rising with vtune
    return (2.80 - 0.037 * code - 0.002 * code ** 2 + 0.21 * level - 0.03 * level ** 2) * 1e9


def schedule():
    rows = []
    for code in range(8):
        levels = LEVELS if code % 2 else LEVELS[::-1]
        rows += [(code, level, frequency(code, level)) for level in levels]
    return rows


def write_run(path, rows, drop=None, jump=None, rest=None, undriven=None):
    time = np.arange(0, SEGMENT * len(rows), STEP)
    index = np.minimum((time // SEGMENT).astype(int), len(rows) - 1)
    table = np.array(rows)
    code, level, hertz = (table[index, column] for column in range(3))
    if jump is not None:
        # a late frequency step in one window, as an unsettled point would show
        late = (index == jump) & (time % SEGMENT > SEGMENT - 4 * NS)
        hertz = np.where(late, hertz * 1.01, hertz)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(hertz[:-1] * STEP)))
    swing = np.full_like(time, 0.7)
    if rest is not None:
        # the tank at rest over part of one window, given in ns from the window's start
        window, begin, end = rest
        offset = time - window * SEGMENT
        swing[(offset >= begin * NS) & (offset < end * NS)] = 0.0
    code = code.astype(int)
    vectors = {
        "dp": VDD + swing * np.sin(phase), "dn": VDD - swing * np.sin(phase), "vtune_pin": level,
        "band0": VDD * (code % 2), "band1": VDD * ((code // 2) % 2), "band2": VDD * (code // 4),
        "drive": level, "driver_on": (index != undriven).astype(float),
    }
    if drop:
        del vectors[drop]
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *vectors]) + "\n")
        np.savetxt(handle, np.column_stack([time, *vectors.values()]), fmt="% .10e")


def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                          capture_output=True, text=True, timeout=300)


def curves(result):
    assert result.returncode == 0, result.stderr
    reader = csv.DictReader(result.stdout.splitlines())
    return {(int(row["code"]), float(row["vtune_v"])):
            (float(row["f_ghz"] or "nan"), float(row["drift_mhz"] or "nan"), row["status"])
            for row in reader}


@pytest.fixture(scope="module")
def clean_run(tmp_path_factory):
    path = tmp_path_factory.mktemp("bands") / "tune_bands.dat"
    write_run(path, schedule())
    return path


def test_every_point_known(clean_run):
    points = curves(run(clean_run))
    assert len(points) == 56
    for (code, level), (ghz, drift, status) in points.items():
        assert ghz == pytest.approx(frequency(code, level) * 1e-9, rel=2e-4), (code, level)
        assert abs(drift) < 0.5 and status == "settled"


def test_bit_order_and_slope(clean_run):
    points = curves(run(clean_run))
    # codes 1 and 4 trade places if band0 and band2 are read swapped
    assert points[(1, 0.9)][0] == pytest.approx(2.9257, rel=2e-4)
    assert points[(4, 0.9)][0] == pytest.approx(2.7847, rel=2e-4)
    assert points[(6, 1.8)][0] > points[(6, 0.0)][0]


def test_unsettled_point_is_flagged(tmp_path):
    rows = schedule()
    path = tmp_path / "tune_bands.dat"
    write_run(path, rows, jump=20)
    result = run(path)
    code, level, _ = rows[20]
    _, drift, status = curves(result)[(int(code), round(level, 1))]
    assert drift > 10 and status == "unsettled"
    assert f"code {int(code)} at {level:g} V unsettled" in result.stderr


def test_stopped_and_restarted_windows_are_kept(tmp_path):
    rows = schedule()
    path = tmp_path / "tune_bands.dat"
    code, level, hertz = rows[30]
    key = (int(code), round(level, 1))

    write_run(path, rows, rest=(30, 4, 11))
    ghz, _, status = curves(run(path))[key]
    assert np.isnan(ghz) and status == "stopped"

    write_run(path, rows, rest=(30, 2, 4))
    ghz, _, status = curves(run(path))[key]
    assert ghz == pytest.approx(hertz * 1e-9, rel=2e-4) and status == "restarted"

    # the first window starts in power-down
    write_run(path, rows, rest=(0, 0, 3))
    assert curves(run(path))[(0, 1.8)][2] == "settled"


def test_missing_and_garbled_input_fails(tmp_path):
    path = tmp_path / "tune_bands.dat"
    write_run(path, schedule(), drop="band2")
    result = run(path)
    assert result.returncode != 0 and "band2" in result.stderr

    write_run(path, schedule()[:-1])
    result = run(path)
    assert result.returncode != 0 and "no window for code 7 at 1.8 V" in result.stderr

    write_run(path, schedule())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert run(path).returncode != 0

    assert run(tmp_path / "absent.dat").returncode != 0


def test_window_listing_keeps_repeats_and_the_stand_in(tmp_path):
    rows = schedule()
    rows.insert(8, rows[7])
    path = tmp_path / "tune_bands.dat"
    write_run(path, rows, undriven=8)

    result = run(path)
    assert result.returncode != 0 and "driver off" in result.stderr

    listing = run(path, "--windows")
    assert listing.returncode == 0, listing.stderr
    windows = list(csv.DictReader(listing.stdout.splitlines()))
    assert len(windows) == 57
    assert [window["driven"] for window in windows[6:10]] == ["1", "1", "0", "1"]
    assert float(windows[8]["start_ns"]) == pytest.approx(88, abs=0.01)
    assert float(windows[8]["f_ghz"]) == pytest.approx(frequency(1, 0.0) * 1e-9, rel=2e-4)


def test_tune_choice_from_the_windows(tmp_path):
    # code 3 lies nearest 2.50 GHz at 0.9 V and covers 2.413 to 2.588 GHz
    bottoms = [2.52, 2.48, 2.44, 2.39, 2.37, 2.34, 2.31, 2.28]
    middles = [2.66, 2.62, 2.57, 2.505, 2.48, 2.45, 2.42, 2.39]
    tops = [2.85, 2.80, 2.76, 2.62, 2.60, 2.59, 2.58, 2.55]
    rows = [(code, 0.9, middles[code] * 1e9) for code in range(8)]
    rows += [(code, 0.0, bottoms[code] * 1e9) for code in reversed(range(8))]
    rows += [(code, 1.8, tops[code] * 1e9) for code in range(8)]
    rows += [(3, level, (2.39 + 0.1 * level) * 1e9) for level in (1.5, 1.2, 0.6, 0.3)]
    path = tmp_path / "tune.dat"
    write_run(path, rows, rest=(27, 4, 11))

    result = run(path, "--choose")
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert values["band"] == "3" and values["band_covers"] == "1"
    assert float(values["f_low_ghz"]) == pytest.approx(2.39, abs=2e-4)
    assert float(values["f_high_ghz"]) == pytest.approx(2.62, abs=2e-4)
    assert values["unsettled_windows"] == "1"

    # without a running window at 0 V in code 2 the choice is refused
    write_run(path, rows, rest=(13, 4, 11))
    result = run(path, "--choose")
    assert result.returncode != 0 and "code 2 at 0 V" in result.stderr
