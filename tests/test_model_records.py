import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import model_records  # noqa: E402
import plot_wake  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VREF = model_records.VREF
LEVELS = model_records.FIRST_LEVEL + model_records.LEVEL_STEP * np.arange(model_records.LEVELS)
PARAMETERS = """// groca model parameters at tt, written by benches/model.py from its block runs
`define GROCA_VDD 1.8
`define GROCA_DVDD 1.8
`define GROCA_PARAMS .GAIN(99.9522), .TAU_US(17.8826), .RELEASE_LEAD_US(-0.000713069), .OFFSET_UV(-9.47848), .RIPPLE_MVPP(4.07357)
`define GROCA_NOISE_NV_RTHZ 33.958
"""


def write(path, text):
    path.write_text(text)
    return str(path)


# Parameters

def test_parameters_are_read_with_their_source_line(tmp_path):
    read = model_records.read_parameters(write(tmp_path / "tt.svh", PARAMETERS))
    assert read["source"] == "groca model parameters at tt, written by benches/model.py from its block runs"
    assert read["vdd"] == 1.8 and read["dvdd"] == 1.8
    assert read["parameters"]["GAIN"] == 99.9522
    assert read["parameters"]["RELEASE_LEAD_US"] == -0.000713069
    assert read["parameters"]["NOISE_NV_RTHZ"] == 33.958


@pytest.mark.parametrize("broken", [
    PARAMETERS.replace("`define GROCA_NOISE_NV_RTHZ 33.958\n", ""),
    PARAMETERS.replace(".GAIN(99.9522), ", ""),
    PARAMETERS.replace("OFFSET_UV(-9.47848)", "OFFSET_UV(-9.4x)"),
    PARAMETERS.replace("GROCA_VDD 1.8", "GROCA_VDD nan"),
])
def test_garbled_parameters_fail(tmp_path, broken):
    with pytest.raises(model_records.RecordError):
        model_records.read_parameters(write(tmp_path / "tt.svh", broken))


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(model_records.RecordError, match="no such file"):
        model_records.read_parameters(str(tmp_path / "tt.svh"))


# Linearity

def bowed(gain=99.9, offset=-9.5e-6, bow=0.0):
    """A line with a parabolic bow whose least-squares line is the line itself, since the
    levels are symmetric about zero and the parabola has zero mean over them."""
    parabola = LEVELS ** 2 - np.mean(LEVELS ** 2)
    return VREF + gain * (LEVELS + offset) + bow * parabola


@pytest.mark.parametrize("bow", [2.0, -2.0])
def test_linearity_known_line_and_bow(bow):
    gain, offset = 99.9, -9.5e-6
    figures = model_records.linearity(LEVELS, bowed(gain, offset, bow))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(gain), abs=1e-9)
    assert figures["gain"] == pytest.approx(gain, rel=1e-9)
    assert figures["offset_uv"] == pytest.approx(-9.5, abs=1e-6)
    # largest at the ends of the range, with the bow's sign
    end = bow * (16e-6 - np.mean(LEVELS ** 2)) / gain * 1e6
    assert figures["worst_uv"] == pytest.approx(end, rel=1e-6)
    assert abs(figures["worst_mv"]) == pytest.approx(4.0)
    assert figures["out_low_v"] == pytest.approx(VREF + gain * (-4e-3 + offset) + bow * (16e-6 - np.mean(LEVELS ** 2)))
    assert figures["out_high_v"] > figures["out_low_v"]


@pytest.mark.parametrize("first, second", [(5.0, -3.0), (-5.0, 3.0), (3.0, -5.0), (-3.0, 5.0)])
def test_linearity_picks_the_largest_deviation_in_either_order(first, second):
    gain = 100.0
    out = VREF + gain * LEVELS
    at_first, at_second = 20, 50
    out[at_first] += gain * first * 1e-6
    out[at_second] += gain * second * 1e-6
    figures = model_records.linearity(LEVELS, out)
    larger, where = (first, at_first) if abs(first) > abs(second) else (second, at_second)
    # the two spikes also move the fitted line, by a few tenths of a uV at most
    assert figures["worst_uv"] == pytest.approx(larger, abs=0.3)
    assert figures["worst_mv"] == pytest.approx(LEVELS[where] * 1e3)


def test_linearity_inverted_gain_fails():
    with pytest.raises(model_records.RecordError, match="falls"):
        model_records.linearity(LEVELS, VREF - 100 * LEVELS)


def write_levels(path, levels, out, header="level_mv out_v"):
    lines = [header] + [f"{level * 1e3:.4f} {value:.9e}" for level, value in zip(levels, out)]
    return write(path, "\n".join(lines) + "\n")


def test_levels_are_read_in_volts(tmp_path):
    level, out = model_records.read_levels(write_levels(tmp_path / "linearity.txt", LEVELS, bowed()))
    assert level[0] == pytest.approx(-4e-3) and level[-1] == pytest.approx(4e-3)
    model_records.check_levels(level)
    assert out == pytest.approx(bowed(), abs=1e-9)


@pytest.mark.parametrize("text", [
    "level_mv out_v\n-4.0 0.5\n-3.9 0.51\n-3.8 x\n",
    "level out\n-4.0 0.5\n-3.9 0.51\n-3.8 0.52\n",
    "level_mv out_v\n-4.0 0.5\n-3.9 0.51 0.3\n-3.8 0.52\n",
    "level_mv out_v\n-4.0 0.5\n-3.9 0.51\n-3.9 0.52\n",
    "level_mv out_v\n-4.0 0.5\n-3.9 0.51\n",
    "",
])
def test_garbled_levels_fail(tmp_path, text):
    with pytest.raises(model_records.RecordError):
        model_records.read_levels(write(tmp_path / "linearity.txt", text))


def test_short_level_list_fails(tmp_path):
    level, _ = model_records.read_levels(write_levels(tmp_path / "linearity.txt", LEVELS[:40], bowed()[:40]))
    with pytest.raises(model_records.RecordError, match="40 levels"):
        model_records.check_levels(level)


def test_missing_levels_fail(tmp_path):
    with pytest.raises(model_records.RecordError, match="no such file"):
        model_records.read_levels(str(tmp_path / "linearity.txt"))


# Spectrum

INTERVAL = 2e-6


def triangle(time, peak_to_peak, frequency):
    phase = (time * frequency) % 1.0
    return peak_to_peak * (np.abs(2 * phase - 1) - 0.5)


def synthetic_record(density=3.4e-6, ripple=4e-3, gain=100.0, offset=-10e-6, seconds=2.0, seed=7):
    """White noise of a known one-sided density at OUT, plus a triangle at the chopper frequency."""
    time = 0.3e-3 + INTERVAL * np.arange(int(round(seconds / INTERVAL)))
    noise = np.random.default_rng(seed).normal(0.0, density * math.sqrt(1 / (2 * INTERVAL)), len(time))
    return time, VREF + gain * offset + noise + triangle(time, ripple, model_records.CHOP_HZ)


def test_spectrum_known_noise_and_ripple():
    density, ripple, gain = 3.4e-6, 4e-3, 100.0
    time, out = synthetic_record(density, ripple, gain)
    figures = model_records.spectrum_figures(time, out, gain, density / gain * 1e9)
    expected = density / gain * math.sqrt(249.5) * 1e6
    assert figures["expected_uvrms"] == pytest.approx(expected, rel=1e-9)
    # one record, about 500 bins in the band: a few percent of scatter
    assert figures["noise_uvrms"] == pytest.approx(expected, rel=0.08)
    assert figures["noise_ratio"] == pytest.approx(1.0, abs=0.08)
    assert figures["density_nv_rthz"] == pytest.approx(density / gain * 1e9, rel=0.08)
    assert figures["chop_khz"] == pytest.approx(120.0, abs=0.01)
    assert figures["ripple_mv"] == pytest.approx(4 * ripple / math.pi ** 2 * 1e3, rel=0.01)
    assert figures["triangle_mvpp"] == pytest.approx(ripple * 1e3, rel=0.01)
    assert figures["offset_uv"] == pytest.approx(-10.0, abs=0.5)
    assert figures["resolution_hz"] == pytest.approx(0.5)
    assert figures["out_mvpp"] > ripple * 1e3
    total = math.sqrt(ripple ** 2 / 12 + density ** 2 / (2 * INTERVAL))
    assert figures["out_mvrms"] == pytest.approx(total * 1e3, rel=0.02)


def test_periodogram_is_calibrated_for_a_tone_and_for_white_noise():
    time = INTERVAL * np.arange(100000)
    frequency, density = model_records.periodogram(0.3 + 2e-3 * np.sin(2 * np.pi * 10e3 * time), INTERVAL)
    assert np.sum(density) * frequency[1] == pytest.approx((2e-3) ** 2 / 2, rel=1e-6)
    sigma = 1e-3
    noise = np.random.default_rng(3).normal(0.0, sigma, len(time))
    frequency, density = model_records.periodogram(noise, INTERVAL)
    assert np.mean(density[1:-1]) == pytest.approx(2 * sigma ** 2 * INTERVAL, rel=0.02)


def test_band_power_integrates_exactly_between_off_bin_edges():
    frequency = 0.5 * np.arange(1001)
    assert model_records.band_power(frequency, np.full_like(frequency, 4.0), 0.5, 250.0) == pytest.approx(4 * 249.5)
    assert model_records.band_power(frequency, np.full_like(frequency, 4.0), 0.7, 249.8) == pytest.approx(4 * 249.1)
    # a linear density, for which the trapezoid rule is exact
    assert model_records.band_power(frequency, frequency, 0.7, 249.8) == pytest.approx((249.8 ** 2 - 0.7 ** 2) / 2)
    with pytest.raises(model_records.RecordError):
        model_records.band_power(frequency, frequency, 0.5, 600.0)


@pytest.mark.parametrize("amplitudes", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_tone_picks_the_larger_of_two_in_either_order(amplitudes):
    time = INTERVAL * np.arange(500000)
    tones = (119.6e3, 120.3e3)
    out = sum(amplitude * np.sin(2 * np.pi * tone * time) for amplitude, tone in zip(amplitudes, tones))
    frequency, density = model_records.periodogram(out, INTERVAL)
    found, amplitude, _ = model_records.tone(frequency, density, 120e3)
    larger = int(np.argmax(amplitudes))
    assert found == pytest.approx(tones[larger], abs=2.0)
    assert amplitude == pytest.approx(amplitudes[larger], rel=0.01)


def test_display_spectrum_keeps_the_tone_height():
    time, out = synthetic_record(seconds=0.2)
    frequency, density = model_records.periodogram(out, INTERVAL)
    _, _, lobe = model_records.tone(frequency, density, model_records.CHOP_HZ)
    shown_frequency, shown_density = model_records.display_spectrum(frequency, density, lobe)
    assert np.max(shown_density) == np.max(density[1:])
    assert np.all(np.diff(shown_frequency) > 0) and shown_frequency[0] > 0
    assert len(shown_frequency) < 400


def write_record(path, time, out):
    lines = ["time out"] + [f"{t:.9e} {value:.9e}" for t, value in zip(time, out)]
    return write(path, "\n".join(lines) + "\n")


def test_record_is_read_and_checked_for_even_sampling(tmp_path):
    time, out = synthetic_record(seconds=1e-3)
    read_time, read_out = model_records.read_record(write_record(tmp_path / "a.txt", time, out))
    assert read_time == pytest.approx(time, abs=1e-15) and read_out == pytest.approx(out, abs=1e-9)
    time[100] += 0.5e-6
    with pytest.raises(model_records.RecordError, match="evenly"):
        model_records.read_record(write_record(tmp_path / "b.txt", time, out))
    with pytest.raises(model_records.RecordError):
        model_records.read_record(write(tmp_path / "c.txt", "time out\n0 0.9\n2e-6 inf\n"))


# Runs

def test_a_corner_without_parameters_gets_a_failed_row(tmp_path, capsys):
    doc = tmp_path / "doc"
    status = model_records.main(["model_records.py", str(tmp_path / "runs"), str(doc), "--corners", "nowhere",
                                 "--command", "make model-records"])
    assert status == 1
    for name in ("model_linearity.md", "model_spectrum.md"):
        text = (doc / name).read_text()
        assert text.splitlines()[0].startswith("*Generated by `make model-records`")
        assert "comes from the model" in text
        assert "| nowhere | - |" in text and "failed:" in text and "no such file" in text
        assert "no plot" in text
    assert not (doc / "model_linearity.png").exists()
    assert "failed" in capsys.readouterr().err


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_short_spectrum_run(tmp_path):
    shutil.copy(os.path.join(ROOT, "model", "params", "tt.svh"), tmp_path / "groca_params.svh")
    path = model_records.run_bench(str(tmp_path), "spectrum", [("RECORD_S", 2e-3)])
    time, out = model_records.read_record(path)
    assert len(time) == 1000
    assert model_records.sample_interval(time) == pytest.approx(2e-6)
    assert abs(np.mean(out) - VREF) < 5e-3


# Wake plot reading

def wake_waves(ready_at=200e-6, pd_at=20e-6, check_at=340e-6, end=560e-6):
    time = np.linspace(0, end, 5601)
    signal = np.where(time < check_at, 1e-3, 0.0)
    out = np.where(time < pd_at + 30e-6, VREF, VREF + 0.1 * (1 - np.exp(-(time - pd_at - 30e-6) / 18e-6)))
    out = np.where(time < check_at, out, VREF)
    high, low = np.full_like(time, 1.8), np.zeros_like(time)
    return {"time": time, "v(out)": out, "v(vref)": high / 2, "sig": signal, "v(pd)": np.where(time < pd_at, high, low),
            "v(ready)": np.where(time > ready_at, high, low) if ready_at else low, "v(dvdd)": high,
            "iavdd": np.full_like(time, 32e-6)}


def write_waves(path, waves):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    return write(path, "\n".join(lines) + "\n")


def test_wake_is_read_from_pd_falling(tmp_path):
    wake = plot_wake.read_wake(write_waves(tmp_path / "waves.txt", wake_waves()))
    assert wake["ready"] == pytest.approx(180e-6, abs=0.2e-6)
    assert wake["stop"] == pytest.approx(320e-6, abs=0.2e-6)
    assert wake["time"][0] == pytest.approx(-plot_wake.BEFORE, abs=0.1e-6)
    assert wake["time"][-1] <= wake["stop"]
    assert wake["mean"][-1] == pytest.approx(VREF + 0.1, abs=1e-3)
    assert np.all(wake["mean_time"] <= wake["stop"])


def test_wake_without_ready_fails(tmp_path):
    with pytest.raises(plot_wake.WakePlotError, match="READY never rises"):
        plot_wake.read_wake(write_waves(tmp_path / "waves.txt", wake_waves(ready_at=None)))


@pytest.mark.parametrize("text", ["", "time v(out)\n0 0.9\n", "time v(out) v(vref) sig v(pd) v(ready) v(dvdd) iavdd\n0 0.9 x\n"])
def test_garbled_wake_fails(tmp_path, text):
    with pytest.raises(plot_wake.WakePlotError):
        plot_wake.read_wake(write(tmp_path / "waves.txt", text))


def make_run(folder, skip=None):
    for corner in plot_wake.CORNERS:
        for kind, path in plot_wake.WAVES.items():
            if (corner, kind) != skip:
                write_waves(folder / "spec" / "model" / corner / path, wake_waves())
    return str(folder)


def test_wake_run_with_a_missing_file_or_folder_fails(tmp_path, capsys):
    run = make_run(tmp_path / "run", skip=("ff_hot", "model"))
    assert plot_wake.main(["plot_wake.py", run, str(tmp_path / "wake.png")]) == 1
    assert "ff_hot/model/waves.txt: no such file" in capsys.readouterr().err
    assert plot_wake.main(["plot_wake.py", str(tmp_path / "nothing"), str(tmp_path / "wake.png")]) == 1
    assert "no such folder" in capsys.readouterr().err
    assert not (tmp_path / "wake.png").exists()


def test_wake_plot_is_written(tmp_path):
    pytest.importorskip("matplotlib")
    run = make_run(tmp_path / "run")
    output = tmp_path / "wake.png"
    assert plot_wake.main(["plot_wake.py", run, str(output)]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and output.stat().st_size < 80000


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_a_bench_that_stops_gives_its_fatal_message(tmp_path):
    # supplies below range keep the model powered down, so READY never rises
    text = open(os.path.join(ROOT, "model", "params", "tt.svh")).read().replace("GROCA_VDD 1.8", "GROCA_VDD 1.0")
    write(tmp_path / "groca_params.svh", text)
    with pytest.raises(model_records.RecordError, match="READY has not risen"):
        model_records.run_bench(str(tmp_path), "spectrum", [("RECORD_S", 1e-3)])
