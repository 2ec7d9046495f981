"""Regroup the fingers of Magic's flat extraction of rhoca_core into the schematic's devices.

Magic writes every finger as its own MOS instance, about 400 of them, which makes each
whole-circuit transient three times slower than the schematic. The nfets that share their
gate, bulk and source-drain pair are one device in the schematic and are merged back into
one instance with nf fingers. The varactor pfets are regrouped two fingers at a time, as the
schematic's 10/0.5 units, because the kit model's body resistance is per instance and one
wide varactor would lose its quality factor. Every capacitor and resistor is kept as written.
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MERGED = "sky130_fd_pr__nfet_01v8"
UNITS = {"sky130_fd_pr__pfet_01v8": 2}
AREAS = ("ad", "as", "pd", "ps")
SIZE = re.compile(r"^([a-z]+)=([-+0-9.eE]+)(k|u|n|p|f|m|meg)?$")
SCALE = {None: 1.0, "k": 1e3, "meg": 1e6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def parse_device(line, number):
    fields = line.split()
    nets = fields[1:5]
    model = fields[5]
    sizes = {}
    for item in fields[6:]:
        match = SIZE.match(item.lower())
        if not match:
            raise NetlistError(f"line {number}: can't read '{item}'")
        sizes[match.group(1)] = float(match.group(2)) * SCALE[match.group(3)]
    for key in ("w", "l") + AREAS:
        if key not in sizes:
            raise NetlistError(f"line {number}: {fields[0]} has no {key}")
    return nets, model, sizes


def oriented(nets, sizes, drain):
    # a finger written source first is turned round, with its areas
    if nets[0] == drain:
        return sizes
    turned = dict(sizes)
    turned["ad"], turned["as"] = sizes["as"], sizes["ad"]
    turned["pd"], turned["ps"] = sizes["ps"], sizes["pd"]
    return turned


def regroup(lines):
    header, devices, others = [], OrderedDict(), []
    inside = False
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        lower = text.lower()
        if lower.startswith(".subckt"):
            inside = True
            header.append(text)
            continue
        if lower.startswith(".ends"):
            inside = False
            continue
        if not inside:
            header.append(text)
            continue
        if not text or text.startswith("*"):
            continue
        fields = text.split()
        if len(fields) >= 6 and fields[5] in (MERGED, *UNITS):
            nets, model, sizes = parse_device(text, number)
            drain, gate, source, bulk = nets
            key = (model, round(sizes["l"], 6), gate, bulk, frozenset((drain, source)))
            devices.setdefault(key, []).append((nets, sizes))
        elif fields[0][0] in "xXcCrR":
            others.append(text)
        else:
            raise NetlistError(f"line {number}: unexpected '{text}'")

    if not any(line.lower().startswith(".subckt") for line in header):
        raise NetlistError("no .subckt in the netlist")
    if not devices:
        raise NetlistError("no MOS fingers to regroup")

    written = []
    for (model, _, gate, bulk, _), fingers in devices.items():
        drain, source = fingers[0][0][0], fingers[0][0][2]
        size = len(fingers) if model == MERGED else UNITS[model]
        for start in range(0, len(fingers), size):
            group = fingers[start:start + size]
            total = {key: 0.0 for key in ("w",) + AREAS}
            for nets, sizes in group:
                turned = oriented(nets, sizes, drain)
                for key in total:
                    total[key] += turned[key]
            length = group[0][1]["l"]
            written.append(
                f"{drain} {gate} {source} {bulk} {model} w={total['w']:.6g} l={length:.6g} "
                f"nf={len(group)} ad={total['ad']:.6g} as={total['as']:.6g} "
                f"pd={total['pd']:.6g} ps={total['ps']:.6g}")
    return header, written, others


def main(source, target):
    lines = Path(source).read_text().splitlines()
    header, devices, others = regroup(lines)
    out = [line for line in header if line]
    out += [f"XM{index} {device}" for index, device in enumerate(devices)]
    out += others
    name = next(line.split()[1] for line in header if line.lower().startswith(".subckt"))
    out.append(f".ends {name}")
    Path(target).write_text("\n".join(out) + "\n")
    print(f"{source}: {len(devices)} MOS instances written to {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED OUT")
    try:
        main(sys.argv[1], sys.argv[2])
    except (NetlistError, OSError) as error:
        sys.exit(f"merge_fingers: {error}")
