import math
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
START = measure.RAMP_START
VREF = 0.9
HEADER = "time v(out) v(vref) sig v(pd) v(ready) v(dvdd) iavdd v(avdd) bias_ok chop amp_hold itop itail iload"
BIAS_START = 450e-6
BIAS_TAUS = {"itop": 100e-6, "itail": 80e-6, "iload": 60e-6}
BIAS_OK_AT = 580e-6
RELEASE_AT = 590e-6
CHOP_AT = 595e-6


def triangle(time, peak_to_peak):
    phase = (time / PERIOD) % 1.0
    return peak_to_peak * (np.abs(2 * phase - 1) - 0.5)


def ramp_run(out_tau=30e-6, ready_at=(820e-6,), end=1.55e-3, dead=False, released=True, level=1.8, offset=0.0,
             check_at=1.3e-3):
    """The ramp deck's waves: supplies up over 1 ms from START, the bias from 450 us, release at 590 us.

    amp_hold follows DVDD until the release, so it rises at 500 us before it falls."""
    time = np.linspace(0, end, int(round(end / 20e-9)) + 1)
    supply = level * np.clip((time - START) / 1e-3, 0.0, 1.0)
    after = time - RELEASE_AT
    out = np.where(after < 0, VREF, VREF + (0.1 + 100 * offset) * (1 - np.exp(-np.maximum(after, 0) / out_tau)))
    out = out - np.where(time < check_at, 0.0, 0.1 * (1 - np.exp(-np.maximum(time - check_at, 0) / out_tau)))
    out = out + np.where(time > CHOP_AT, triangle(time - CHOP_AT, 0.02), 0.0)
    currents = {name: np.where(time < BIAS_START, 0.0, 1e-6 * (1 - np.exp(-(time - BIAS_START) / tau)))
                for name, tau in BIAS_TAUS.items()}
    if dead:
        out = np.full_like(time, VREF)
        currents = {name: np.zeros_like(time) for name in currents}
    chopping = (time > CHOP_AT) & (((time - CHOP_AT) / PERIOD) % 1.0 < 0.5)
    ready = np.zeros_like(time, dtype=bool)
    for start in ready_at:
        ready |= time > start
    if len(ready_at) > 1:
        ready &= ~((time > ready_at[0] + 10e-6) & (time < ready_at[1]))
    hold = (time < RELEASE_AT) | (not released)
    flat = np.zeros_like(time)
    return {"time": time, "out": out, "vref": flat + VREF, "sig": np.where(time < check_at, 1e-3, 0.0), "pd": flat, "ready": supply * ready,
            "dvdd": supply, "iavdd": flat + 28e-6, "avdd": supply, "bias_ok": supply * (time > BIAS_OK_AT),
            "chop": supply * chopping, "amp_hold": supply * hold, **currents}


def window_settle(start, tau, band):
    """When the one-period average of an exponential approach from start enters a band, a share of the step."""
    return start + PERIOD + tau * math.log(tau / PERIOD * (1 - math.exp(-PERIOD / tau)) / band)


def out_settle(tau):
    return window_settle(RELEASE_AT, tau, 0.01)


def write_ramp(path, run, header=HEADER, every=5):
    names = ["time", "out", "vref", "sig", "pd", "ready", "dvdd", "iavdd", *measure.RAMP_COLUMNS]
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in zip(*(run[name][::every] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# Figures

def test_event_times():
    figures = measure.ramp_figures(ramp_run())
    bias = max(window_settle(BIAS_START, tau, 0.05) for tau in BIAS_TAUS.values())
    assert figures["bias_settle_us"] == pytest.approx((bias - START) * 1e6, abs=0.5)
    assert figures["bias_ok_us"] == pytest.approx((BIAS_OK_AT - START) * 1e6, abs=0.1)
    assert figures["release_us"] == pytest.approx((RELEASE_AT - START) * 1e6, abs=0.1)
    assert figures["chop_us"] == pytest.approx((CHOP_AT - START) * 1e6, abs=0.1)
    assert figures["ready_us"] == pytest.approx((820e-6 - START) * 1e6, abs=0.1)
    assert figures["ready_rises"] == 1


@pytest.mark.parametrize("tau", [30e-6, 60e-6])
def test_out_settling_from_the_end_of_the_ramp(tau):
    figures = measure.ramp_figures(ramp_run(out_tau=tau, ready_at=(950e-6,), end=1.8e-3))
    assert figures["out_settle_us"] == pytest.approx((out_settle(tau) - START - 1e-3) * 1e6, abs=1.5)
    assert figures["ready_margin_us"] == pytest.approx((950e-6 - out_settle(tau)) * 1e6, abs=1.5)


def test_ready_before_out_settled_reads_negative():
    figures = measure.ramp_figures(ramp_run(ready_at=(700e-6,)))
    assert figures["ready_margin_us"] == pytest.approx((700e-6 - out_settle(30e-6)) * 1e6, abs=1.5)
    assert figures["ready_margin_us"] < 0


def test_ready_rising_twice_is_counted():
    figures = measure.ramp_figures(ramp_run(ready_at=(820e-6, 900e-6)))
    assert figures["ready_rises"] == 2
    assert figures["ready_us"] == pytest.approx((820e-6 - START) * 1e6, abs=0.1)


def test_out_range_starts_at_1v62():
    run = ramp_run()
    time = run["time"]
    # a bump while AVDD is below 1.62 V (at 902 us) is left out, a dip after it is not
    run["out"] = run["out"] + 0.3 * np.exp(-((time - 850e-6) / 0.1e-6) ** 2) - 0.2 * np.exp(-((time - 950e-6) / 0.1e-6) ** 2)
    figures = measure.ramp_figures(run)
    dip = 1.0 - 0.2 + triangle(np.array(950e-6 - CHOP_AT), 0.02)
    assert figures["out_min_v"] == pytest.approx(dip, abs=2e-3)
    assert figures["out_max_v"] == pytest.approx(1.01, abs=2e-3)


def test_slow_corner_level_is_reached():
    figures = measure.ramp_figures(ramp_run(level=1.62))
    assert figures["out_max_v"] == pytest.approx(1.01, abs=2e-3)


# Failures

def test_dead_circuit_fails():
    with pytest.raises(measure.DeadCircuit):
        measure.ramp_figures(ramp_run(dead=True))


def test_never_released_fails():
    with pytest.raises(measure.DeadCircuit):
        measure.ramp_figures(ramp_run(released=False))


def test_ready_never_rising_fails():
    with pytest.raises(measure.DeadCircuit):
        measure.ramp_figures(ramp_run(ready_at=(2e-3,)))


@pytest.mark.parametrize("offset_v", [60e-6, -60e-6])
def test_offset_within_the_specification_is_alive(offset_v):
    figures = measure.ramp_figures(ramp_run(offset=offset_v))
    assert figures["out_settle_us"] == pytest.approx((out_settle(30e-6) - START - 1e-3) * 1e6, abs=3.0)


def test_without_check_step_fails():
    with pytest.raises(measure.BadWaves):
        measure.ramp_figures(ramp_run(check_at=2e-3))


def test_run_ending_at_the_ramp_fails():
    with pytest.raises(measure.BadWaves):
        measure.ramp_figures(ramp_run(end=1.05e-3))


def test_read_round_trip(tmp_path):
    run = ramp_run()
    write_ramp(tmp_path / "waves.txt", run)
    read = measure.read_ramp_waves(str(tmp_path / "waves.txt"))
    assert np.allclose(read["itop"], run["itop"][::5])
    assert np.allclose(read["amp_hold"], run["amp_hold"][::5])


def test_read_missing_ramp_column(tmp_path):
    write_ramp(tmp_path / "waves.txt", ramp_run(), header=HEADER.replace(" chop", " chopper"))
    with pytest.raises(measure.BadWaves):
        measure.read_ramp_waves(str(tmp_path / "waves.txt"))


def run_main(folder):
    return subprocess.run([sys.executable, measure.__file__, "ramp"], env=os.environ | {"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def test_main_prints_figures(tmp_path):
    write_ramp(tmp_path / "waves.txt", ramp_run())
    done = run_main(tmp_path)
    assert done.returncode == 0
    assert "ready_margin_us = " in done.stdout


def test_main_fails_on_garbled_waves(tmp_path):
    shutil.copy(os.path.join(CASES, "ramp_garbled_waves.txt"), tmp_path / "waves.txt")
    done = run_main(tmp_path)
    assert done.returncode != 0
    assert "BadWaves" in done.stderr
    assert "ready_us" not in done.stdout


# Record table

TABLE = os.path.join(os.path.dirname(__file__), "..", "benches", "ramp_table.py")


def make_table(folder, output, corners="tt ss_cold ff_hot", benches="ramp"):
    return subprocess.run([sys.executable, TABLE, str(folder), str(output), "--benches", benches, "--corners", corners,
                           "--command", "make ramp"], capture_output=True, text=True)


def test_table_keeps_every_corner_and_its_failure(tmp_path):
    done = make_table(os.path.join(CASES, "ramp"), tmp_path / "ramp.md", "tt ss_cold ff_hot ff_hot_rc_high")
    assert done.returncode == 0, done.stderr
    lines = (tmp_path / "ramp.md").read_text().splitlines()
    assert lines[0].startswith("*Generated by `make ramp`")
    assert "on the schematic netlists except groca_core, drawn and extracted." in "\n".join(lines)
    rows = {line.split(" | ")[0].strip("| "): line for line in lines if line.startswith("| ") and " | " in line}
    assert "| -207.9 |" in rows["tt"] and "no: READY rose 4.6 us before OUT settled" in rows["tt"]
    assert "failed: ramp: DeadCircuit: READY never rose" in rows["ss_cold"]
    assert "failed: the simulation gave no waveforms: doAnalyses: TRAN:  Timestep too small" in rows["ff_hot"]
    assert "failed: no run" in rows["ff_hot_rc_high"]


def test_table_refuses_a_garbled_figure(tmp_path):
    shutil.copytree(os.path.join(CASES, "ramp"), tmp_path / "runs")
    post = tmp_path / "runs" / "spec" / "ramp" / "tt" / "post.log"
    post.write_text(post.read_text().replace("ready_rises = 1\n", ""))
    done = make_table(tmp_path / "runs", tmp_path / "ramp.md")
    assert done.returncode != 0
    assert "ready_rises" in done.stderr
    assert not (tmp_path / "ramp.md").exists()


def test_dip_table_judges_the_fall_and_the_return(tmp_path):
    done = make_table(os.path.join(CASES, "ramp"), tmp_path / "ramp.md", benches="ramp dip")
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "ramp.md").read_text()
    assert text.index("## 1 ms supply ramp") < text.index("## AVDD dip while running")
    dip = text[text.index("## AVDD dip while running"):]
    rows = {line.split(" | ")[0].strip("| "): line for line in dip.splitlines() if line.startswith("| ") and " | " in line}
    assert "| 0.8 |" in rows["tt"] and rows["tt"].endswith("| yes |")
    assert "no: READY fell 3.5 us after the dip" in rows["ss_cold"]
    assert "failed: no run" in rows["ff_hot"]


def test_table_refuses_an_unknown_record(tmp_path):
    done = make_table(os.path.join(CASES, "ramp"), tmp_path / "ramp.md", benches="ramp brownout")
    assert done.returncode != 0
    assert "brownout" in done.stderr


def test_table_keeps_a_note_on_how_the_runs_were_made(tmp_path):
    done = subprocess.run([sys.executable, TABLE, os.path.join(CASES, "ramp"), str(tmp_path / "ramp.md"), "--benches", "ramp",
                           "--corners", "tt", "--command", "make ramp", "--note", "The tt run was made again."],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "ramp.md").read_text()
    assert text.index("The tt run was made again.") < text.index("## 1 ms supply ramp")
