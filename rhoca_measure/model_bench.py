import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .benches import measure_osc, measure_pd
from .describing import (
    balance_amplitude,
    drain_admittance,
    inductor_conductance,
    tank_frequency,
)
from .measures import crossings, edges
from .waveform import MeasureError, read_wrdata

TUNES = [round(0.3 * index, 1) for index in range(7)]
AMPLITUDES = [0.55, 0.7, 0.85, 1.0, 1.15]
START_AMPLITUDES = [0.05, 0.3, 0.6, 0.9]
BUFFER_AMPLITUDES = [0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.8]
MID_TUNE = 0.9
CODES = list(range(8))
FIRST_GUESS = 2.5e9
SUPPLY_STEP = 0.05
BUFFER_PERIODS = 5

# the fundamental is taken over 10 ns, 2000 steps of 5 ps. The drive frequency is a whole
# number of periods in that window, because the integration error of 5 ps steps beats with the
# period and only cancels over the whole window (0.5 % over five periods, 0.05 % over 10 ns).
# The core's capacitance falls by 4 fF per 100 MHz of drive, so the 100 MHz grid costs
# at most 0.06 % of frequency.
DRIVE_STEP = 5e-12
DRIVE_WINDOW = 10e-9
DRIVE_SETTLE = 12e-9
BUFFER_STOP = 12e-9
SEQUENCE_CLOCK_STOP = 130e-9
SEQUENCE_STOP = 170e-9

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
BENCH_DIR = Path("benches/model")
BAND_FILE = Path("benches/lib/band.spice")


class BenchError(Exception):
    pass


def spice_number(text):
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
                "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise BenchError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * suffixes.get(match.group(2), 1.0)


def wiring_capacitance(top_netlist, drain):
    """Capacitors from one drain to vss in the top level, the wiring estimate on that drain."""
    total = 0.0
    inside = False
    for line in Path(top_netlist).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "rhoca"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("c") and len(words) >= 4:
            if {words[1], words[2]} == {drain, "vss"}:
                total += spice_number(words[3])
    return total


def nominal_band(text):
    """Band code of the .param band0, band1 and band2 bits in a SPICE file's text."""
    bits = {}
    for line in text.splitlines():
        words = line.split(None, 1)
        if not words or words[0].lower() != ".param" or len(words) < 2:
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", words[1]):
            if name.lower() in bits:
                raise BenchError(f"band bit {name} is set twice")
            bits[name.lower()] = value
    code = 0
    for index in range(3):
        value = bits.get(f"band{index}")
        if value not in ("0", "1"):
            raise BenchError(f"band{index} is {value!r}, 0 or 1 expected")
        code += int(value) << index
    return code


def band_admittance(points, nominal):
    """Capacitance and conductance per drain of each code less those of the nominal code."""
    if nominal not in points:
        raise BenchError(f"no drive point in the nominal band {nominal}")
    missing = [code for code in CODES if code not in points]
    if missing:
        raise BenchError(f"no drive point in band {' '.join(str(code) for code in missing)}")
    c_nominal, g_nominal = points[nominal][:2]
    return {code: (points[code][0] - c_nominal, points[code][1] - g_nominal) for code in CODES}


class Runner:
    def __init__(self, directory, header, netlist, root):
        self.directory = Path(directory)
        self.header = header
        self.netlist = netlist
        self.root = Path(root).resolve()
        (self.directory / ".spiceinit").write_text(SPICEINIT)

    def deck(self, name, **values):
        text = (self.root / BENCH_DIR / name).read_text()
        values.update(HEADER=self.header, NETLIST=self.netlist, ROOT=str(self.root))
        for key, value in values.items():
            text = text.replace(f"@{key}@", str(value))
        leftover = re.findall(r"@[A-Z_]+@", text)
        if leftover:
            raise BenchError(f"{name}: placeholders {' '.join(sorted(set(leftover)))} not filled")
        return text

    def localise(self, bench):
        """A project bench with its includes pointed at this run's cells and the top level."""
        lines = (self.root / "benches" / bench).read_text().splitlines()
        out = [lines[0], f".include {self.header}", f".include {self.netlist}"]
        for line in lines[1:]:
            words = line.split()
            if words and words[0].lower() == ".include":
                path = words[1]
                if path == "../spice/rhoca.spice":
                    line = f".include {self.root / 'spice/rhoca.spice'}"
                elif path.startswith("../spice/"):
                    continue
                elif path.startswith("lib/"):
                    line = f".include {self.root / 'benches' / path}"
            out.append(line)
        return "\n".join(out) + "\n"

    def run(self, name, text):
        path = self.directory / f"{name}.sp"
        path.write_text(text)
        log = self.directory / f"{name}.log"
        with log.open("w") as handle:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.directory,
                                    stdout=handle, stderr=subprocess.STDOUT)
        output = log.read_text()
        if result.returncode != 0 or re.search(r"^\s*(Error|error)\b", output, re.MULTILINE):
            raise BenchError(f"ngspice {name} failed (exit {result.returncode}), see {log}")
        return output


def echoed(output, tag, count):
    rows = []
    for line in output.splitlines():
        words = line.split()
        if words and words[0] == tag:
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError:
                raise BenchError(f"unparsed line '{line}'")
    if len(rows) != count:
        raise BenchError(f"{count} '{tag}' lines expected, {len(rows)} found")
    return rows


def drive_frequency(estimate):
    return round(estimate * DRIVE_WINDOW) / DRIVE_WINDOW


def drive_points(runner, name, frequency, codes, tunes, amplitudes, done, supply_step=0.0, pd=0):
    periods = round(frequency * DRIVE_WINDOW)
    if abs(periods - frequency * DRIVE_WINDOW) > 1e-6:
        raise BenchError(f"drive at {frequency} Hz is not a whole number of periods in the window")
    stop = DRIVE_SETTLE + DRIVE_WINDOW
    text = runner.deck(
        "core_drive.sp", SUPPLY_STEP=supply_step, FDRIVE=frequency, DONE=done, PD=pd,
        CODES=" ".join(str(code) for code in codes), TUNES=" ".join(str(value) for value in tunes),
        AMPS=" ".join(str(value) for value in amplitudes),
        STEP=DRIVE_STEP, TSTOP=stop, TSTART=DRIVE_SETTLE - 1e-9, PREFIX=f"{name}_")
    runner.run(name, text)
    table = {}
    index = 0
    for code in codes:
        for tune in tunes:
            for amplitude in amplitudes:
                record = read_wrdata(runner.directory / f"{name}_{index}.dat")
                record.require("dp", "dn", "ip", "in", "isup")
                capacitance, conductance, swing = drain_admittance(
                    record.time, record["dp"], record["dn"], record["ip"], record["in"],
                    frequency, periods)
                if abs(swing - amplitude) > 0.02 * amplitude:
                    raise BenchError(f"{name} point {index}: drive of {swing:.4f} V, {amplitude} V set")
                supply = float(np.mean(record["isup"]))
                table[(code, tune, amplitude)] = (capacitance, conductance, supply)
                index += 1
    return table


def buffer_points(runner, frequency, vdd):
    text = runner.deck(
        "buf_drive.sp", FDRIVE=frequency,
        AMPS=" ".join(str(value) for value in BUFFER_AMPLITUDES),
        TSTOP=BUFFER_STOP, TSTART=BUFFER_STOP / 2, PREFIX="buf_")
    runner.run("buf_drive", text)
    points = []
    for index, amplitude in enumerate(BUFFER_AMPLITUDES):
        record = read_wrdata(runner.directory / f"buf_{index}.dat")
        record.require("dp", "dn", "ip", "in", "isup", "outp")
        capacitance, conductance, _ = drain_admittance(
            record.time, record["dp"], record["dn"], record["ip"], record["in"],
            frequency, BUFFER_PERIODS)
        # the buffer counts as clocking when outp has one rising edge for each drive period
        start = record.time[0]
        stop = record.time[-1]
        rising = edges(record.time, record["outp"], vdd, "rising")
        periods = (stop - start) * frequency
        clocking = abs(len(rising) - periods) <= 1
        points.append((amplitude, capacitance, conductance, float(np.mean(record["isup"])), clocking))
    return points


def sequence_times(runner, vdd):
    text = runner.deck("sequence.sp", T_STOP=SEQUENCE_CLOCK_STOP, TSTOP=SEQUENCE_STOP)
    runner.run("sequence", text)
    record = read_wrdata(runner.directory / "sequence.dat")
    record.require("pd", "done", "vbias", "restart", "clock", "isup")
    time = record.time
    half = vdd / 2

    def first(values, direction, after=0.0):
        found = crossings(time, values, half, direction)
        found = found[found > after]
        if len(found) == 0:
            raise BenchError(f"sequence: no {direction} crossing after {after * 1e9:.1f} ns")
        return found[0]

    pd_fall = first(record["pd"], "falling")
    done_rise = first(record["done"], "rising", pd_fall)

    # vbias settling after the hand-over: time to 1/e of its step
    vbias = record["vbias"]
    before = np.interp(done_rise - 0.5e-9, time, vbias)
    settled = np.interp(SEQUENCE_CLOCK_STOP - 1e-9, time, vbias)
    target = settled + (before - settled) / math.e
    after = (time > done_rise) & (time < SEQUENCE_CLOCK_STOP)
    below = np.flatnonzero((vbias[after] - target) * np.sign(before - settled) <= 0)
    if len(below) == 0:
        raise BenchError("sequence: vbias does not settle after the hand-over")
    tau = time[after][below[0]] - done_rise

    # tail current after pd falls: the mirror's gate charges from ibias
    current = record["isup"]
    started = np.mean(current[(time > done_rise - 5e-9) & (time < done_rise)])
    rising = crossings(time, current, 0.9 * started, "rising")
    rising = rising[rising > pd_fall]
    if len(rising) == 0:
        raise BenchError("sequence: the supply current never reaches 90 % of its start-up value")

    clock_edges = crossings(time, record["clock"], half, "rising")
    clock_edges = clock_edges[clock_edges < SEQUENCE_CLOCK_STOP + 1e-9]
    restart_rise = first(record["restart"], "rising", clock_edges[-1])
    return {
        "t_handover": done_rise - pd_fall,
        "t_tail": rising[0] - pd_fall,
        "tau_bias": tau,
        "t_detect": restart_rise - clock_edges[-1],
    }


def run_model(directory, root, mode, **plusargs):
    """The SystemVerilog model with this run's parameters, in Icarus."""
    program = directory / "rhoca_run.vvp"
    if not program.exists():
        compile_log = directory / "iverilog.log"
        with compile_log.open("w") as handle:
            result = subprocess.run(
                ["iverilog", "-g2012", "-I", str(directory), "-o", str(program),
                 str(root / "model/rhoca.sv"), str(root / "model/rhoca_run_tb.sv")],
                stdout=handle, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise BenchError(f"iverilog failed (exit {result.returncode}), see {compile_log}")
    arguments = [f"+{key}={value}" for key, value in plusargs.items()]
    result = subprocess.run(["vvp", "-n", str(program), f"+mode={mode}", *arguments],
                            capture_output=True, text=True, cwd=directory)
    (directory / f"model_{mode}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"the model run failed (exit {result.returncode}), see model_{mode}.log")
    return result.stdout


def printed(output, name):
    values = re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines '{name} = ...' in the model's output, one expected")
    try:
        return float(values[0])
    except ValueError:
        raise BenchError(f"'{name} = {values[0]}' is not a number")


def interpolate(points, amplitude):
    """Linear in amplitude between grid points, held at the grid's ends."""
    grid = sorted(points)
    values = [points[key] for key in grid]
    return float(np.interp(amplitude, grid, values))


def solve(tables, tune, inductance, resistance, c_extra, g_extra, amplitudes):
    """Frequency and amplitude from the drive tables, as the model computes them."""
    capacitance = {a: tables[(tune, a)][0] + c_extra for a in amplitudes}
    frequency = FIRST_GUESS
    amplitude = None
    for _ in range(20):
        conductance = [tables[(tune, a)][1] + g_extra
                       + inductor_conductance(inductance, resistance, frequency)
                       for a in amplitudes]
        amplitude = balance_amplitude(amplitudes, conductance)
        if amplitude is None:
            raise BenchError(f"no class-c oscillation at vtune {tune} V in the drive tables")
        updated = tank_frequency(inductance, resistance, interpolate(capacitance, amplitude))
        if abs(updated - frequency) < 1.0:
            return updated, amplitude
        frequency = updated
    raise BenchError("frequency and amplitude did not converge in 20 steps")


def svh(parameters, tables, small, start, bands, corner):
    lines = [
        f"// generated by rhoca_measure/model_bench.py from block runs at {corner['name']} "
        f"(process {corner['process']}, {corner['vdd']} V, {corner['temp']} C)",
        "// not edited by hand",
    ]
    for name, value in parameters.items():
        kind = "integer" if isinstance(value, int) else "real"
        text = str(value) if isinstance(value, int) else repr(float(value))
        lines.append(f"localparam {kind} {name} = {text};")

    def function(name, arguments, cases):
        lines.append(f"function automatic real {name}({', '.join(f'input integer {a}' for a in arguments)});")
        selector = arguments[0] if len(arguments) == 1 else f"{arguments[0]}*P_N_AMP + {arguments[1]}"
        lines.append(f"  case ({selector})")
        for index, value in enumerate(cases):
            lines.append(f"    {index}: {name} = {float(value)!r};")
        lines.append(f"    default: {name} = -1.0;")
        lines.append("  endcase")
        lines.append("endfunction")

    function("p_amp", ["index"], AMPLITUDES)
    function("p_start_amp", ["index"], START_AMPLITUDES)
    function("p_c_core", ["tune", "amp"], [tables[(t, a)][0] for t in TUNES for a in AMPLITUDES])
    function("p_g_core", ["tune", "amp"], [tables[(t, a)][1] for t in TUNES for a in AMPLITUDES])
    function("p_c_core_small", ["tune"], [small[t][0] for t in TUNES])
    function("p_g_core_small", ["tune"], [small[t][1] for t in TUNES])
    function("p_c_start", ["amp"], [start[(MID_TUNE, a)][0] for a in START_AMPLITUDES])
    function("p_g_start", ["amp"], [start[(MID_TUNE, a)][1] for a in START_AMPLITUDES])
    function("p_c_band", ["code"], [bands[code][0] for code in CODES])
    function("p_g_band", ["code"], [bands[code][1] for code in CODES])
    return "\n".join(lines) + "\n"


def compare_with_transistors(runner, vdd, f_model):
    """The whole circuit at mid tune, and the model's frequency error against it."""
    runner.run("osc", runner.localise("osc.sp"))
    whole = measure_osc(runner.directory, vdd)
    f_transistor = whole["f_mid_ghz"]
    print(f"f_transistor_ghz = {f_transistor:.6g}")
    print(f"amp_transistor_v = {whole['amp_min_v']:.6g}")
    print(f"f_err_pct = {abs(f_model / f_transistor - 1) * 100:.6g}")


def main():

    environment = os.environ
    try:
        directory = Path(environment["SIGNOFF_DIR"])
        header = environment["SIGNOFF_HEADER"]
        netlist = environment["SIGNOFF_NETLIST"]
        corner = {"name": environment["SIGNOFF_CORNER"],
                  "process": environment.get("SIGNOFF_PROCESS", "?"),
                  "vdd": float(environment["SIGNOFF_VDD"]),
                  "temp": float(environment["SIGNOFF_TEMP"])}
    except KeyError as error:
        print(f"error: {error.args[0]} is not set", file=sys.stderr)
        return 2
    vdd = corner["vdd"]
    runner = Runner(directory, header, netlist, Path.cwd())
    figures = {}

    try:
        band = nominal_band((runner.root / BAND_FILE).read_text())

        def nominal_points(name, frequency, tunes, amplitudes, done, supply_step=0.0, pd=0):
            table = drive_points(runner, name, frequency, [band], tunes, amplitudes, done,
                                 supply_step, pd)
            return {(tune, amplitude): value for (_, tune, amplitude), value in table.items()}

        # inductor
        output = runner.run("ind_ac", runner.deck("ind_ac.sp", FDRIVE=FIRST_GUESS))
        inductance, resistance = echoed(output, "inductor", 1)[0]

        # buffers and top-level wiring
        buffers = buffer_points(runner, FIRST_GUESS, vdd)
        clocking = [amplitude for amplitude, *_, ok in buffers if ok]
        if not clocking or not buffers[-1][4]:
            raise BenchError("the buffers do not clock their divider at the largest drive")
        smallest = min(clocking)
        if any(not ok for amplitude, *_, ok in buffers if amplitude > smallest):
            raise BenchError("the buffers stop clocking above their smallest clocking drive")
        _, c_buffer, g_buffer, i_buffer, _ = buffers[-1]
        c_wire = (wiring_capacitance("spice/rhoca.spice", "dp")
                  + wiring_capacitance("spice/rhoca.spice", "dn")) / 2
        c_extra = c_buffer + c_wire

        # class-c core at mid tune, then over vtune at the frequency found
        first = nominal_points("drive_mid", drive_frequency(FIRST_GUESS), [MID_TUNE], AMPLITUDES, 1)
        f_first, _ = solve(first, MID_TUNE, inductance, resistance, c_extra, g_buffer, AMPLITUDES)
        f_drive = drive_frequency(f_first)
        if f_drive == drive_frequency(FIRST_GUESS):
            others = [tune for tune in TUNES if tune != MID_TUNE]
            tables = dict(first)
            tables.update(nominal_points("drive", f_drive, others, AMPLITUDES, 1))
        else:
            tables = nominal_points("drive", f_drive, TUNES, AMPLITUDES, 1)
        off = nominal_points("off", f_drive, [MID_TUNE], [AMPLITUDES[0]], 0, pd=1)
        c_off, g_off, _ = off[(MID_TUNE, AMPLITUDES[0])]
        start = nominal_points("start", f_drive, [MID_TUNE], START_AMPLITUDES, 0)
        f_large, amp_large = solve(tables, MID_TUNE, inductance, resistance, c_extra, g_buffer,
                                   AMPLITUDES)
        nearest = min(AMPLITUDES, key=lambda a: abs(a - amp_large))
        step = -SUPPLY_STEP if vdd > 1.9 else SUPPLY_STEP
        stepped = nominal_points("supply", f_drive, [MID_TUNE], [nearest], 1, step)
        dc_dvdd = (stepped[(MID_TUNE, nearest)][0] - tables[(MID_TUNE, nearest)][0]) / step
        dg_dvdd = (stepped[(MID_TUNE, nearest)][1] - tables[(MID_TUNE, nearest)][1]) / step

        # the other band codes at mid tune and the class-c amplitude, against the nominal code
        others = [code for code in CODES if code != band]
        banded = drive_points(runner, "band", f_drive, others, [MID_TUNE], [nearest], 1)
        coded = {code: value for (code, _, _), value in banded.items()}
        coded[band] = tables[(MID_TUNE, nearest)]
        bands = band_admittance(coded, band)

        # small-signal capacitance at the class-c operating point
        output = runner.run("core_small", runner.deck(
            "core_small.sp", FDRIVE=f_drive, TUNES=" ".join(str(t) for t in TUNES)))
        small = {row[0]: row[1:] for row in echoed(output, "small", len(TUNES))}
        f_small = tank_frequency(inductance, resistance, small[MID_TUNE][0] + c_extra)

        # sequence and power-down
        times = sequence_times(runner, vdd)
        runner.run("pd", runner.localise("pd.sp"))
        power_down = measure_pd(directory, vdd)

        i_run = tables[(MID_TUNE, nearest)][2] + 2 * i_buffer
        i_start = start[(MID_TUNE, START_AMPLITUDES[-1])][2] + 2 * i_buffer
        parameters = {
            "P_VDD": vdd, "P_TEMP": corner["temp"], "P_L": inductance, "P_R": resistance,
            "P_F_DRIVE": f_drive, "P_C_WIRE": c_wire, "P_C_BUF": c_buffer, "P_G_BUF": g_buffer,
            "P_A_BUF": smallest, "P_C_OFF": c_off, "P_G_OFF": g_off, "P_N_TUNE": len(TUNES), "P_TUNE_STEP": TUNES[1] - TUNES[0],
            "P_N_AMP": len(AMPLITUDES), "P_N_START": len(START_AMPLITUDES),
            "P_N_BAND": len(CODES), "P_BAND_NOMINAL": band,
            "P_DC_DVDD": dc_dvdd, "P_DG_DVDD": dg_dvdd,
            "P_T_HANDOVER": times["t_handover"], "P_T_TAIL": times["t_tail"], "P_TAU_BIAS": times["tau_bias"],
            "P_T_DETECT": times["t_detect"], "P_I_PD": power_down["i_pd_ua"] * 1e-6,
            "P_I_START": i_start, "P_I_RUN": i_run,
        }
        (directory / "rhoca_params.svh").write_text(svh(parameters, tables, small, start, bands, corner))

        figures.update({
            "l_nh": inductance * 1e9, "r_ohm": resistance, "c_buf_ff": c_buffer * 1e15,
            "c_wire_ff": c_wire * 1e15, "c_core_mid_ff": tables[(MID_TUNE, nearest)][0] * 1e15,
            "f_small_signal_ghz": f_small * 1e-9, "f_large_signal_ghz": f_large * 1e-9,
            "amp_large_signal_v": amp_large, "t_handover_ns": times["t_handover"] * 1e9,
            "t_tail_ns": times["t_tail"] * 1e9,
            "tau_bias_ns": times["tau_bias"] * 1e9, "t_detect_ns": times["t_detect"] * 1e9,
            "band_nominal": band, "c_band_span_ff": (bands[CODES[-1]][0] - bands[CODES[0]][0]) * 1e15,
        })
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        sys.stdout.flush()

        output = run_model(directory, runner.root, "point", vtune=MID_TUNE)
        f_model = printed(output, "f_model_ghz")
        print(f"f_model_ghz = {f_model:.6g}")
        print(f"f_model_small_signal_ghz = {printed(output, 'f_small_signal_ghz'):.6g}")
        print(f"amp_model_v = {printed(output, 'amp_model_v'):.6g}")
        print(f"t_wake_model_ns = {printed(output, 't_wake_ns'):.6g}")
        sys.stdout.flush()

        compare_with_transistors(runner, vdd, f_model)
    except (BenchError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
