import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from cunris.waveform import (
    MeasurementError,
    NotSettled,
    crossings,
    envelope,
    frequency,
    read_wrdata,
    settled_swing,
    startup,
    steady,
    step_error,
)

CASES = Path(__file__).parent / "cases"
F = 61.3e9
SWING = 0.8  # V pp differential
PHASE = 0.3
STEP = 0.25e-12
WINDOW = 0.3e-9
HALF_PERIOD = 0.5 / F


# SYNTHETIC SIGNALS

def uniform_time(stop, step=STEP):
    return np.arange(0.0, stop, step)


def jittered_time(stop, seed=7):
    steps = np.random.default_rng(seed).uniform(0.15e-12, 0.35e-12, int(stop / 0.15e-12) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t < stop]


def van_der_pol(start=1e-3, tau=0.2e-9, swing=SWING):
    # Amplitude of a van der Pol start-up, growing from start to swing.
    k = (swing / start) ** 2 - 1
    shape = lambda x: swing / np.sqrt(1 + k * np.exp(-2 * x / tau))
    t90 = tau / 2 * math.log(k / (1 / 0.81 - 1))
    return shape, t90


def second_order(overshoot=0.05, rate=4e9, swing=SWING):
    # Underdamped step response whose first peak exceeds the final value by overshoot.
    w = rate * math.pi / -math.log(overshoot)
    shape = lambda x: swing * (1 - np.exp(-rate * x) * (np.cos(w * x) + rate / w * np.sin(w * x)))
    t90 = brentq(lambda x: shape(x) / swing - 0.9, 0.0, math.pi / w)
    return shape, t90


def oscillation(t, shape, t0=0.0, f=F):
    x = np.clip(t - t0, 0.0, None)
    return np.where(t >= t0, shape(x) / 2 * np.sin(2 * math.pi * f * x + PHASE), 0.0)


def steady_sine(t, swing=SWING, f=F):
    return swing / 2 * np.sin(2 * math.pi * f * t + PHASE)


def write_wrdata(path, t, v, common=0.9):
    names = ["time", "v(outp)", "v(outn)"]
    with open(path, "w") as out:
        out.write(" ".join(f"{name:<20}" for name in names).rstrip() + "\n")
        for row in zip(t, common + v / 2, common - v / 2):
            out.write("  ".join(f"{value: .12e}" for value in row) + "\n")
    return path


# READING

def test_read_wrdata_round_trip(tmp_path):
    t = uniform_time(50e-12)
    v = steady_sine(t)
    names, data = read_wrdata(write_wrdata(tmp_path / "tran.txt", t, v))
    assert names == ["time", "v(outp)", "v(outn)"]
    assert data.shape == (t.size, 3)
    assert np.allclose(data[:, 0], t, rtol=1e-11, atol=0)
    assert np.allclose(data[:, 1] - data[:, 2], v, rtol=0, atol=1e-11)


@pytest.mark.parametrize(
    "name",
    [
        "absent.txt",
        "wrdata_empty.txt",
        "wrdata_header_only.txt",
        "wrdata_no_names.txt",
        "wrdata_text_in_number.txt",
        "wrdata_short_row.txt",
        "wrdata_nan.txt",
        "wrdata_time_backwards.txt",
        "wrdata_time_repeated.txt",
    ],
)
def test_read_wrdata_refuses_garbled_file(name):
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / name)


def test_read_wrdata_names_the_line():
    with pytest.raises(MeasurementError, match="line 4"):
        read_wrdata(CASES / "wrdata_short_row.txt")


# CROSSINGS, FREQUENCY AND ENVELOPE

def test_crossings_by_edge():
    t = uniform_time(0.2e-9)
    v = steady_sine(t)
    offset = PHASE / (2 * math.pi)
    rising = crossings(t, v, "rising")
    falling = crossings(t, v, "falling")
    assert np.allclose(rising, (np.arange(1, rising.size + 1) - offset) / F, rtol=0, atol=0.01e-12)
    assert np.allclose(falling, (np.arange(falling.size) + 0.5 - offset) / F, rtol=0, atol=0.01e-12)
    with pytest.raises(ValueError):
        crossings(t, v, "both")


def test_frequency_known_and_sign_free():
    t = jittered_time(1e-9)
    v = steady_sine(t)
    assert frequency(t, v) == pytest.approx(F, rel=1e-3)
    assert frequency(t, -v) == pytest.approx(F, rel=1e-3)
    assert frequency(t, v, start=0.5e-9) == pytest.approx(F, rel=1e-3)


def test_frequency_needs_three_crossings():
    t = uniform_time(30e-12)
    with pytest.raises(MeasurementError):
        frequency(t, steady_sine(t))


def test_envelope_is_peak_to_peak_at_cycle_midpoints():
    t = uniform_time(0.3e-9, step=1e-12)
    v = steady_sine(t)
    times, values = envelope(t, v)
    rising = crossings(t, v)
    assert np.allclose(times, 0.5 * (rising[:-1] + rising[1:]), rtol=0, atol=1e-16)
    assert np.allclose(values, SWING, rtol=2e-3)

    # a swapped sign cuts cycles at the other edge but still stamps mid-cycle
    times, values = envelope(t, -v)
    falling = crossings(t, v, "falling")
    assert np.allclose(times, 0.5 * (falling[:-1] + falling[1:]), rtol=0, atol=1e-16)
    assert np.allclose(values, SWING, rtol=2e-3)


# START-UP

def test_startup_known_answer():
    shape, t90 = van_der_pol()
    t = uniform_time(3.5e-9)
    result = startup(t, oscillation(t, shape), window=WINDOW)
    assert result["frequency"] == pytest.approx(F, rel=1e-3)
    assert result["swing"] == pytest.approx(SWING, rel=0.01)
    assert result["t90"] == pytest.approx(t90, abs=2e-12)
    assert 0.0 <= result["overshoot_pct"] < 0.2


def test_startup_swapped_sign_gives_same_figures():
    shape, t90 = van_der_pol()
    t = uniform_time(3.5e-9)
    v = oscillation(t, shape)
    straight = startup(t, v, window=WINDOW)
    swapped = startup(t, -v, window=WINDOW)
    assert swapped["frequency"] == pytest.approx(straight["frequency"], rel=1e-4)
    assert swapped["swing"] == pytest.approx(straight["swing"], rel=1e-3)

    # both within well under half a period of the true value
    assert abs(swapped["t90"] - t90) < HALF_PERIOD / 4
    assert abs(straight["t90"] - t90) < HALF_PERIOD / 4


def test_startup_overshoot_and_t0():
    t0 = 0.1e-9
    shape, t90 = second_order(overshoot=0.05)
    t = jittered_time(3.5e-9)
    result = startup(t, oscillation(t, shape, t0=t0), t0=t0, window=WINDOW)
    assert result["t90"] == pytest.approx(t90, abs=2e-12)
    assert result["overshoot_pct"] == pytest.approx(5.0, abs=0.3)
    assert result["swing"] == pytest.approx(SWING, rel=0.01)
    assert result["frequency"] == pytest.approx(F, rel=1e-3)


def test_still_rising_is_not_settled():
    t = uniform_time(2e-9)
    v = oscillation(t, lambda x: SWING * (1 - np.exp(-x / 1e-9)))
    with pytest.raises(NotSettled) as caught:
        settled_swing(t, v, WINDOW)
    error = caught.value
    assert error.last > error.previous
    assert f"{error.last * 1e3:.1f}" in str(error)
    assert f"{error.previous * 1e3:.1f}" in str(error)
    with pytest.raises(NotSettled):
        startup(t, v, window=WINDOW)


def test_settled_swing_within_tolerance():
    t = uniform_time(1e-9)
    assert settled_swing(t, steady_sine(t), WINDOW) == pytest.approx(SWING, rel=2e-3)


def test_small_swing_refused():
    shape, _ = van_der_pol(swing=0.15)
    t = uniform_time(3.5e-9)
    with pytest.raises(MeasurementError, match="below"):
        startup(t, oscillation(t, shape), window=WINDOW)


@pytest.mark.parametrize("f", [30e9, 80e9])
def test_frequency_out_of_range_refused(f):
    shape, _ = van_der_pol()
    t = uniform_time(3.5e-9)
    with pytest.raises(MeasurementError, match="outside"):
        startup(t, oscillation(t, shape, f=f), window=WINDOW)


def test_steady_frequency_is_taken_over_last_window():
    # the frequency pulls from 64 GHz down to F with a 0.2 ns time constant
    t = uniform_time(3e-9)
    pull, tau = 2.7e9, 0.2e-9
    phase = 2 * math.pi * (F * t + pull * tau * (1 - np.exp(-t / tau)))
    result = steady(t, SWING / 2 * np.sin(phase), window=WINDOW)
    assert result["frequency"] == pytest.approx(F, rel=1e-4)


def test_run_shorter_than_two_windows_refused():
    t = uniform_time(0.5e-9)
    with pytest.raises(MeasurementError, match="shorter"):
        steady(t, steady_sine(t), window=WINDOW)


def test_run_without_startup_refused():
    t = uniform_time(1e-9)
    with pytest.raises(MeasurementError, match="start-up"):
        startup(t, steady_sine(t), window=WINDOW)


# COMMAND LINE

def run(*args):
    return subprocess.run(
        [sys.executable, "-m", "cunris.waveform", *map(str, args)],
        capture_output=True,
        text=True,
    )


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+\.\d+)", line)
        assert match, f"unexpected line {line!r}"
        found[match[1]] = match[2]
    return found


@pytest.fixture(scope="module")
def startup_file(tmp_path_factory):
    shape, t90 = van_der_pol()
    t = uniform_time(3.5e-9)
    path = tmp_path_factory.mktemp("tran") / "startup.txt"
    return write_wrdata(path, t, oscillation(t, shape)), t90


def test_cli_startup(startup_file):
    path, t90 = startup_file
    done = run("startup", path, "--p", "v(outp)", "--n", "v(outn)", "--window", WINDOW)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert list(found) == ["t90_ns", "overshoot_pct", "swing_mvpp", "f_ghz"]
    assert re.fullmatch(r"\d+\.\d{3}", found["t90_ns"])
    assert re.fullmatch(r"\d+\.\d", found["overshoot_pct"])
    assert re.fullmatch(r"\d+\.\d", found["swing_mvpp"])
    assert re.fullmatch(r"\d+\.\d{3}", found["f_ghz"])
    assert float(found["t90_ns"]) == pytest.approx(t90 * 1e9, abs=0.002)
    assert float(found["swing_mvpp"]) == pytest.approx(SWING * 1e3, rel=0.01)
    assert float(found["f_ghz"]) == pytest.approx(F / 1e9, rel=1e-3)


def test_cli_swapped_columns_and_prefix(startup_file):
    path, t90 = startup_file
    done = run("startup", path, "--p", "v(outn)", "--n", "v(outp)", "--prefix", "startup")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert list(found) == ["startup_t90_ns", "startup_overshoot_pct", "startup_swing_mvpp", "startup_f_ghz"]
    assert float(found["startup_t90_ns"]) == pytest.approx(t90 * 1e9, abs=0.002)
    assert float(found["startup_swing_mvpp"]) == pytest.approx(SWING * 1e3, rel=0.01)


def test_cli_steady(startup_file):
    path, _ = startup_file
    done = run("steady", path, "--p", "v(outp)", "--n", "v(outn)")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert list(found) == ["f_ghz", "swing_mvpp"]
    assert float(found["f_ghz"]) == pytest.approx(F / 1e9, rel=1e-3)
    assert float(found["swing_mvpp"]) == pytest.approx(SWING * 1e3, rel=0.01)


def test_cli_t0_shifts_t90(startup_file):
    path, t90 = startup_file
    done = run("startup", path, "--p", "v(outp)", "--n", "v(outn)", "--t0", 0.2e-9)
    assert done.returncode == 0, done.stderr
    assert float(figures(done.stdout)["t90_ns"]) == pytest.approx((t90 - 0.2e-9) * 1e9, abs=0.002)


@pytest.mark.parametrize("name", ["absent.txt", "wrdata_empty.txt", "wrdata_text_in_number.txt"])
@pytest.mark.parametrize("command", ["startup", "steady"])
def test_cli_garbled_file_exits_1(command, name):
    done = run(command, CASES / name, "--p", "v(outp)", "--n", "v(outn)")
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.strip()


def test_cli_unsettled_prints_no_t90(tmp_path):
    t = uniform_time(2e-9)
    v = oscillation(t, lambda x: SWING * (1 - np.exp(-x / 1e-9)))
    path = write_wrdata(tmp_path / "rising.txt", t, v)
    done = run("startup", path, "--p", "v(outp)", "--n", "v(outn)")
    assert done.returncode == 0, done.stderr
    assert "not settled" in done.stdout
    assert "=" not in done.stdout


@pytest.mark.parametrize("command", ["startup", "steady"])
@pytest.mark.parametrize("case", ["small", "slow", "fast"])
def test_cli_not_running_prints_no_figure(tmp_path, command, case):
    shape, _ = van_der_pol(swing=0.15 if case == "small" else SWING)
    f = {"small": F, "slow": 30e9, "fast": 120e9}[case]
    t = uniform_time(3.5e-9)
    path = write_wrdata(tmp_path / "wrong.txt", t, oscillation(t, shape, f=f))
    done = run(command, path, "--p", "v(outp)", "--n", "v(outn)")
    assert done.returncode == 0, done.stderr
    assert "no settled oscillation" in done.stdout
    assert "=" not in done.stdout


@pytest.mark.parametrize("command", ["startup", "steady"])
@pytest.mark.parametrize("case", ["flat", "decaying"])
def test_cli_dead_oscillator_prints_no_figure(tmp_path, command, case):
    t = uniform_time(3.5e-9)
    if case == "flat":
        v = np.zeros_like(t)
    else:
        v = oscillation(t, lambda x: SWING * np.exp(-x / 0.1e-9))
    path = write_wrdata(tmp_path / "dead.txt", t, v)
    done = run(command, path, "--p", "v(outp)", "--n", "v(outn)")
    assert done.returncode == 0, done.stderr
    assert "no settled oscillation" in done.stdout
    assert "=" not in done.stdout


def test_cli_unknown_column_exits_1(startup_file):
    path, _ = startup_file
    done = run("steady", path, "--p", "v(out_p)", "--n", "v(outn)")
    assert done.returncode == 1
    assert done.stdout == ""
    assert "v(out_p)" in done.stderr


# TIME-STEP CONVERGENCE

def test_step_error_known_answer():
    t = uniform_time(1.2e-9)
    coarse = (t, steady_sine(t, f=F * 1.002))
    fine = (t, steady_sine(t))
    result = step_error(coarse, fine)
    assert result["coarse"] == pytest.approx(F * 1.002, rel=1e-5)
    assert result["fine"] == pytest.approx(F, rel=1e-5)
    assert result["error_pct"] == pytest.approx(0.2, abs=0.002)


def test_step_error_is_taken_against_the_fine_run_in_either_order():
    t = uniform_time(1.2e-9)
    low, high = (t, steady_sine(t)), (t, steady_sine(t, f=F * 1.01))
    assert step_error(high, low)["error_pct"] == pytest.approx(1.0, abs=0.005)
    assert step_error(low, high)["error_pct"] == pytest.approx(1 / 1.01, abs=0.005)


def test_step_error_refuses_an_unsettled_run():
    t = uniform_time(1.2e-9)
    rising = (t, oscillation(t, lambda x: SWING * (1 - np.exp(-x / 1e-9))))
    with pytest.raises(NotSettled):
        step_error((t, steady_sine(t)), rising)


def test_cli_convergence(tmp_path):
    t = uniform_time(1.2e-9)
    coarse = write_wrdata(tmp_path / "coarse.txt", t, steady_sine(t, f=F * 0.995))
    fine = write_wrdata(tmp_path / "fine.txt", t, steady_sine(t))
    done = run("convergence", coarse, fine, "--p", "v(outp)", "--n", "v(outn)")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert list(found) == ["f_coarse_ghz", "f_fine_ghz", "step_error_pct"]
    assert float(found["f_coarse_ghz"]) == pytest.approx(F * 0.995 / 1e9, rel=1e-5)
    assert float(found["step_error_pct"]) == pytest.approx(0.5, abs=0.002)


@pytest.mark.parametrize("name", ["absent.txt", "wrdata_empty.txt", "wrdata_text_in_number.txt"])
def test_cli_convergence_garbled_file_exits_1(tmp_path, name):
    t = uniform_time(1.2e-9)
    good = write_wrdata(tmp_path / "good.txt", t, steady_sine(t))
    for files in ((CASES / name, good), (good, CASES / name)):
        done = run("convergence", *files, "--p", "v(outp)", "--n", "v(outn)")
        assert done.returncode == 1
        assert done.stdout == ""
        assert done.stderr.strip()
