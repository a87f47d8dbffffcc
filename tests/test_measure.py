import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

PERIOD = measure.CHOP_PERIOD
VREF = 0.9


def triangle(time, peak_to_peak):
    phase = (time / PERIOD) % 1.0
    return peak_to_peak * (np.abs(2 * phase - 1) - 0.5)


def waves(time, out, sig, pd=None, ready=None, current=30e-6):
    flat = np.zeros_like(time)
    return {"time": time, "out": out, "vref": flat + VREF, "sig": sig,
            "pd": flat if pd is None else pd, "ready": flat if ready is None else ready,
            "dvdd": flat + 1.8, "iavdd": flat + current}


def settling(time, start, size, tau):
    return np.where(time < start, 0.0, size * (1 - np.exp(-np.maximum(time - start, 0.0) / tau)))


def step_run(before, after, gain=100.0, offset=0.0, ripple=0.02, step_at=400e-6, end=650e-6, tau=20e-6, dead=False):
    time = np.linspace(0, end, 130001)
    sig = np.where(time < step_at, before, after)
    if dead:
        out = VREF + triangle(time, ripple)
    else:
        out = VREF + gain * (before + offset) + settling(time, step_at, gain * (after - before), tau) + triangle(time, ripple)
    return waves(time, out, sig)


def write_table(path, table, header="time v(out) v(vref) sig v(pd) v(ready) v(dvdd) iavdd"):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in zip(*(table[name] for name in measure.COLUMNS)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# Reading

def test_read_round_trip(tmp_path):
    run = step_run(0.0, 1e-3)
    thin = {name: values[::100] for name, values in run.items()}
    write_table(tmp_path / "waves.txt", thin)
    read = measure.read_waves(str(tmp_path / "waves.txt"))
    assert np.allclose(read["out"], thin["out"])
    assert np.allclose(read["time"], thin["time"])


def test_read_repeated_time_point(tmp_path):
    run = step_run(0.0, 1e-3)
    thin = {name: np.insert(values[::100], 5, values[400]) for name, values in run.items()}
    write_table(tmp_path / "waves.txt", thin)
    read = measure.read_waves(str(tmp_path / "waves.txt"))
    assert np.all(np.diff(read["time"]) > 0)


def test_read_time_backwards(tmp_path):
    run = step_run(0.0, 1e-3)
    thin = {name: values[::100] for name, values in run.items()}
    thin["time"][7] = thin["time"][3]
    write_table(tmp_path / "waves.txt", thin)
    with pytest.raises(measure.BadWaves):
        measure.read_waves(str(tmp_path / "waves.txt"))


def test_read_missing_file(tmp_path):
    with pytest.raises(measure.BadWaves):
        measure.read_waves(str(tmp_path / "waves.txt"))


def test_read_garbled(tmp_path):
    (tmp_path / "waves.txt").write_text("time v(out) v(vref) sig v(pd) v(ready) v(dvdd) iavdd\n" + "1 2 3 4 5 6 7 8\n" * 20 + "1 2 x 4 5 6 7 8\n")
    with pytest.raises(measure.BadWaves):
        measure.read_waves(str(tmp_path / "waves.txt"))


def test_read_missing_column(tmp_path):
    (tmp_path / "waves.txt").write_text("time v(out) v(vref) sig v(pd) v(dvdd) iavdd\n" + "1 2 3 4 5 6 7\n" * 20)
    with pytest.raises(measure.BadWaves):
        measure.read_waves(str(tmp_path / "waves.txt"))


@pytest.mark.parametrize("bench", sorted(measure.BENCHES))
def test_main_fails_without_waves(tmp_path, bench):
    done = subprocess.run([sys.executable, measure.__file__, bench], env=os.environ | {"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert " = " not in done.stdout


# Averages

def test_average_of_whole_periods_removes_ripple():
    time = np.linspace(0, 20 * PERIOD, 20001)
    value = 0.5 + triangle(time, 0.03)
    assert measure.average(time, value, 4 * PERIOD, 16 * PERIOD) == pytest.approx(0.5, abs=1e-6)


def test_average_outside_run_fails():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(measure.BadWaves):
        measure.average(time, time, 0.5e-3, 1.5e-3)


# Offset

@pytest.mark.parametrize("offset_v", [50e-6, -50e-6, 20e-6])
def test_offset_reads_input_offset_with_its_sign(offset_v):
    figures = measure.offset(step_run(0.0, 1e-3, offset=offset_v))
    assert figures["vos_uv"] == pytest.approx(offset_v * 1e6, abs=1.0)
    assert figures["ripple_mvpp"] == pytest.approx(20.0, abs=0.5)
    assert figures["iavdd_ua"] == pytest.approx(30.0, rel=1e-6)


def test_offset_dead_circuit_fails():
    with pytest.raises(measure.DeadCircuit):
        measure.offset(step_run(0.0, 1e-3, dead=True))


def test_offset_check_step_at_half_gain_fails():
    with pytest.raises(measure.DeadCircuit):
        measure.offset(step_run(0.0, 1e-3, gain=50.0))


# Gain

@pytest.mark.parametrize("gain_linear", [99.0, 101.5])
def test_gain(gain_linear):
    figures = measure.gain(step_run(0.0, 1e-3, gain=gain_linear))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(gain_linear), abs=0.005)


def test_gain_step_cut_by_time_points():
    run = step_run(0.0, 1e-3)
    edge = np.searchsorted(run["time"], 400e-6)
    run["sig"][edge] = 0.9135e-3
    assert measure.gain(run)["gain_db"] == pytest.approx(40.0, abs=0.005)


def test_gain_of_negative_step():
    figures = measure.gain(step_run(1e-3, 0.0, gain=100.0))
    assert figures["gain_db"] == pytest.approx(40.0, abs=0.005)


def test_gain_dead_circuit_fails():
    with pytest.raises(measure.DeadCircuit):
        measure.gain(step_run(0.0, 1e-3, dead=True))


def test_gain_inverted_output_fails():
    with pytest.raises(measure.DeadCircuit):
        measure.gain(step_run(0.0, 1e-3, gain=-100.0))


# Function

@pytest.mark.parametrize("first, second", [(4e-3, -4e-3), (-4e-3, 4e-3)])
def test_function_extremes_in_both_orders(first, second):
    figures = measure.function(step_run(first, second, ripple=0.03))
    assert figures["gain_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["out_max_v"] == pytest.approx(VREF + 0.4 + 0.015, abs=1e-3)
    assert figures["out_min_v"] == pytest.approx(VREF - 0.4 - 0.015, abs=1e-3)


def entry_run(dip=0.0, bump=0.0, tail=15e-6):
    run = step_run(4e-3, -4e-3, ripple=0.03, end=650e-6 + tail)
    time = run["time"]
    entry = 650e-6
    run["pd"] = np.where((time < 5e-6) | (time > entry), 1.8, 0.0)
    # After PD rises OUT heads for VREF, with a dip and then a bump on the way
    after = time > entry
    run["out"] = np.where(after, VREF + (run["out"][np.searchsorted(time, entry)] - VREF) * np.exp(-(time - entry) / 2e-6), run["out"])
    run["out"] = run["out"] - dip * np.exp(-((time - entry - 1e-6) / 0.2e-6) ** 2) + bump * np.exp(-((time - entry - 5e-6) / 0.2e-6) ** 2)
    return run


def test_function_without_power_down_has_no_entry_figures():
    assert "entry_min_v" not in measure.function(step_run(4e-3, -4e-3))


@pytest.mark.parametrize("dip, bump", [(0.2, 0.0), (0.0, 0.6), (0.1, 0.3)])
def test_function_power_down_entry_range(dip, bump):
    run = entry_run(dip=dip, bump=bump)
    figures = measure.function(run)
    entry = np.searchsorted(run["time"], 650e-6)
    start = run["out"][entry]
    assert figures["gain_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["out_min_v"] == pytest.approx(VREF - 0.4 - 0.015, abs=1e-3)
    assert figures["entry_min_v"] == pytest.approx(min(start, VREF - (VREF - start) * math.exp(-0.5) - dip), abs=2e-3)
    assert figures["entry_max_v"] == pytest.approx(max(VREF, VREF - (VREF - start) * math.exp(-2.5) + bump), abs=2e-3)


def test_function_run_cut_at_power_down_fails():
    with pytest.raises(measure.BadWaves):
        measure.function(entry_run(tail=0.2e-6))


def test_function_dead_circuit_fails():
    with pytest.raises(measure.DeadCircuit):
        measure.function(step_run(4e-3, -4e-3, dead=True))


def short_run(dead=False, ready_at=226e-6):
    """As benches/function_short.sp drives it, with the loop's time constant at tt."""
    run = step_run(4e-3, -4e-3, ripple=0.03, step_at=230e-6, end=420e-6, tau=19e-6, dead=dead)
    run["pd"] = np.where(run["time"] < 5e-6, 1.8, 0.0)
    run["ready"] = np.where(run["time"] < ready_at, 0.0, 1.8)
    # the chopper phase switches on every CLK period from two cycles after release on
    cycles = np.floor((run["time"] - 41.67e-6) * measure.CLOCK_HZ)
    run["xdut.chop"] = np.where(cycles >= 0, 1.8 * (cycles % 2), 0.0)
    return run


def test_function_short_gain():
    # the -4 mV level is read 8 time constants after the step, 0.001 dB short of final
    assert measure.function_short(short_run())["gain_db"] == pytest.approx(40.0, abs=0.003)


def test_function_short_reads_the_last_four_periods():
    run = short_run()
    end = run["time"][-1]
    early = (run["time"] > end - 12 * PERIOD) & (run["time"] < end - 4 * PERIOD)
    run["out"] = run["out"] + np.where(early, 0.01, 0.0)
    assert measure.function_short(run)["gain_db"] == pytest.approx(40.0, abs=0.003)
    assert abs(measure.function(run)["gain_db"] - 40.0) > 0.05


def test_function_short_dead_circuit_fails():
    with pytest.raises(measure.DeadCircuit):
        measure.function_short(short_run(dead=True))


def test_function_short_early_ready_fails():
    # READY 100 us early: the controller lost its count, as the trapezoidal rule made it do
    with pytest.raises(measure.DeadCircuit):
        measure.function_short(short_run(ready_at=125e-6))


def test_function_short_ready_glitch_fails():
    run = short_run()
    glitch = (run["time"] > 300e-6) & (run["time"] < 300.01e-6)
    run["ready"] = np.where(glitch, 0.0, run["ready"])
    with pytest.raises(measure.DeadCircuit):
        measure.function_short(run)


def test_function_short_chop_glitch_fails():
    # a 4 ns runt on the chopper phase, as the flat controller's flops gave at ss_cold
    run = short_run()
    edge = 41.67e-6 + 56.5 / measure.CLOCK_HZ
    glitch = (run["time"] > edge) & (run["time"] < edge + 4e-9)
    run["xdut.chop"] = np.where(glitch, 1.8 - run["xdut.chop"], run["xdut.chop"])
    with pytest.raises(measure.DeadCircuit, match="chopper phase"):
        measure.function_short(run)


def test_function_short_chop_stopped_fails():
    run = short_run()
    run["xdut.chop"] = np.where(run["time"] > 300e-6, run["xdut.chop"][np.searchsorted(run["time"], 300e-6)],
                                run["xdut.chop"])
    with pytest.raises(measure.DeadCircuit, match="chopper phase stopped"):
        measure.function_short(run)


def test_function_short_without_chop_fails():
    run = short_run()
    del run["xdut.chop"]
    with pytest.raises(measure.BadWaves):
        measure.function_short(run)


# Wake

def wake_run(tau=20e-6, delay=10e-6, ready_at=220e-6, ready_rising=True, dead=False, ripple=0.02, end=560e-6, kick=0.0,
             offset=0.0, gain=100.0, check_at=340e-6, release=None):
    time = np.linspace(0, end, 112001)
    fall = 20e-6
    pd = np.where(time < fall, 1.8, 0.0)
    sig = np.where(time < check_at, 1e-3, 0.0)
    out = VREF + triangle(time, ripple) * (time > fall)
    if not dead:
        out = out + settling(time, fall + delay, gain * (1e-3 + offset), tau) - settling(time, check_at, gain * 1e-3, tau)
    # a short kick 0.5 us after PD falls, up or down
    out = out + kick * np.exp(-((time - fall - 0.5e-6) / 0.1e-6) ** 2)
    high = time >= fall + ready_at
    ready = np.where(high if ready_rising else ~high, 1.8, 0.0)
    run = waves(time, out, sig, pd=pd, ready=ready)
    if release is not None:
        run["amp_hold"] = np.where(time < fall + release, 1.8, 0.0)
    return run


def test_wake_time_and_ready():
    figures = measure.wake(wake_run())
    # The one-period average ending at t enters the 1 mV band one period after the start of the
    # window that does, shortened by the averaging itself.
    tau = 20e-6
    expected = 10e-6 + PERIOD + tau * math.log(100 * tau / PERIOD * (1 - math.exp(-PERIOD / tau)))
    assert figures["wake_us"] == pytest.approx(expected * 1e6, abs=1.5)
    assert figures["ready_us"] == pytest.approx(220.0, abs=0.1)
    assert figures["ready_margin_us"] == pytest.approx(220.0 - expected * 1e6, abs=1.5)


@pytest.mark.parametrize("kick", [0.6, -0.45])
def test_wake_output_range_catches_a_kick_either_way(kick):
    figures = measure.wake(wake_run(kick=kick))
    at_kick = VREF + kick + triangle(np.array(20.5e-6), 0.02)
    assert figures["out_max_v"] == pytest.approx(max(at_kick, VREF + 0.1 + 0.01), abs=2e-3)
    assert figures["out_min_v"] == pytest.approx(min(at_kick, VREF - 0.01), abs=2e-3)


@pytest.mark.parametrize("offset_v", [60e-6, -60e-6])
def test_wake_offset_within_the_specification_is_alive(offset_v):
    figures = measure.wake(wake_run(offset=offset_v))
    assert figures["wake_us"] == pytest.approx(measure.wake(wake_run())["wake_us"], abs=3.0)


@pytest.mark.parametrize("kick", [0.012, -0.008])
def test_wake_hold_deviation_reads_a_kick_before_release(kick):
    # the kick peaks 0.5 us after PD falls, inside a hold that ends at 10 us
    figures = measure.wake(wake_run(kick=kick, release=10e-6, ripple=0.0))
    assert figures["hold_dev_mv"] == pytest.approx(abs(kick) * 1e3, abs=0.2)


def test_wake_hold_deviation_ends_at_release():
    # released 0.3 us after PD falls, before the kick's peak at 0.5 us
    early = measure.wake(wake_run(kick=0.05, release=0.3e-6, ripple=0.0))["hold_dev_mv"]
    late = measure.wake(wake_run(kick=0.05, release=10e-6, ripple=0.0))["hold_dev_mv"]
    assert early < 0.6 * late
    assert late == pytest.approx(50.0, abs=0.5)


def test_wake_without_hold_column_has_no_hold_figure():
    assert "hold_dev_mv" not in measure.wake(wake_run())


def test_wake_hold_never_released_fails():
    with pytest.raises(measure.DeadCircuit):
        measure.wake(wake_run(release=1.0))


def test_wake_check_step_at_half_gain_fails():
    with pytest.raises(measure.DeadCircuit):
        measure.wake(wake_run(gain=50.0))


def test_wake_without_check_step_fails():
    with pytest.raises(measure.BadWaves):
        measure.wake(wake_run(check_at=1.0))


def test_wake_slower_circuit_reads_longer():
    fast = measure.wake(wake_run(tau=15e-6))["wake_us"]
    slow = measure.wake(wake_run(tau=30e-6))["wake_us"]
    assert slow > fast * 1.5


def test_wake_dead_circuit_fails():
    with pytest.raises(measure.DeadCircuit):
        measure.wake(wake_run(dead=True))


def test_wake_ready_falling_only_fails():
    run = wake_run(ready_rising=False)
    with pytest.raises(measure.DeadCircuit):
        measure.wake(run)


def test_wake_unsettled_at_end_fails():
    with pytest.raises(measure.DeadCircuit):
        measure.wake(wake_run(tau=80e-6))


# Test mode

def mode_run(gain=100.0, dead=False):
    time = np.linspace(0, 1100e-6, 110001)
    fall = 5e-6
    pd = np.where(time < fall, 1.8, 0.0)
    swap = 550e-6
    ready = np.where(((time > 220e-6) & (time < swap)) | ((time > swap + 200e-6) & (time < 1090e-6)), 1.8, 0.0)
    step = VREF / 900
    out = VREF + triangle(time, 0.02)
    if not dead:
        out = out - settling(time, swap, gain * step, 20e-6)
    return waves(time, out, np.zeros_like(time), pd=pd, ready=ready)


def test_testmode_gain():
    assert measure.testmode(mode_run(gain=99.0))["gain_db"] == pytest.approx(20 * math.log10(99.0), abs=0.01)


def test_testmode_dead_circuit_fails():
    with pytest.raises(measure.DeadCircuit):
        measure.testmode(mode_run(dead=True))


def test_testmode_without_second_half_period_fails():
    run = mode_run()
    run["ready"] = np.where(run["time"] < 540e-6, run["ready"], 0.0)
    with pytest.raises(measure.DeadCircuit):
        measure.testmode(run)
