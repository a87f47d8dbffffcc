import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import model  # noqa: E402

PERIOD = measure.CHOP_PERIOD
VREF = 0.9


def triangle(time, peak_to_peak):
    phase = (time / PERIOD) % 1.0
    return peak_to_peak * (np.abs(2 * phase - 1) - 0.5)


def release_waves(tau=18e-6, lead=0.0, gain=100.0, offset=-10e-6, ripple=4e-3, bias_ok=8.4e-6,
                  dead=False, end=240e-6):
    time = np.linspace(0, end, 48001)
    release = 40e-6
    zero = gain * offset + np.where(time >= release, triangle(time, ripple), 0.0)
    step = 0.0 if dead else gain * 1e-3
    if lead >= 0:
        settle = np.where(time >= release, step * (1 - np.exp(-(time - release + lead) / tau)), 0.0)
    else:
        settle = np.where(time >= release - lead, step * (1 - np.exp(-(time - release + lead) / tau)), 0.0)
    high, low = np.full_like(time, 1.8), np.zeros_like(time)
    return {"time": time, "out_signal": VREF + zero + settle, "out_zero": VREF + zero, "vref": VREF + low,
            "bias_ok": np.where(time > 2e-6 + bias_ok, high, low), "pd": np.where(time < 2e-6, high, low),
            "amp_hold": np.where(time < release, high, low), "avdd": high,
            "iavdd": np.where(time < 2e-6, 0.2e-9, 64e-6)}


# Deck preparation

def test_strip_supplies_keeps_other_parameters():
    assert model.strip_supplies(".param vdd=1.8 dvdd=1.8 fclk=240k") == ".param fclk=240k"
    assert model.strip_supplies(".param vdd=1.8") is None
    assert model.strip_supplies(".param period={1/fclk}") == ".param period={1/fclk}"
    assert model.strip_supplies("vavdd AVDD 0 {vdd}") == "vavdd AVDD 0 {vdd}"


def test_prepare_puts_the_corner_in_place_of_the_deck_models(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_cold\n.temp -20\n.param vdd=1.62\n.param dvdd=1.62\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    path = model.prepare("model_release.sp", str(tmp_path / "run"), str(header), str(netlist))
    lines = open(path).read().splitlines()
    assert lines[1] == f".include {header}" and lines[2] == f".include {netlist}"
    assert not any(line.startswith(".lib ") or "build/xschem" in line for line in lines)
    assert not any(line.startswith(".param vdd=1.8") for line in lines)
    end = lines.index(".end")
    assert lines[end - 2:end] == [".param vdd=1.62", ".param dvdd=1.62"]
    amp = open(tmp_path / "run" / "spice" / "groca_amp.spice").read()
    assert "groca_amp" in amp


def test_finish_reads_the_last_figure(tmp_path):
    (tmp_path / "run.log").write_text("vn_uvrms = 9.9e-01\nvn_uvrms = 5.36e-01\n")
    done = subprocess.Popen(["true"])
    assert model.finish(done, str(tmp_path), ["vn_uvrms"]) == {"vn_uvrms": 0.536}


def test_finish_without_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text("noise: a density is zero, so a noise source is missing\n")
    with pytest.raises(model.BlockFailed):
        model.finish(subprocess.Popen(["true"]), str(tmp_path), ["vn_uvrms"])


def test_finish_of_crashed_run_fails(tmp_path):
    (tmp_path / "run.log").write_text("vn_uvrms = 5.36e-01\n")
    with pytest.raises(model.BlockFailed):
        model.finish(subprocess.Popen(["false"]), str(tmp_path), ["vn_uvrms"])


# Release fit

@pytest.mark.parametrize("tau", [13e-6, 25e-6])
def test_release_fit_reads_the_time_constant(tau):
    figures = model.release_figures(release_waves(tau=tau), 100.0)
    assert figures["tau_us"] == pytest.approx(tau * 1e6, rel=0.01)
    assert abs(figures["lead_us"]) < 0.1


@pytest.mark.parametrize("lead", [3e-6, -3e-6])
def test_release_fit_reads_a_lead_with_its_sign(lead):
    figures = model.release_figures(release_waves(lead=lead), 100.0)
    assert figures["lead_us"] == pytest.approx(lead * 1e6, abs=0.2)


def test_release_figures_offset_ripple_current_and_bias():
    figures = model.release_figures(release_waves(offset=25e-6, ripple=6e-3, bias_ok=16e-6), 100.0)
    assert figures["offset_uv"] == pytest.approx(25.0, rel=0.01)
    assert figures["ripple_mvpp"] == pytest.approx(6.0, rel=0.02)
    assert figures["bias_ok_us"] == pytest.approx(16.0, abs=0.01)
    assert figures["run_ua"] == pytest.approx(32.0, rel=0.001)
    assert figures["powerdown_na"] == pytest.approx(0.1, rel=0.001)


def test_release_dead_amplifier_fails():
    with pytest.raises(measure.DeadCircuit):
        model.release_figures(release_waves(dead=True), 100.0)


def test_release_at_half_gain_fails():
    with pytest.raises(measure.DeadCircuit):
        model.release_figures(release_waves(gain=50.0), 100.0)


def test_release_never_released_fails():
    waves = release_waves()
    waves["amp_hold"] = np.full_like(waves["time"], 1.8)
    with pytest.raises(measure.DeadCircuit):
        model.release_figures(waves, 100.0)


def test_read_table_garbled_fails(tmp_path):
    path = tmp_path / "release.txt"
    path.write_text("time a b\n0 1\n")
    with pytest.raises(measure.BadWaves):
        model.read_table(str(path), ["time", "a", "b"])


# Large-signal run

def slew_table(path, up=0.2e6, down=0.25e6, high=1.79, low=0.003):
    time = np.linspace(0, 420e-6, 42001)
    out = np.full_like(time, VREF + 0.1)
    rising = time >= 220e-6
    out[rising] = np.minimum(VREF + 0.1 + up * (time[rising] - 220e-6), high)
    falling = time >= 320e-6
    out[falling] = np.maximum(high - down * (time[falling] - 320e-6), low)
    np.savetxt(path, np.column_stack([time, out, out, np.full_like(time, VREF), time]), header="x", comments="")


@pytest.mark.parametrize("up, down", [(0.2e6, 0.3e6), (0.3e6, 0.2e6)])
def test_loop_figures_take_the_slower_slew(tmp_path, up, down):
    slew_table(tmp_path / "loop.txt", up=up, down=down)
    figures = model.loop_figures(str(tmp_path / "loop.txt"))
    assert figures["slew_v_per_us"] == pytest.approx(0.2, rel=0.01)
    assert figures["out_max_v"] == pytest.approx(1.79, abs=1e-3)
    assert figures["out_min_v"] == pytest.approx(0.003, abs=1e-3)


def test_loop_figures_stuck_output_fails(tmp_path):
    slew_table(tmp_path / "loop.txt", high=VREF + 0.1, low=VREF + 0.1)
    with pytest.raises(measure.DeadCircuit):
        model.loop_figures(str(tmp_path / "loop.txt"))


# The model itself, in Icarus

def run_wake(tmp_path, parameters):
    (tmp_path / "groca_params.svh").write_text(
        "`define GROCA_VDD 1.8\n`define GROCA_DVDD 1.8\n`define GROCA_PARAMS " + parameters + "\n")
    return model.run_model(str(tmp_path))


def test_model_wake_follows_its_parameters(tmp_path):
    fixed = ".RELEASE_LEAD_US(0.0), .OFFSET_UV(0.0), "
    fast = run_wake(tmp_path, fixed + ".TAU_US(12.0), .BIAS_OK_US(4.0)")
    slow = run_wake(tmp_path, fixed + ".TAU_US(24.0), .BIAS_OK_US(16.0)")
    # Release is on the second CLK edge after bias_ok. The chopper-period mean that the wake
    # is read from lags an exponential, so it enters the 1 % band at ln(100 w) time constants.
    for figures, tau, bias in ((fast, 12.0, 4.0), (slow, 24.0, 16.0)):
        period = 1e6 / 240e3
        edges = math.floor((20.001 + bias) / period) + 2
        release = edges * period + 0.001 - 20.001
        window = tau / (2 * period) * (math.exp(2 * period / tau) - 1)
        assert figures["wake_us"] == pytest.approx(release + tau * math.log(100 * window), abs=0.3)
        assert figures["ready_us"] == pytest.approx(release + 48 * period, abs=0.05)
    assert slow["wake_us"] > fast["wake_us"] + 40
