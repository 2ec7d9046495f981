import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NETLIST = """* extracted
.subckt core dp tail g vtune varp vss
X0 dp g tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=4 w=5 l=0.15
X1 tail g dp vss sky130_fd_pr__nfet_01v8 ad=20 pd=40 as=1 ps=3 w=5 l=0.15
X2 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=0 ps=0 w=5 l=0.5
X3 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=0 ps=0 w=5 l=0.5
X4 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=0 ps=0 w=5 l=0.5
X5 vtune varp vtune vtune sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=0 ps=0 w=5 l=0.5
X6 dp varp sky130_fd_pr__cap_mim_m3_1 l=23 w=23
C0 dp vss 1.5e-14
.ends core
"""


def run(tmp_path, text):
    source = tmp_path / "in.spice"
    target = tmp_path / "out.spice"
    source.write_text(text)
    merge_fingers.main(source, target)
    return target.read_text().splitlines()


def devices(lines, model):
    return [line.split() for line in lines if model in line and line.startswith("XM")]


def test_pair_fingers_merge_with_turned_areas(tmp_path):
    lines = run(tmp_path, NETLIST)
    [pair] = devices(lines, "nfet")
    assert pair[1:5] == ["dp", "g", "tail", "vss"]
    sizes = dict(item.split("=") for item in pair[6:])
    assert float(sizes["w"]) == pytest.approx(10)
    assert sizes["nf"] == "2"
    # the second finger was written tail first, so its as is a drain area
    assert float(sizes["ad"]) == pytest.approx(2)
    assert float(sizes["as"]) == pytest.approx(22)


def test_varactors_regroup_two_fingers_a_unit(tmp_path):
    lines = run(tmp_path, NETLIST)
    units = devices(lines, "pfet")
    assert len(units) == 2
    for unit in units:
        sizes = dict(item.split("=") for item in unit[6:])
        assert float(sizes["w"]) == pytest.approx(10)
        assert sizes["nf"] == "2"


def test_capacitors_are_kept(tmp_path):
    lines = run(tmp_path, NETLIST)
    assert "X6 dp varp sky130_fd_pr__cap_mim_m3_1 l=23 w=23" in lines
    assert "C0 dp vss 1.5e-14" in lines
    assert lines[-1] == ".ends core"


def test_missing_size_fails(tmp_path):
    broken = NETLIST.replace("ad=1 pd=3 as=2 ps=4 ", "")
    with pytest.raises(merge_fingers.NetlistError, match="no ad"):
        run(tmp_path, broken)


def test_garbled_line_fails(tmp_path):
    broken = NETLIST.replace("C0 dp vss", "+ dp vss")
    with pytest.raises(merge_fingers.NetlistError, match="unexpected"):
        run(tmp_path, broken)


def test_empty_netlist_fails(tmp_path):
    with pytest.raises(merge_fingers.NetlistError):
        run(tmp_path, "* nothing here\n")


BANK = """* extracted
.subckt core bka bkb band vvar vss
X0 bka band bkb vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=0.15
X1 bkb band bka vss sky130_fd_pr__nfet_01v8 ad=2 pd=6 as=1 ps=5 w=4 l=0.15
X2 bka band bkb vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=3 ps=7 w=4 l=0.15
X3 bkb band bka vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=0.15
X4 bka band vvar vvar sky130_fd_pr__pfet_01v8 ad=0.55 pd=4 as=0.56 ps=4.1 w=1.68 l=0.3
X5 vvar band bkb vvar sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.1 as=0.55 ps=4 w=1.68 l=0.3
X6 bka band vss vss sky130_fd_pr__nfet_01v8 ad=2.6 pd=16.6 as=2.7 ps=16.7 w=8 l=0.15
X7 vss band bkb vss sky130_fd_pr__nfet_01v8 ad=2.7 pd=16.7 as=2.6 ps=16.6 w=8 l=0.15
.ends core
"""


def test_band_switch_is_one_device(tmp_path):
    lines = run(tmp_path, BANK)
    [switch] = [unit for unit in devices(lines, "nfet") if unit[6] == "w=16"]
    assert switch[1:5] == ["bka", "band", "bkb", "vss"]
    sizes = dict(item.split("=") for item in switch[6:])
    assert sizes["nf"] == "4"
    # x1 and x3 are written bkb first, so their ad is a bkb area
    assert float(sizes["ad"]) == pytest.approx(1 + 1 + 1 + 1)
    assert float(sizes["as"]) == pytest.approx(1 + 2 + 3 + 1)


def test_pull_devices_keep_one_finger(tmp_path):
    lines = run(tmp_path, BANK)
    pulls = [unit for unit in devices(lines, "pfet")]
    assert len(pulls) == 2
    for unit in pulls:
        sizes = dict(item.split("=") for item in unit[6:])
        assert (sizes["w"], sizes["l"], sizes["nf"]) == ("1.68", "0.3", "1")
    assert {unit[1] for unit in pulls} == {"bka", "vvar"}

    # the pull-downs share the switch's gate and length but not its nodes
    downs = [unit for unit in devices(lines, "nfet") if "vss" in unit[1:4]]
    assert sorted(unit[1:5] for unit in downs) == [["bka", "band", "vss", "vss"], ["vss", "band", "bkb", "vss"]]
    for unit in downs:
        assert "w=8" in unit and "nf=1" in unit
