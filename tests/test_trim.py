import math
import subprocess
import sys
from pathlib import Path

import pytest

from cunris.trim import MIN_SPREAD_GHZ, TrimError, choose_code, read_measurements

CASES = Path(__file__).parent / "cases"

# TANK
L = 150e-12
C0 = 40.6e-15
CU = 1.5e-15


def tank_ghz(n):
    return 1 / (2 * math.pi * math.sqrt(L * (C0 + n * CU))) / 1e9


# Codes 0 to 7 give 64.493, 63.334, 62.235, 61.191, 60.198, 59.252, 58.349 and 57.486 GHz.
MEASURED = [(0, tank_ghz(0)), (7, tank_ghz(7))]


# KNOWN ANSWERS

def test_default_aim_picks_code_2():
    # aimed at 62 GHz: code 2 (62.235) lies nearer than code 3 (61.191)
    trim = choose_code(MEASURED)
    assert trim.code == 2
    for n in range(8):
        assert trim.predicted[n] == pytest.approx(tank_ghz(n), rel=1e-9)


@pytest.mark.parametrize("target, code", [(59.0, 5), (63.0, 1), (66.0, 0), (50.0, 7)])
def test_other_targets(target, code):
    assert choose_code(MEASURED, target).code == code


def test_prediction_is_linear_in_inverse_square():
    # 60.8 GHz sits nearer code 3 on the tank curve but nearer code 4 on a straight line in f
    assert choose_code(MEASURED, 60.8).code == 3


def test_order_does_not_matter():
    forward = choose_code([(0, 64.2), (7, 57.9)])
    backward = choose_code([(7, 57.9), (0, 64.2)])
    assert forward == backward


# REFUSALS

@pytest.mark.parametrize(
    "measurements",
    [
        [(0, 64.5)],
        [(7, 57.5)],
        [],
        [(0, 64.5), (0, 64.5), (7, 57.5)],
        [(0, 64.5), (7, 57.5), (7, 57.4)],
        [(0, 64.5), (7, 57.5), (3, 61.2)],
        [(1, 64.5), (7, 57.5)],
        [(0.0, 64.5), (7, 57.5)],
        [("0", 64.5), (7, 57.5)],
        [(True, 64.5), (7, 57.5)],
        [(0, "64.5"), (7, 57.5)],
        [(0, None), (7, 57.5)],
        [(0, math.nan), (7, 57.5)],
        [(0, math.inf), (7, 57.5)],
        [(0, 64.5), (7, 0.0)],
        [(0, 64.5), (7, -57.5)],
        [(0, 64.5e9), (7, 57.5e9)],
        [(0, 95.0), (7, 60.0)],
        [(0, 45.0), (7, 39.0)],
        [(0, 57.5), (7, 64.5)],
        [(0, 61.0), (7, 61.0)],
        [(0, 62.0), (7, 62.0 - MIN_SPREAD_GHZ + 0.1)],
        [(0, 64.5, 1.2), (7, 57.5)],
        [64.5, 57.5],
    ],
)
def test_refused(measurements):
    with pytest.raises(TrimError):
        choose_code(measurements)


def test_bad_target_refused():
    with pytest.raises(TrimError):
        choose_code(MEASURED, math.nan)


def test_spread_floor_is_inclusive_of_a_working_bank():
    assert choose_code([(0, 62.0), (7, 62.0 - MIN_SPREAD_GHZ)]).code in range(8)


# FILE

def test_read_measurements():
    assert read_measurements(CASES / "trim_good.txt") == [(7, 57.4863), (0, 64.4928)]
    assert choose_code(read_measurements(CASES / "trim_good.txt")).code == 2


@pytest.mark.parametrize(
    "name, line",
    [
        ("trim_text_in_number.txt", 2),
        ("trim_three_fields.txt", 1),
        ("trim_one_field.txt", 2),
        ("trim_code_not_integer.txt", 1),
        ("trim_nan.txt", 1),
    ],
)
def test_read_measurements_names_bad_line(name, line):
    with pytest.raises(TrimError, match=f"line {line}"):
        read_measurements(CASES / name)


@pytest.mark.parametrize("name", ["absent.txt", "trim_comments_only.txt"])
def test_read_measurements_refuses_file(name):
    with pytest.raises(TrimError):
        read_measurements(CASES / name)


# COMMAND LINE

def run(*args):
    return subprocess.run(
        [sys.executable, "-m", "cunris.trim", *map(str, args)],
        capture_output=True,
        text=True,
    )


def test_cli_prints_code_and_predictions():
    done = run(CASES / "trim_good.txt")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == "code = 2"
    assert [line.split(" = ")[0] for line in lines[1:]] == [f"f_code{n}_ghz" for n in range(8)]

    # the file holds the tank frequencies rounded to 0.1 MHz
    for n, line in enumerate(lines[1:]):
        assert float(line.split(" = ")[1]) == pytest.approx(tank_ghz(n), abs=0.001)


def test_cli_target():
    done = run(CASES / "trim_good.txt", "--target", 59.0)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0] == "code = 5"


@pytest.mark.parametrize(
    "name", ["absent.txt", "trim_text_in_number.txt", "trim_duplicated.txt", "trim_comments_only.txt"]
)
def test_cli_bad_file_exits_1(name):
    done = run(CASES / name)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.strip()
