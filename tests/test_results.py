import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import results  # noqa: E402


def fake_run(tmp_path, core_rows):
    (tmp_path / "signoff").mkdir()
    for name in ("rhoca.toml", "rhoca.limits.toml", "rhoca_core.toml", "rhoca_core.limits.toml", "pending"):
        (tmp_path / "signoff" / name).write_text((ROOT / "signoff" / name).read_text())
    for config, rows in (("rhoca", "row,where,value,unit,netlist\npower,tt,7.5,mW,layout\n"
                                   "amplitude,ss temp=-40 sample=1,0.80,V,layout\n"
                                   "amplitude,ss temp=85 sample=2,0.70,V,layout\n"),
                         ("rhoca_core", core_rows)):
        spec = tmp_path / "build" / "signoff" / config / "spec"
        spec.mkdir(parents=True)
        (spec / "values.csv").write_text(rows)
    return tmp_path


def test_values_land_in_their_corner_with_the_range_of_samples(tmp_path):
    root = fake_run(tmp_path, "row,where,value,unit,netlist\ncore_cap_balance,ff,0.04,%,layout\n")
    text = results.table(root, "abc")
    lines = text.splitlines()
    power = lines.index("   * - power")
    assert lines[power + 1:power + 6] == ["     - at most 12", "     - 7.5", "     - ", "     - ", "     - mW"]
    amplitude = lines.index("   * - amplitude")
    assert lines[amplitude + 3] == "     - 0.7 to 0.8"
    balance = lines.index("   * - core_cap_balance, rhoca_core")
    assert lines[balance + 4] == "     - 0.04"


@pytest.mark.parametrize("core_rows", [
    "row,where,value,unit,netlist\ncore_cap_balance,ff,garbled,%,layout\n",
    "row,where,value,unit,netlist\nno_such_row,ff,0.1,%,layout\n",
    "row,where,value,unit,netlist\ncore_cap_balance,nokit,0.1,%,layout\n",
    "",
])
def test_garbled_values_fail(tmp_path, core_rows):
    root = fake_run(tmp_path, core_rows)
    with pytest.raises(SystemExit):
        results.table(root, "abc")


def test_missing_values_fail(tmp_path):
    root = fake_run(tmp_path, "row,where,value,unit,netlist\n")
    (root / "build" / "signoff" / "rhoca" / "spec" / "values.csv").unlink()
    with pytest.raises(SystemExit):
        results.table(root, "abc")
