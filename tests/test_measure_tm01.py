import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = measure.CHOP_PERIOD
VREF = 0.9
STEP_AT = 400e-6
CHANGE_AT = 651e-6
READY_AT = (216.7e-6, 866.7e-6)


def triangle(time, peak_to_peak):
    phase = (time / PERIOD) % 1.0
    return peak_to_peak * (np.abs(2 * phase - 1) - 0.5)


def approach(time, start, size, tau=20e-6):
    return np.where(time < start, 0.0, size * (1 - np.exp(-(time - start) / np.float64(tau))))


def tm01_run(normal_uv, tested_uv, gain=100.0, end=980e-6, dead=False, stuck=False, ready_again=True):
    """The offset_tm01 deck's waves: a 1 mV check step in TM=00, then TM=01 with INP still at 1 mV."""
    time = np.linspace(0, end, 98001)
    step = 1e-3
    sig = np.where(time < STEP_AT, 0.0, step)
    normal, tested = normal_uv * 1e-6, tested_uv * 1e-6
    out = gain * normal + approach(time, STEP_AT, gain * step)
    if not stuck:
        out += approach(time, CHANGE_AT, gain * (tested - normal - step))
    if dead:
        out = np.zeros_like(time)
    ready = (time > READY_AT[0]) & (time < CHANGE_AT)
    if ready_again:
        ready |= time > READY_AT[1]
    flat = np.zeros_like(time)
    return {"time": time, "out": VREF + out + triangle(time, 0.02), "vref": flat + VREF, "sig": sig,
            "pd": np.where(time < 5e-6, 1.8, 0.0), "ready": 1.8 * ready, "dvdd": flat + 1.8, "iavdd": flat + 28e-6}


@pytest.mark.parametrize("normal_uv, tested_uv", [(-9.0, 31.0), (12.0, -27.0)])
def test_reads_both_offsets_with_their_signs(normal_uv, tested_uv):
    figures = measure.offset_tm01(tm01_run(normal_uv, tested_uv))
    assert figures["vos_uv"] == pytest.approx(tested_uv, abs=0.5)
    assert figures["vos_normal_uv"] == pytest.approx(normal_uv, abs=0.5)


def test_divides_by_the_measured_gain():
    figures = measure.offset_tm01(tm01_run(0.0, 40.0, gain=101.5))
    assert figures["vos_uv"] == pytest.approx(40.0, abs=0.3)


def test_dead_circuit_fails():
    with pytest.raises(measure.DeadCircuit):
        measure.offset_tm01(tm01_run(0.0, 0.0, dead=True))


def test_mux_left_on_input_fails():
    with pytest.raises(measure.DeadCircuit):
        measure.offset_tm01(tm01_run(5.0, 5.0, stuck=True))


def test_ready_not_rising_again_fails():
    with pytest.raises(measure.DeadCircuit):
        measure.offset_tm01(tm01_run(5.0, 5.0, ready_again=False))


def test_run_too_short_to_read_fails():
    with pytest.raises(measure.BadWaves):
        measure.offset_tm01(tm01_run(5.0, 5.0, end=900e-6))


def run_main(folder):
    return subprocess.run([sys.executable, measure.__file__, "offset_tm01"], env=os.environ | {"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def test_main_fails_on_garbled_waves(tmp_path):
    shutil.copy(os.path.join(CASES, "tm01_garbled_waves.txt"), tmp_path / "waves.txt")
    done = run_main(tmp_path)
    assert done.returncode != 0
    assert "BadWaves" in done.stderr
    assert "vos_uv" not in done.stdout
