#!/usr/bin/env python3
"""Band coverage after the production trim, as a signoff command bench."""

import os
import subprocess
import sys
from pathlib import Path

from cunris import band, trim, waveform

ROOT = Path(__file__).resolve().parent.parent
CODES = range(8)
TUNE_LOW, TUNE_HIGH = 0.0, 1.2
TRIM_TUNE = 0.6
TARGET_GHZ = 61.0
RUN_NS = 2.5
WINDOW_S = 0.3e-9


class SimulationError(RuntimeError):
    pass


def deck(code, vtune, supply=None, temperature=None, run_ns=RUN_NS):
    """One oscillator run, started from the operating point with a small kick."""
    override = []
    if temperature is not None:
        override.append(f".temp {temperature}")
    if supply is not None:
        override.append(f".param vdd={supply}")
    bits = [(code >> bit) & 1 for bit in range(3)]
    rails = ["vdd" if bit else "0" for bit in bits]
    return "\n".join([
        f"Cunris band run: code {code}, Vtune {vtune:.4f} V",
        f".include {os.environ['SIGNOFF_HEADER']}",
        *override,
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'circuits/cunris.spice'}",
        f".include {ROOT / 'benches/fixture.spice'}",
        "vdd vdd 0 dc {vdd}",
        "vsoc vsoc 0 dc {vdd}",
        "xref iref vsoc 0 soc_iref start=100u",
        f"xc0 code0 {rails[0]} 0 code_bit",
        f"xc1 code1 {rails[1]} 0 code_bit",
        f"xc2 code2 {rails[2]} 0 code_bit",
        f"vset vset 0 dc {vtune:.4f}",
        "xtune vtune vset 0 tune_source",
        "xdut vdd 0 vtune iref code0 code1 code2 lop lon cunris",
        "xload lop lon 0 lo_load",
        "* 10 mV across the tank kicks the oscillation off the operating point.",
        "iprobe xdut.tp xdut.tn dc 0 pwl(0 0 1p 1m 2p 0)",
        ".control",
        "save v(lop) v(lon)",
        f"tran 0.25p {run_ns:g}n 0 0.5p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata run.txt v(lop) v(lon)",
        ".endc",
        ".end",
        "",
    ])


def run_once(run, text):
    (run / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    (run / "run.log").write_text(done.stdout + done.stderr)
    return done.returncode == 0 and "Error" not in done.stdout


def lo_output(run):
    """Time and differential LO voltage of a finished run."""
    names, data = waveform.read_wrdata(run / "run.txt")
    return data[:, 0], data[:, names.index("v(lop)")] - data[:, names.index("v(lon)")]


def simulate(folder, name, make_deck):
    """Frequency in GHz and differential swing in mV at the LO output.

    make_deck(run_ns) gives the deck. A run that has not settled is repeated
    once at twice the length, because near the start limit (slow and hot) the
    envelope grows slowly. ngspice sometimes stops with 'timestep too small'
    exactly at the stop time, so a failed run is also repeated once, 50 ps longer.
    """
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    length = RUN_NS
    if not run_once(run, make_deck(length)):
        length += 0.05
        if not run_once(run, make_deck(length)):
            raise SimulationError(f"ngspice failed in {run}")
    time, signal = lo_output(run)
    try:
        swing = waveform.settled_swing(time, signal, WINDOW_S)
    except waveform.NotSettled:
        if not run_once(run, make_deck(2 * length)):
            raise SimulationError(f"ngspice failed in {run}")
        time, signal = lo_output(run)
        swing = waveform.settled_swing(time, signal, WINDOW_S)
    frequency = waveform.frequency(time, signal, start=time[-1] - WINDOW_S)
    return frequency / 1e9, swing * 1e3


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    # TRIM AT 27 C AND 1.2 V
    measured = [(code, simulate(folder, f"trim_code{code}", lambda ns: deck(code, TRIM_TUNE, 1.2, 27, ns))[0]) for code in (7, 0)]
    chosen, _ = trim.choose_code(measured, TARGET_GHZ)
    print(f"trim: code 0 {measured[1][1]:.3f} GHz, code 7 {measured[0][1]:.3f} GHz, chosen code {chosen}")

    # BAND EDGES AT THIS CORNER
    bands, swings = {}, []
    for code in CODES:
        low, swing_low = simulate(folder, f"code{code}_low", lambda ns: deck(code, TUNE_LOW, run_ns=ns))
        high, swing_high = simulate(folder, f"code{code}_high", lambda ns: deck(code, TUNE_HIGH, run_ns=ns))
        bands[code] = (low, high)
        swings += [swing_low, swing_high]
        print(f"code {code}: {low:.3f} to {high:.3f} GHz, swing {swing_low:.1f} and {swing_high:.1f} mV")
    lowest, highest = band.coverage(bands)

    # VTUNE OF 61 GHZ ON THE TRIMMED CODE
    steps = iter(range(100))
    vtune_61 = band.vtune_at(
        TARGET_GHZ,
        lambda vtune: simulate(folder, f"search{next(steps)}", lambda ns: deck(chosen, vtune, run_ns=ns))[0],
        TUNE_LOW, TUNE_HIGH, 0.01, f_low=bands[chosen][0], f_high=bands[chosen][1])

    print(f"overlap_pct = {band.overlap_pct(bands):.3f}")
    print(f"f_lowest_ghz = {lowest:.4f}")
    print(f"f_highest_ghz = {highest:.4f}")
    print(f"chirp_low_ghz = {bands[chosen][0]:.4f}")
    print(f"chirp_high_ghz = {bands[chosen][1]:.4f}")
    print(f"swing_mvpp = {min(swings):.1f}")
    if vtune_61 is None:
        print(f"code {chosen} does not reach {TARGET_GHZ} GHz within Vtune {TUNE_LOW} to {TUNE_HIGH} V", file=sys.stderr)
    else:
        print(f"vtune_61_v = {vtune_61:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, waveform.MeasurementError, trim.TrimError, band.BandError) as error:
        print(f"band: {error}", file=sys.stderr)
        sys.exit(1)
