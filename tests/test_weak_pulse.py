import numpy as np
import pytest

from rhoca_measure import MeasureError
from rhoca_measure.measures import edges
from rhoca_measure.waveform import read_wrdata
from rhoca_measure.weak import pulse_figures

NS = 1e-9
VDD = 1.8
PULSE = (60 * NS, 70 * NS)


def write_run(path, tau=20 * NS, handover=55 * NS, second_handover=125 * NS, pulses=(PULSE,),
              restart_at=None, drop=None):
    step = 2e-12
    time = np.arange(0, 400 * NS, step)
    pd = (time < 2 * NS).astype(float)
    for rise, fall in pulses:
        pd[(time >= rise) & (time < fall)] = 1.0
    last_fall = pulses[-1][1] if pulses else 2 * NS
    grow = np.clip(time - last_fall, 0, None)
    amplitude = 0.8 * (time >= last_fall) * (1 - np.exp(-grow / tau))
    phase = 2 * np.pi * 2.5e9 * time
    done = ((time >= handover) & (time < PULSE[0])) | (time >= second_handover)
    restart = np.zeros_like(time)
    if restart_at is not None:
        restart[(time >= restart_at) & (time < restart_at + 1 * NS)] = VDD
    vectors = {"dp": VDD + amplitude * np.sin(phase), "dn": VDD - amplitude * np.sin(phase),
               "pd": VDD * pd, "done": VDD * done, "restart": restart,
               "tail": np.full_like(time, 0.3)}
    if drop:
        del vectors[drop]
    with open(path / "weak.dat", "w") as handle:
        handle.write(" ".join(["time", *vectors]) + "\n")
        np.savetxt(handle, np.column_stack([time, *vectors.values()])[::2], fmt="% .10e")


def pulse_of(path, vdd):
    record = read_wrdata(path / "weak.dat")
    record.require("dp", "dn", "pd", "done", "restart", "tail")
    falls = edges(record.time, record["pd"], vdd, "falling")
    return pulse_figures(record, vdd, falls, record.time[-1])


@pytest.mark.parametrize("tau", [10 * NS, 20 * NS])
def test_wake_after_the_pulse(tmp_path, tau):
    write_run(tmp_path, tau=tau)
    figures = pulse_of(tmp_path, VDD)
    # within 10 % of the final swing after ln(10) time constants
    assert figures["pulse_wake_ns"] == pytest.approx(tau * np.log(10) * 1e9, abs=1.0)
    assert figures["pulse_after_handover_ns"] == pytest.approx(5, abs=0.1)
    assert figures["pulse_ns"] == pytest.approx(10, abs=0.1)


def test_refuses_missing_inputs_and_a_wrong_sequence(tmp_path):
    with pytest.raises(MeasureError):
        pulse_of(tmp_path, VDD)
    write_run(tmp_path, drop="restart")
    with pytest.raises(MeasureError, match="restart"):
        pulse_of(tmp_path, VDD)
    write_run(tmp_path, pulses=(PULSE, (80 * NS, 90 * NS)))
    with pytest.raises(MeasureError, match="falls 3 times"):
        pulse_of(tmp_path, VDD)
    write_run(tmp_path, handover=65 * NS)
    with pytest.raises(MeasureError, match="after done first rises"):
        pulse_of(tmp_path, VDD)
