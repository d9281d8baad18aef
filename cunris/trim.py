"""Production band trim from the frequencies of codes 0 and 7 at Vtune 0.6 V."""

import argparse
import math
import sys
from numbers import Integral, Real
from pathlib import Path
from typing import NamedTuple

from cunris.files import read_text

CODES = range(8)
MEASURED_CODES = (0, 7)
TARGET_GHZ = 61.0

# The tuning curve is flat above Vtune 0.7 V, so a code that reads 61 GHz at
# 0.6 V runs out of range where temperature or supply lowers the band. The
# code is aimed 1 GHz higher at 0.6 V, which puts 61 GHz near 0.45 V on the
# steep part of the curve (band bench on the extracted core, tt and 27 C).
AIM_OFFSET_GHZ = 1.0
AIM_GHZ = TARGET_GHZ + AIM_OFFSET_GHZ

F_LOW_GHZ = 40.0
F_HIGH_GHZ = 90.0

# Codes 0 and 7 lie about 4 GHz apart at Vtune 0.6 V, so under 2 GHz means a
# dead bank or a repeated measurement.
MIN_SPREAD_GHZ = 2.0


class TrimError(ValueError):
    """Measurements that cannot give a trim code."""


class Trim(NamedTuple):
    code: int
    predicted: dict  # code -> GHz


# CHECKS

def _code(value):
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise TrimError(f"code {value!r} is not an integer")
    if value not in MEASURED_CODES:
        raise TrimError(f"code {value} is not measured for the trim; only codes 0 and 7 are")
    return int(value)


def _frequency(code, value):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise TrimError(f"code {code}: frequency {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"code {code}: frequency {value} is not finite")
    if value <= 0:
        raise TrimError(f"code {code}: frequency {value} GHz is not positive")
    if not F_LOW_GHZ <= value <= F_HIGH_GHZ:
        raise TrimError(
            f"code {code}: {value} GHz lies outside {F_LOW_GHZ:g} to {F_HIGH_GHZ:g} GHz; "
            f"check the units and the probe"
        )
    return value


# TRIM

def choose_code(measurements, target_ghz=AIM_GHZ):
    """Band code whose predicted frequency at Vtune 0.6 V is nearest the target."""
    found = {}
    for item in measurements:
        try:
            code, value = item
        except (TypeError, ValueError):
            raise TrimError(f"{item!r} is not a (code, frequency) pair") from None
        code = _code(code)
        if code in found:
            raise TrimError(f"code {code} is measured twice")
        found[code] = _frequency(code, value)
    for code in MEASURED_CODES:
        if code not in found:
            raise TrimError(f"no measurement for code {code}")

    high, low = found[0], found[7]
    if low >= high:
        raise TrimError(
            f"code 7 reads {low} GHz, not below code 0 at {high} GHz; "
            f"the bank must lower the frequency as the code rises"
        )
    if high - low < MIN_SPREAD_GHZ:
        raise TrimError(
            f"codes 0 and 7 differ by {high - low:.3f} GHz, less than the {MIN_SPREAD_GHZ:g} GHz "
            f"that a working bank gives"
        )
    if isinstance(target_ghz, bool) or not isinstance(target_ghz, Real) or not (
        math.isfinite(target_ghz) and target_ghz > 0
    ):
        raise TrimError(f"target {target_ghz!r} is not a positive frequency")

    # 1/f^2 = (2 pi)^2 L (C0 + n Cu) is a straight line in the code
    start = high ** -2
    step = (low ** -2 - start) / 7
    predicted = {n: (start + n * step) ** -0.5 for n in CODES}
    code = min(CODES, key=lambda n: (abs(predicted[n] - target_ghz), n))
    return Trim(code, predicted)


def read_measurements(path):
    """(code, GHz) pairs from a file of 'code frequency_ghz' lines."""
    path = Path(path)
    text = read_text(path, TrimError)

    pairs = []
    for number, line in enumerate(text.splitlines(), 1):
        content = line.split("#", 1)[0]
        fields = content.split()
        if not fields:
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            code, value = int(fields[0]), float(fields[1])
        except ValueError:
            raise TrimError(
                f"{path}, line {number}: expected 'code frequency_ghz', found {line.strip()!r}"
            ) from None
        if not math.isfinite(value):
            raise TrimError(f"{path}, line {number}: frequency {fields[1]!r} is not finite")
        pairs.append((code, value))
    if not pairs:
        raise TrimError(f"{path}: no measurements")
    return pairs


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m cunris.trim",
        description="Choose the band code from the frequencies of codes 0 and 7 at Vtune 0.6 V.",
    )
    parser.add_argument("file", help="lines of 'code frequency_ghz', # comments allowed")
    parser.add_argument("--target", type=float, default=AIM_GHZ, help="frequency at Vtune 0.6 V to aim at, in GHz")
    args = parser.parse_args(argv)

    try:
        trim = choose_code(read_measurements(args.file), args.target)
    except TrimError as error:
        print(f"cunris.trim: {error}", file=sys.stderr)
        return 1

    print(f"code = {trim.code}")
    for n in CODES:
        print(f"f_code{n}_ghz = {trim.predicted[n]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
