import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
PARAMS = MODEL / "corners" / "tt"
FAULT = ROOT / "tests" / "faults" / "model_outp_unknown.patch"

BAND_SIGN_FAULT = """deliberate test bug: the band bank's capacitance is taken away instead of added, so a higher
code raises the frequency.

--- a/model/rhoca.sv
+++ b/model/rhoca.sv
@@ -147,7 +147,7 @@
 
     // band bank, measured against the nominal code in class c at mid tune
     code = band_code();
-    c = c + checked(p_c_band(code), "p_c_band", -1, code);
+    c = c - checked(p_c_band(code), "p_c_band", -1, code);
     g = g + checked(p_g_band(code), "p_g_band", -1, code);
 
     // supply slopes, taken with the pair running
"""

# stand-in for rhoca with a known tuning line, 1 % lower for each band code above 3, amplitude
# steps and hand-over, for the run bench
FAKE = """`timescale 1ps/1fs
module rhoca (input real vdd, input real vss, input real vtune, input real vref, input real vvar,
              input real ibias, input logic [2:0] band, input logic pd, output logic outp, output logic outn);
  localparam real P_VDD = 1.8;
  localparam real P_A_BUF = 0.1;
  localparam integer P_BAND_NOMINAL = 3;
  real amplitude = 0.0;
  real frequency = 2.0e9;
  real frequency_small_signal = 2.0e9;
  logic done = 1'b0;
  logic level = 1'b0;

  always begin : tank
    integer code;
    code = band;
    frequency = 2.0e9 + 100e6 * vtune
              + 200e6 * (vtune < `STEEP_START ? 0.0 : vtune > `STEEP_START + 0.02 ? 0.02 : vtune - `STEEP_START);
    frequency = frequency * (1.0 - 0.01 * (code - P_BAND_NOMINAL));
    frequency_small_signal = 1.05 * frequency;
    if (pd === 1'b0 && amplitude > P_A_BUF) level = !level;
    outp <= level;
    outn <= !level;
    #(0.5e12 / frequency);
  end

  always @(posedge pd) begin
    amplitude = 0.0;
    done = 1'b0;
  end

  initial forever begin
    @(negedge pd);
`ifndef NO_SWING
    #5000 amplitude = 0.5;
    #25000 amplitude = 0.95;
    #5000 amplitude = 0.85;
    #5000 amplitude = 1.0;
    done = 1'b1;
`endif
  end
endmodule
"""


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def compile_bench(tmp_path, sources, includes=(), defines=()):
    image = tmp_path / "bench.vvp"
    command = [tool("iverilog"), "-g2012", "-o", str(image)]
    command += [f"-I{folder}" for folder in includes]
    command += [f"-D{define}" for define in defines]
    command += [str(source) for source in sources]
    build = subprocess.run(command, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return image


def run(image, *plusargs):
    return subprocess.run([tool("vvp"), "-n", str(image), *plusargs], capture_output=True, text=True)


def model_bench(tmp_path, model):
    if not (PARAMS / "rhoca_params.svh").is_file():
        pytest.fail(f"missing parameter file {PARAMS / 'rhoca_params.svh'}")
    image = compile_bench(tmp_path, [model, MODEL / "rhoca_tb.sv"], includes=[PARAMS])
    result = run(image)
    verdicts = [line for line in result.stdout.splitlines() if re.fullmatch(r"PASS|FAIL \d+", line)]
    return result, verdicts


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def fake_bench(tmp_path, steep_start, swing=True):
    fake = tmp_path / "fake_rhoca.sv"
    fake.write_text(FAKE)
    defines = [f"STEEP_START={steep_start}"] + ([] if swing else ["NO_SWING"])
    return compile_bench(tmp_path, [fake, MODEL / "rhoca_run_tb.sv"], defines=defines)


def test_model_bench_passes(tmp_path):
    result, verdicts = model_bench(tmp_path, MODEL / "rhoca.sv")
    assert result.returncode == 0, result.stdout + result.stderr
    assert verdicts == ["PASS"]
    assert not re.search(r"^FAIL", result.stdout, re.MULTILINE)


def patched_model(tmp_path, patch):
    copy = tmp_path / "copy"
    (copy / "model").mkdir(parents=True)
    shutil.copy(MODEL / "rhoca.sv", copy / "model" / "rhoca.sv")
    applied = subprocess.run([tool("patch"), "-p1", "-d", str(copy), "-i", str(patch)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert (copy / "model" / "rhoca.sv").read_text() != (MODEL / "rhoca.sv").read_text()
    return copy / "model" / "rhoca.sv"


def test_model_bench_catches_unknown_outp(tmp_path):
    result, verdicts = model_bench(tmp_path, patched_model(tmp_path, FAULT))
    assert result.returncode != 0
    assert verdicts and verdicts[-1].startswith("FAIL ")
    assert re.search(r"^FAIL  no unknown output or NaN", result.stdout, re.MULTILINE)


def test_model_bench_catches_band_sign(tmp_path):
    patch = tmp_path / "band_sign.patch"
    patch.write_text(BAND_SIGN_FAULT)
    result, verdicts = model_bench(tmp_path, patched_model(tmp_path, patch))
    assert result.returncode != 0
    assert verdicts and verdicts[-1].startswith("FAIL ")
    assert re.search(r"^FAIL  band step at once", result.stdout, re.MULTILINE)
    assert re.search(r"^FAIL  band step 0 to 1", result.stdout, re.MULTILINE)


def test_run_bench_point_known_answer(tmp_path):
    result = run(fake_bench(tmp_path, 1.0), "+mode=point")
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    assert values["vdd_v"] == pytest.approx(1.8)
    assert values["band"] == 3
    assert values["f_model_ghz"] == pytest.approx(2.09, rel=1e-5)
    assert values["f_small_signal_ghz"] == pytest.approx(1.05 * 2.09, rel=1e-5)
    assert values["amp_model_v"] == pytest.approx(1.0)
    # the amplitude dips out of the band at 35 ns and is back for good at 40 ns
    assert values["t_wake_ns"] == pytest.approx(40.0, abs=1e-3)


@pytest.mark.parametrize("code, scale", [(0, 1.03), (7, 0.96)])
def test_run_bench_band(tmp_path, code, scale):
    result = run(fake_bench(tmp_path, 1.0), "+mode=point", f"+band={code}")
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    assert values["band"] == code
    assert values["f_model_ghz"] == pytest.approx(2.09 * scale, rel=1e-5)


@pytest.mark.parametrize("steep_start", [0.0, 1.78])
def test_run_bench_tune_picks_the_steepest_step(tmp_path, steep_start):
    result = run(fake_bench(tmp_path, steep_start), "+mode=tune")
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [line.split() for line in result.stdout.splitlines() if re.fullmatch(r"[\d.]+ [\d.]+ [\d.]+", line)]
    assert len(rows) == 91
    assert float(rows[0][0]) == 0.0 and float(rows[-1][0]) == pytest.approx(1.8)
    assert float(rows[0][1]) == pytest.approx(2.0, rel=1e-5)
    assert float(rows[-1][1]) == pytest.approx(2.0 + 0.18 + 0.004, rel=1e-5)
    values = figures(result.stdout)
    assert values["kvco_mhz_per_v"] == pytest.approx(300.0, abs=1.0)
    assert values["kvco_mid_mhz_per_v"] == pytest.approx(100.0, abs=1.0)


def test_run_bench_pd_widths(tmp_path):
    result = run(fake_bench(tmp_path, 1.0), "+mode=pdwidth")
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [line.split() for line in result.stdout.splitlines() if re.fullmatch(r"\d+ [\d.]+", line)]
    assert [row[0] for row in rows] == ["1", "2", "5", "10", "20", "50", "100", "200"]
    assert all(float(row[1]) == pytest.approx(40.0, abs=1e-3) for row in rows)


@pytest.mark.parametrize("plusargs", [["+mode=point", "+vdd=1.7x"], ["+vtune=0.9"], ["+mode=sweep"],
                                      ["+mode=point", "+band=8"], ["+mode=point", "+band=x"],
                                      ["+mode=point", "+band=12"]])
def test_run_bench_refuses_bad_arguments(tmp_path, plusargs):
    result = run(fake_bench(tmp_path, 1.0), *plusargs)
    assert result.returncode != 0
    assert "f_model_ghz" not in result.stdout


def test_run_bench_fails_without_oscillation(tmp_path):
    result = run(fake_bench(tmp_path, 1.0, swing=False), "+mode=point")
    assert result.returncode != 0
    assert "f_model_ghz" not in result.stdout
