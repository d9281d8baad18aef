"""Oscillator runs of the whole VCO for the command benches."""

import os
import subprocess
from pathlib import Path

import numpy as np

from cunris import waveform

ROOT = Path(__file__).resolve().parent.parent
RUN_NS = 1.5
WINDOW_S = 0.3e-9
TUNE_GRID = np.round(np.arange(0, 1.2001, 0.05), 3)
GATE_STEP = 0.02  # V
GATE_MARGIN = 0.1  # V beyond the swing, for the pushing step


class SimulationError(RuntimeError):
    pass


def deck(code, vtune, supply=None, temperature=None, run_ns=RUN_NS):
    """One oscillator run, started from the operating point with a kick."""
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
        "* 10 mA for 5 ps rings the tank up to a few hundred mV, near its settled",
        "* swing, so the run spends its time settling rather than growing.",
        "iprobe xdut.tp xdut.tn dc 0 pwl(0 0 1p 10m 5p 10m 6p 0)",
        ".control",
        "save v(lop) v(lon)",
        f"tran 0.1p {run_ns:g}n 0 0.1p",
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


# TANK AND VARACTOR

def tank_deck(code, tune):
    """The band bench's oscillator run, also writing the tank nodes for the swing and DC."""
    def make(run_ns):
        text = deck(code, tune, run_ns=run_ns)
        for old, new in (("save v(lop) v(lon)", "save v(lop) v(lon) v(xdut.tp) v(xdut.tn)"),
                         ("wrdata run.txt v(lop) v(lon)",
                          "wrdata run.txt v(lop) v(lon)\nwrdata tank.txt v(xdut.tp) v(xdut.tn)")):
            if text.count(old) != 1:
                raise SimulationError(f"the oscillator deck no longer has the line '{old}'")
            text = text.replace(old, new)
        return text
    return make


def tank_swing(run):
    """Tank DC and peak swing per side over the last settling window."""
    names, data = waveform.read_wrdata(run / "tank.txt")
    time = data[:, 0]
    last = time >= time[-1] - WINDOW_S
    positive = data[last, names.index("v(xdut.tp)")]
    negative = data[last, names.index("v(xdut.tn)")]
    swing = waveform.settled_swing(time, data[:, names.index("v(xdut.tp)")] - data[:, names.index("v(xdut.tn)")],
                                   WINDOW_S)
    return float(np.mean(positive + negative) / 2), swing / 4


def varactor_deck(frequency, tank_dc, amplitude):
    """Small-signal C-V of one varactor per Vtune of the grid, stepped over the gate voltages of the swing."""
    low = tank_dc - amplitude - GATE_MARGIN
    gates = np.round(np.arange(low, tank_dc + amplitude + GATE_MARGIN + GATE_STEP, GATE_STEP), 4)
    lines = [
        "Cunris model blocks: varactor C-V in RF mode at the oscillation frequency",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        "vgp gp 0 dc 0 ac 1",
        "vgn gn 0 dc 0 ac 1 180",
    ]
    for i, tune in enumerate(TUNE_GRID):
        lines += [
            f"vap{i} gp gp{i} dc 0",
            f"van{i} gn gn{i} dc 0",
            f"vt{i} t{i} 0 dc {tune:.3f}",
            f"xvar{i} gp{i} gn{i} t{i} 0 varactor",
        ]
    lines += [
        ".control",
        f"let w = {2 * np.pi * frequency:.9e}",
        "foreach gate " + " ".join(f"{gate:.4f}" for gate in gates),
        "alter vgp dc = $gate",
        "alter vgn dc = $gate",
        f"ac lin 1 {frequency:.6e} {frequency:.6e}",
    ]
    for i, tune in enumerate(TUNE_GRID):
        lines += [
            f"let c = imag(i(vap{i}))/w*1e15",
            f"let g = real(i(vap{i}))*1e6",
            f'echo "cv {tune:.3f} $gate $&c $&g"',
        ]
    lines += ["destroy all", "end", ".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(folder, name, text):
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (run / f"{name}.log").write_text(log)
    if done.returncode != 0 or any(line.startswith("Error") for line in log.splitlines()):
        raise SimulationError(f"ngspice failed in {run}")
    return run / f"{name}.log"
