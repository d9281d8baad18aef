"""Reading ngspice wrdata output and measuring an oscillator waveform."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from cunris.files import read_text

WINDOW = 0.3e-9  # s
MIN_SWING = 0.2  # V pp differential
F_RANGE = (50e9, 75e9)  # Hz
SETTLE_TOLERANCE = 0.01
MIN_CYCLES = 3  # per settling window
START_LEVEL = 0.9


class MeasurementError(ValueError):
    """A waveform that cannot be read or measured."""


class NotRunning(MeasurementError):
    """A settled waveform that is not the oscillation: too small or at the wrong frequency."""


class NotSettled(MeasurementError):
    """The swing still moves between the last two windows of the run."""

    def __init__(self, last, previous, window, tolerance):
        self.last = last
        self.previous = previous
        super().__init__(
            f"swing not settled: the last {window * 1e9:g} ns average "
            f"{last * 1e3:.1f} mV pp and the {window * 1e9:g} ns before "
            f"{previous * 1e3:.1f} mV pp, which differ by more than "
            f"{tolerance * 100:g}%; run the transient longer"
        )


# READING

def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    text = read_text(path, MeasurementError)

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    header_number, names = lines[0]
    if all(_is_number(name) for name in names):
        raise MeasurementError(
            f"{path}, line {header_number}: no column names; write the file with 'set wr_vecnames'"
        )
    if len(names) < 2:
        raise MeasurementError(f"{path}, line {header_number}: a time column and at least one vector are needed")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}, line {header_number}: repeated column name in {' '.join(names)}")
    if len(lines) == 1:
        raise MeasurementError(f"{path}: column names but no data rows")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}, line {number}: {len(fields)} fields where the header names {len(names)}"
            )
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: not a number in {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}, line {number}: non-finite value in {' '.join(fields)}")
        rows.append(row)
    data = np.array(rows)

    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 1
        raise MeasurementError(
            f"{path}, line {lines[bad + 1][0]}: {names[0]} does not increase "
            f"({data[bad - 1, 0]:.6e} then {data[bad, 0]:.6e})"
        )
    return names, data


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _signal(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError(f"time and signal differ in shape: {t.shape} and {v.shape}")
    return t, v


# CROSSINGS AND FREQUENCY

def crossings(t, v, edge="rising"):
    """Zero-crossing times of v, interpolated linearly between samples."""
    t, v = _signal(t, v)
    if edge == "rising":
        index = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    elif edge == "falling":
        index = np.flatnonzero((v[:-1] > 0) & (v[1:] <= 0))
    else:
        raise ValueError(f"edge must be 'rising' or 'falling', not {edge!r}")
    before, after = v[index], v[index + 1]
    return t[index] - before * (t[index + 1] - t[index]) / (after - before)


def frequency(t, v, start=None):
    """Frequency in Hz from the mean period of rising zero crossings after start."""
    edges = crossings(t, v)
    if start is not None:
        edges = edges[edges >= start]
    if edges.size < 3:
        where = "" if start is None else f" after {start * 1e9:g} ns"
        raise MeasurementError(f"{edges.size} rising zero crossings{where}, at least 3 needed for a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


# ENVELOPE

def envelope(t, v):
    """Per-cycle peak-to-peak of v, stamped at each cycle's mid-point."""
    t, v = _signal(t, v)
    edges = crossings(t, v)
    if edges.size < 2:
        raise NotRunning(f"{edges.size} rising zero crossings, so not one complete cycle")

    first = np.searchsorted(t, edges[:-1], side="left")
    last = np.searchsorted(t, edges[1:], side="right")
    values = np.array([_peak(t, v, i, j) + _peak(t, -v, i, j) for i, j in zip(first, last)])
    return 0.5 * (edges[:-1] + edges[1:]), values


def _peak(t, y, start, stop):
    # A parabola through the top sample and its neighbours recovers the true
    # crest, which plain sampling misses by about 2% at 16 points per cycle.
    m = start + int(np.argmax(y[start:stop]))
    if m == 0 or m == y.size - 1 or y[m] < y[m - 1] or y[m] < y[m + 1]:
        return y[m]
    a, b = t[m - 1] - t[m], t[m + 1] - t[m]
    slope_a, slope_b = (y[m - 1] - y[m]) / a, (y[m + 1] - y[m]) / b
    q = (slope_b - slope_a) / (b - a)
    if q >= 0:
        return y[m]
    p = slope_a - q * a
    return y[m] - p * p / (4 * q)


# SETTLED SWING

def _window_means(t, v, window):
    if not (math.isfinite(window) and window > 0):
        raise MeasurementError(f"window must be a positive time, not {window}")
    t, v = _signal(t, v)
    if t.size < 2 or t[-1] - 2 * window < t[0]:
        span = t[-1] - t[0] if t.size else 0.0
        raise MeasurementError(
            f"run of {span * 1e9:g} ns is shorter than two {window * 1e9:g} ns windows"
        )

    times, values = envelope(t, v)
    end = t[-1]
    last = values[times > end - window]
    previous = values[(times > end - 2 * window) & (times <= end - window)]
    for label, part in (("last", last), ("previous", previous)):
        if part.size < MIN_CYCLES:
            raise NotRunning(
                f"{part.size} complete cycles in the {label} {window * 1e9:g} ns window, "
                f"at least {MIN_CYCLES} needed"
            )
    return float(last.mean()), float(previous.mean())


def settled_swing(t, v, window, tolerance=SETTLE_TOLERANCE):
    """Mean peak-to-peak over the last window, refused unless the window before agrees."""
    last, previous = _window_means(t, v, window)
    if abs(last - previous) > tolerance * abs(last):
        raise NotSettled(last, previous, window, tolerance)
    return last


# STEADY STATE AND START-UP

def steady(t, v, window=WINDOW, min_swing=MIN_SWING, f_range=F_RANGE, tolerance=SETTLE_TOLERANCE):
    """Settled swing and frequency over the last window of a running oscillator."""
    swing = settled_swing(t, v, window, tolerance)
    if swing < min_swing:
        raise NotRunning(
            f"settled swing {swing * 1e3:.1f} mV pp is below {min_swing * 1e3:g} mV pp, "
            f"so the oscillator is taken as not running"
        )

    t = np.asarray(t, dtype=float)
    f = frequency(t, v, start=t[-1] - window)
    low, high = f_range
    if not low <= f <= high:
        raise NotRunning(
            f"frequency {f / 1e9:.3f} GHz lies outside {low / 1e9:g} to {high / 1e9:g} GHz"
        )
    return {"swing": swing, "frequency": f}


def startup(t, v, t0=0.0, window=WINDOW, min_swing=MIN_SWING, f_range=F_RANGE,
            tolerance=SETTLE_TOLERANCE):
    """Start-up time to 90% of the settled swing, overshoot, swing and frequency."""
    if not math.isfinite(t0):
        raise MeasurementError(f"t0 must be a finite time, not {t0}")
    settled = steady(t, v, window, min_swing, f_range, tolerance)
    swing = settled["swing"]
    level = START_LEVEL * swing

    times, values = envelope(t, v)
    after = np.flatnonzero(times >= t0)
    if after.size == 0:
        raise MeasurementError(f"no complete cycle after t0 = {t0 * 1e9:g} ns")
    first = after[0]
    if values[first] >= level:
        raise MeasurementError(
            f"the first cycle after t0 = {t0 * 1e9:g} ns already holds 90% of the settled swing, "
            f"so the run does not show the start-up"
        )

    k = first + int(np.argmax(values[first:] >= level))
    fraction = (level - values[k - 1]) / (values[k] - values[k - 1])
    reached = times[k - 1] + fraction * (times[k] - times[k - 1])

    excess = (values[k:].max() - swing) / swing * 100
    return {
        "t90": reached - t0,
        "overshoot_pct": max(0.0, excess),
        "swing": swing,
        "frequency": settled["frequency"],
    }


def step_error(coarse, fine, window=WINDOW):
    """Frequencies of one setting run at a coarse and a fine time step, and their difference in % of the fine one."""
    f_coarse = steady(*coarse, window=window)["frequency"]
    f_fine = steady(*fine, window=window)["frequency"]
    return {"coarse": f_coarse, "fine": f_fine, "error_pct": abs(f_coarse - f_fine) / f_fine * 100}


# COMMAND LINE

def _differential(names, data, p, n, path):
    columns = {name: index for index, name in enumerate(names)}
    for label, name in (("p", p), ("n", n)):
        if name not in columns:
            raise MeasurementError(f"{path}: no column {name!r} for --{label}; columns are {' '.join(names)}")
        if columns[name] == 0:
            raise MeasurementError(f"{path}: {name!r} is the time scale, not a signal")
    if p == n:
        raise MeasurementError(f"--p and --n both name {p!r}, so the differential signal is zero")
    return data[:, columns[p]] - data[:, columns[n]]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m cunris.waveform",
        description="Measure a differential oscillator waveform from an ngspice wrdata file.",
    )
    commands = parser.add_subparsers(dest="command", required=True)

    def signal_options(command):
        command.add_argument("--p", required=True, help="column of the positive output")
        command.add_argument("--n", required=True, help="column of the negative output")
        command.add_argument("--window", type=float, default=WINDOW, help="settling window in s")
        command.add_argument("--prefix", default="", help="prepended with an underscore to each name")

    for name, text in (
        ("startup", "start-up time to 90% of the settled swing, overshoot, swing and frequency"),
        ("steady", "frequency and swing over the last window"),
    ):
        command = commands.add_parser(name, help=text, description=text)
        command.add_argument("file", help="wrdata file with a time column and named vectors")
        signal_options(command)
        if name == "startup":
            command.add_argument("--t0", type=float, default=0.0, help="start of the supply ramp in s")
    text = "frequency at a coarse and a fine time step and their difference"
    command = commands.add_parser("convergence", help=text, description=text)
    command.add_argument("coarse", help="wrdata file of the run at the coarse step")
    command.add_argument("fine", help="wrdata file of the same run at the fine step")
    signal_options(command)
    args = parser.parse_args(argv)

    try:
        if args.command == "convergence":
            runs = []
            for path in (args.coarse, args.fine):
                names, data = read_wrdata(path)
                runs.append((data[:, 0], _differential(names, data, args.p, args.n, path)))
            result = step_error(*runs, window=args.window)
            figures = [
                ("f_coarse_ghz", f"{result['coarse'] / 1e9:.4f}"),
                ("f_fine_ghz", f"{result['fine'] / 1e9:.4f}"),
                ("step_error_pct", f"{result['error_pct']:.3f}"),
            ]
        else:
            names, data = read_wrdata(args.file)
            t = data[:, 0]
            v = _differential(names, data, args.p, args.n, args.file)
        if args.command == "startup":
            result = startup(t, v, t0=args.t0, window=args.window)
            figures = [
                ("t90_ns", f"{result['t90'] * 1e9:.3f}"),
                ("overshoot_pct", f"{result['overshoot_pct']:.1f}"),
                ("swing_mvpp", f"{result['swing'] * 1e3:.1f}"),
                ("f_ghz", f"{result['frequency'] / 1e9:.3f}"),
            ]
        elif args.command == "steady":
            result = steady(t, v, window=args.window)
            figures = [
                ("f_ghz", f"{result['frequency'] / 1e9:.3f}"),
                ("swing_mvpp", f"{result['swing'] * 1e3:.1f}"),
            ]
    except (NotRunning, NotSettled) as error:
        # The run was read and judged: it holds no settled oscillation. No
        # figure is printed, so every row that reads one fails, while the
        # deck's own figures of the same run still count.
        print(f"cunris.waveform {args.command}: no settled oscillation: {error}")
        return 0
    except MeasurementError as error:
        print(f"cunris.waveform {args.command}: {error}", file=sys.stderr)
        return 1

    prefix = f"{args.prefix}_" if args.prefix else ""
    for name, value in figures:
        print(f"{prefix}{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
