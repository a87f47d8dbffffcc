import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
HEADER = "time v(avdd) v(vdd_level) ok bias_ok icas"
TOP, BOTTOM = measure.SENSOR_TOP, measure.SENSOR_BOTTOM
HOLD, SWEEP = 60e-6, 0.8e-3
END = 2 * HOLD + 2 * SWEEP
UNIT = 3e-6
# the synthetic branch current: rising 10 %/V above the bend, falling 50 %/V below it
BEND = 1.5


def branch(avdd):
    return UNIT * np.where(avdd >= BEND, 1 + 0.1 * (avdd - BEND), 1 - 0.5 * (BEND - avdd))


def expected_knee(vdd):
    """Where the branch current is 5 % below its value at vdd, from the closed form of branch()."""
    target = 0.95 * (1 + 0.1 * (vdd - BEND))
    return BEND - (1 - target) / 0.5


def sweep_run(trip=1.47, release=1.52, vdd=1.8, shown_at=1e-6, timer=12e-6, step=0.2e-6, bottom=BOTTOM,
              down_edges=(), up_edges=(), bias_ok_stuck=False, bias_ok_back=None, current=branch):
    """The sweep deck's waves: AVDD held at 1.98 V, down to 1.2 V over 0.8 ms and back, held again.

    ok is set by the levels with hysteresis, starting low until shown_at. Extra edges toggle
    ok at those times, and bias_ok follows ok at once when it falls and `timer` after it rises,
    or on the way up at the level bias_ok_back where one is given."""
    time = np.linspace(0, END, int(round(END / step)) + 1)
    avdd = np.interp(time, [0, HOLD, HOLD + SWEEP, HOLD + 2 * SWEEP, END], [TOP, TOP, bottom, TOP, TOP])
    falling = time <= HOLD + SWEEP
    state = np.where(falling, avdd > trip, avdd > release) & (time >= shown_at)
    for edge in (*down_edges, *up_edges):
        state ^= time >= edge
    delayed = np.interp(time - timer, time, state.astype(float), left=0.0) > 0.5
    held = state & delayed
    if bias_ok_back is not None:
        held = np.where(falling, held, avdd > bias_ok_back)
    if bias_ok_stuck:
        held = np.ones_like(state)
    return {"time": time, "avdd": avdd, "vdd_level": np.full_like(time, vdd), "ok": avdd * state,
            "bias_ok": avdd * held, "icas": current(avdd)}


def at_level(level, rising=False):
    """When the synthetic sweep passes an AVDD level."""
    part = (TOP - level) / (TOP - BOTTOM) * SWEEP
    return HOLD + (2 * SWEEP - part if rising else part)


def write_sweep(path, run, header=HEADER, every=1):
    names = ["time", "avdd", "vdd_level", "ok", "bias_ok", "icas"]
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in zip(*(run[name][::every] for name in names)):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


# Figures

def test_known_answer():
    figures = measure.sensor_figures(sweep_run(trip=1.47, release=1.52))
    assert figures["trip_v"] == pytest.approx(1.47, abs=0.5e-3)
    assert figures["release_v"] == pytest.approx(1.52, abs=0.5e-3)
    assert figures["knee_v"] == pytest.approx(1.457, abs=0.5e-3)
    assert figures["trip_margin_mv"] == pytest.approx(13.0, abs=0.5)


@pytest.mark.parametrize("vdd", [1.62, 1.8, 1.98])
def test_knee_is_taken_against_the_corner_level(vdd):
    figures = measure.sensor_figures(sweep_run(vdd=vdd))
    assert figures["knee_v"] == pytest.approx(expected_knee(vdd), abs=0.5e-3)
    assert figures["trip_margin_mv"] == pytest.approx((1.47 - expected_knee(vdd)) * 1e3, abs=0.5)


@pytest.mark.parametrize("trip, release", [(1.42, 1.61), (1.56, 1.58)])
def test_trip_below_the_knee_reads_negative(trip, release):
    figures = measure.sensor_figures(sweep_run(trip=trip, release=release))
    assert figures["trip_margin_mv"] == pytest.approx((trip - 1.457) * 1e3, abs=0.5)
    assert figures["release_v"] == pytest.approx(release, abs=0.5e-3)


def test_knee_is_the_first_drop():
    """A branch that droops 5 % early and recovers gives its knee at the first drop."""
    def drooping(avdd):
        return branch(avdd) * np.where(np.abs(avdd - 1.7) < 0.02, 0.9, 1.0)
    figures = measure.sensor_figures(sweep_run(current=drooping))
    assert figures["knee_v"] == pytest.approx(1.72, abs=1e-3)


def test_knee_ignores_the_hold_kick():
    """Stage 2's hold kicks the core's meter current for under a microsecond after the trip."""
    kick = at_level(1.49)

    def kicked(avdd):
        time = np.linspace(0, END, len(avdd))
        return branch(avdd) * np.where(np.abs(time - kick) < 0.4e-6, 0.9, 1.0)
    figures = measure.sensor_figures(sweep_run(current=kicked))
    assert figures["knee_v"] == pytest.approx(1.457, abs=0.5e-3)


# Failures

def test_sensor_never_showing_ok_fails():
    with pytest.raises(measure.DeadCircuit, match="never showed ok"):
        measure.sensor_figures(sweep_run(shown_at=2 * END))


def test_bias_ok_not_up_by_the_fall_fails():
    with pytest.raises(measure.DeadCircuit, match="bias_ok never rose"):
        measure.sensor_figures(sweep_run(timer=70e-6))


def test_sensor_never_tripping_fails():
    with pytest.raises(measure.DeadCircuit, match="never fell"):
        measure.sensor_figures(sweep_run(trip=1.1, release=1.15))


def test_sensor_never_releasing_fails():
    with pytest.raises(measure.DeadCircuit, match="never released"):
        measure.sensor_figures(sweep_run(release=2.1))


@pytest.mark.parametrize("edges", [{"down_edges": (at_level(1.60), at_level(1.58))},
                                   {"up_edges": (at_level(1.55, rising=True), at_level(1.56, rising=True))}])
def test_chattering_sensor_fails(edges):
    with pytest.raises(measure.DeadCircuit, match="times as AVDD"):
        measure.sensor_figures(sweep_run(**edges))


def test_bias_ok_not_falling_with_ok_fails():
    with pytest.raises(measure.DeadCircuit, match="did not fall"):
        measure.sensor_figures(sweep_run(bias_ok_stuck=True))


@pytest.mark.parametrize("level", [2.1, 1.5])
def test_bias_ok_not_back_after_ok_fails(level):
    with pytest.raises(measure.DeadCircuit, match="did not rise again"):
        measure.sensor_figures(sweep_run(bias_ok_back=level))


def test_dead_branch_fails():
    with pytest.raises(measure.DeadCircuit, match="carries"):
        measure.sensor_figures(sweep_run(current=lambda avdd: np.zeros_like(avdd)))


def test_sweep_short_of_the_knee_fails():
    with pytest.raises(measure.BadWaves, match="knee"):
        measure.sensor_figures(sweep_run(current=lambda avdd: np.full_like(avdd, UNIT)))


def test_other_sweep_fails():
    with pytest.raises(measure.BadWaves, match="AVDD runs"):
        measure.sensor_figures(sweep_run(bottom=1.4))


# Reading

def test_read_round_trip(tmp_path):
    run = sweep_run()
    write_sweep(tmp_path / "waves.txt", run, every=5)
    read = measure.read_waves(str(tmp_path / "waves.txt"), measure.SENSOR_COLUMNS)
    assert np.allclose(read["icas"], run["icas"][::5])
    assert measure.sensor_figures(read)["trip_v"] == pytest.approx(1.47, abs=1e-3)


def test_read_missing_sensor_column(tmp_path):
    write_sweep(tmp_path / "waves.txt", sweep_run(), header=HEADER.replace(" icas", " itail"))
    with pytest.raises(measure.BadWaves, match="icas"):
        measure.read_waves(str(tmp_path / "waves.txt"), measure.SENSOR_COLUMNS)


def run_main(folder, bench="sensor"):
    return subprocess.run([sys.executable, measure.__file__, bench], env=os.environ | {"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


@pytest.mark.parametrize("bench", ["sensor", "sensor_sweep"])
def test_main_prints_figures(tmp_path, bench):
    write_sweep(tmp_path / "waves.txt", sweep_run(), every=5)
    done = run_main(tmp_path, bench)
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(lines) == {"trip_v", "release_v", "knee_v", "trip_margin_mv"}
    assert float(lines["release_v"]) == pytest.approx(1.52, abs=1e-3)


def test_main_fails_on_a_dead_sensor(tmp_path):
    write_sweep(tmp_path / "waves.txt", sweep_run(release=2.1), every=5)
    done = run_main(tmp_path)
    assert done.returncode == 1
    assert "DeadCircuit" in done.stderr and "never released" in done.stderr
    assert "trip_v" not in done.stdout


def test_main_fails_on_garbled_waves(tmp_path):
    shutil.copy(os.path.join(CASES, "sensor_garbled_waves.txt"), tmp_path / "waves.txt")
    done = run_main(tmp_path)
    assert done.returncode == 1
    assert "BadWaves" in done.stderr
    assert "trip_v" not in done.stdout
