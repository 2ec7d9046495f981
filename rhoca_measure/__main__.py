import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .benches import (
    measure_core,
    measure_osc,
    measure_pd,
    measure_pn,
    measure_push,
    measure_restart,
    measure_wake,
)
from .ripple import measure_ripple
from .tune import measure_tune
from .waveform import MeasureError
from .vstep import measure_vstep
from .weak import measure_weak

BENCHES = ("osc", "tune", "wake", "push", "pd", "pn", "restart", "core", "ripple", "weak", "vstep")
SUPPLIED = ("osc", "tune", "wake", "pd", "restart", "weak", "vstep")


def format_figure(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    # the added zero turns -0.0 into 0.0
    return np.format_float_positional(
        float(value) + 0.0, precision=7, unique=False, fractional=False, trim="-")


def _supply(option, environment):
    if option is not None:
        vdd = option
    else:
        text = environment.get("SIGNOFF_VDD")
        if text is None:
            raise MeasureError("SIGNOFF_VDD is not set and --vdd was not given")
        try:
            vdd = float(text)
        except ValueError:
            raise MeasureError(f"SIGNOFF_VDD '{text}' is not a number")
    if not vdd > 0:
        raise MeasureError(f"supply {vdd} V is not positive")
    return vdd


def _ripple_frequency(option, environment):
    if option is not None:
        return option
    text = environment.get("SIGNOFF_FR")
    if text is None:
        raise MeasureError("SIGNOFF_FR is not set and --fr was not given")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_FR '{text}' is not a number")


def measure(bench, directory, vdd=None, ripple=None):
    if bench == "osc":
        return measure_osc(directory, vdd)
    if bench == "tune":
        return measure_tune(directory, vdd)
    if bench == "wake":
        return measure_wake(directory, vdd)
    if bench == "push":
        return measure_push(directory)
    if bench == "pn":
        return measure_pn(directory)
    if bench == "pd":
        return measure_pd(directory, vdd)
    if bench == "restart":
        return measure_restart(directory, vdd)
    if bench == "ripple":
        return measure_ripple(directory, ripple)
    if bench == "weak":
        return measure_weak(directory, vdd)
    if bench == "vstep":
        return measure_vstep(directory, vdd)
    return measure_core(directory)


def main(argv=None, environment=None):
    environment = os.environ if environment is None else environment
    parser = argparse.ArgumentParser(
        prog="python3 -m rhoca_measure",
        description="Print the sign-off figures of one RHOCA testbench run "
        "from its ngspice wrdata files.")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--dir", type=Path, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument(
        "--vdd", type=float, help="supply for the vdd/2 thresholds (default $SIGNOFF_VDD)")
    parser.add_argument(
        "--fr", type=float, help="supply ripple frequency in Hz (ripple only, default $SIGNOFF_FR)")
    args = parser.parse_args(argv)
    if args.fr is not None and args.bench != "ripple":
        parser.error("--fr is accepted for ripple only")

    label = f"rhoca_measure {args.bench}"
    if environment.get("SIGNOFF_CORNER"):
        label += f" ({environment['SIGNOFF_CORNER']})"

    try:
        directory = args.dir
        if directory is None:
            if not environment.get("SIGNOFF_DIR"):
                raise MeasureError("SIGNOFF_DIR is not set and --dir was not given")
            directory = Path(environment["SIGNOFF_DIR"])
        if not directory.is_dir():
            raise MeasureError(f"run folder {directory} does not exist")
        vdd = _supply(args.vdd, environment) if args.bench in SUPPLIED else None
        ripple = _ripple_frequency(args.fr, environment) if args.bench == "ripple" else None

        figures = measure(args.bench, directory, vdd, ripple)
        lines = [f"{name} = {format_figure(name, value)}" for name, value in figures.items()]
    except MeasureError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
