import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from test_measure_ramp import HEADER, ramp_run, triangle, window_settle, write_ramp  # noqa: E402

PERIOD = measure.CHOP_PERIOD
VREF = 0.9
LEVEL = 1.8
PD_FALL = 20e-6
DIP = 300e-6
CHECK = 640e-6


def dip_run(ok_low=0.6e-6, ok_back=330e-6, release=335e-6, ready_back=(535e-6,), out_tau=30e-6, ready_falls=True,
            ready_before=True, low=1.2, check_at=CHECK, end=860e-6, dead=False):
    """The dip deck's waves: awake with 1 mV in, AVDD down to `low` in 1 us at 300 us for 20 us, back in 1 us.

    bias_ok falls `ok_low` after AVDD leaves its level by 1 %, READY with it, and OUT is held at
    VREF from then until the release."""
    time = np.linspace(0, end, int(round(end / 20e-9)) + 1)
    avdd = np.interp(time, [0, DIP, DIP + 1e-6, DIP + 21e-6, DIP + 22e-6, end], [LEVEL, LEVEL, low, low, LEVEL, LEVEL])
    leaves = DIP + 0.01 * LEVEL / (LEVEL - low) * 1e-6
    bias_ok = (time < leaves + ok_low) | (time > ok_back)
    held = (time > leaves + ok_low) & (time < release)
    settled_out = VREF + 0.1 - np.where(time < check_at, 0.0, 0.1 * (1 - np.exp(-np.maximum(time - check_at, 0) / out_tau)))
    out = np.where(held, VREF, settled_out - 0.1 * np.exp(-np.maximum(time - release, 0) / out_tau) * (time > release))
    out = out + np.where(held, 0.0, triangle(time, 0.02))
    if dead:
        out = np.full_like(time, VREF)
    ready = (time > 240e-6) if ready_before else np.zeros_like(time, dtype=bool)
    if ready_falls:
        ready &= time < leaves + ok_low
    for rise in ready_back:
        ready |= time > rise
    if len(ready_back) > 1:
        ready &= ~((time > ready_back[0] + 10e-6) & (time < ready_back[1]))
    dvdd = np.full_like(time, LEVEL)
    flat = np.zeros_like(time)
    current = np.full_like(time, 1e-6)
    return {"time": time, "out": out, "vref": flat + VREF, "sig": np.where(time < check_at, 1e-3, 0.0),
            "pd": np.where(time < PD_FALL, LEVEL, 0.0), "ready": LEVEL * ready, "dvdd": dvdd, "iavdd": flat + 28e-6,
            "avdd": avdd, "bias_ok": LEVEL * bias_ok, "chop": LEVEL * (time > release), "amp_hold": LEVEL * held,
            "itop": current, "itail": current, "iload": current}


def leaves():
    return DIP + 0.01 * LEVEL / (LEVEL - 1.2) * 1e-6


# Figures

def test_dip_times():
    figures = measure.dip_figures(dip_run())
    assert figures["ready_low_us"] == pytest.approx(0.6, abs=0.05)
    assert figures["bias_ok_low_us"] == pytest.approx(0.6, abs=0.05)
    assert figures["bias_ok_back_us"] == pytest.approx((330e-6 - leaves()) * 1e6, abs=0.05)
    assert figures["ready_back_us"] == pytest.approx((535e-6 - leaves()) * 1e6, abs=0.05)
    settle = window_settle(335e-6, 30e-6, 0.01)
    assert figures["out_settle_us"] == pytest.approx((settle - leaves()) * 1e6, abs=1.5)
    assert figures["ready_margin_us"] == pytest.approx((535e-6 - settle) * 1e6, abs=1.5)
    assert figures["ready_rises"] == 1
    assert VREF - 0.01 <= figures["out_min_v"] <= VREF
    assert figures["out_max_v"] == pytest.approx(VREF + 0.11, abs=2e-3)


@pytest.mark.parametrize("ok_low", [0.3e-6, 3e-6])
def test_slow_and_fast_ready_fall(ok_low):
    figures = measure.dip_figures(dip_run(ok_low=ok_low))
    assert figures["ready_low_us"] == pytest.approx(ok_low * 1e6, abs=0.05)


def test_ready_back_before_out_settled_reads_negative():
    figures = measure.dip_figures(dip_run(ready_back=(380e-6,)))
    assert figures["ready_margin_us"] == pytest.approx((380e-6 - window_settle(335e-6, 30e-6, 0.01)) * 1e6, abs=1.5)
    assert figures["ready_margin_us"] < 0


def test_ready_rising_twice_is_counted():
    figures = measure.dip_figures(dip_run(ready_back=(535e-6, 560e-6)))
    assert figures["ready_rises"] == 2


# Failures

def test_ready_staying_high_fails():
    with pytest.raises(measure.DeadCircuit, match="READY never fell"):
        measure.dip_figures(dip_run(ready_falls=False))


def test_ready_low_before_the_dip_fails():
    with pytest.raises(measure.DeadCircuit, match="not high"):
        measure.dip_figures(dip_run(ready_before=False))


def test_ready_never_back_fails():
    with pytest.raises(measure.DeadCircuit, match="never rose again"):
        measure.dip_figures(dip_run(ready_back=()))


def test_dead_circuit_fails():
    with pytest.raises(measure.DeadCircuit):
        measure.dip_figures(dip_run(dead=True))


def test_shallow_dip_fails():
    with pytest.raises(measure.BadWaves, match="dips to"):
        measure.dip_figures(dip_run(low=1.5))


def test_without_check_step_fails():
    with pytest.raises(measure.BadWaves):
        measure.dip_figures(dip_run(check_at=2e-3))


def test_run_ending_at_the_check_step_fails():
    with pytest.raises(measure.BadWaves):
        measure.dip_figures(dip_run(end=660e-6))


def test_ramp_is_not_a_dip():
    with pytest.raises(measure.BadWaves):
        measure.dip_figures(ramp_run())


def test_one_ms_ramp_is_not_the_slow_ramp():
    with pytest.raises(measure.BadWaves):
        measure.ramp_figures(ramp_run(), measure.RAMP_TIMES["ramp_slow"])


# Command line

def run_main(folder, bench):
    return subprocess.run([sys.executable, measure.__file__, bench], env=os.environ | {"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def test_main_prints_dip_figures(tmp_path):
    write_ramp(tmp_path / "waves.txt", dip_run())
    done = run_main(tmp_path, "dip")
    assert done.returncode == 0, done.stderr
    assert "ready_low_us = " in done.stdout


def test_main_dip_without_its_columns_fails(tmp_path):
    write_ramp(tmp_path / "waves.txt", dip_run(), header=HEADER.replace(" bias_ok", " bias_good"))
    done = run_main(tmp_path, "dip")
    assert done.returncode != 0
    assert "BadWaves" in done.stderr
