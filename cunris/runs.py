"""Oscillator runs of the whole VCO for the command benches."""

import os
import subprocess
from pathlib import Path

from cunris import waveform

ROOT = Path(__file__).resolve().parent.parent
RUN_NS = 1.5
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
        f"Cunris oscillator run: code {code}, Vtune {vtune:.4f} V",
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
