"""Oscillator runs of the whole VCO for the command benches."""

import fcntl
import hashlib
import os
import shutil
import subprocess
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from cunris import waveform

ROOT = Path(__file__).resolve().parent.parent
RUN_NS = 3.0
CHECK_FROM_NS = 0.8
CHECK_EVERY_NS = 0.1
STOP_DRIFT = 0.008
WINDOW_S = 0.3e-9
TUNE_GRID = np.round(np.arange(0, 1.2001, 0.05), 3)
GATE_STEP = 0.02  # V
GATE_MARGIN = 0.1  # V beyond the swing, for the pushing step


class SimulationError(RuntimeError):
    pass


def deck(code, vtune, supply=None, temperature=None, run_ns=RUN_NS, check_from_ns=CHECK_FROM_NS, tank=False):
    """One oscillator run, started from the operating point with a kick.

    From check_from_ns on, the run stops at the first check where the LO
    swing has settled, and the tank's swing too where tank is set because
    the tank's DC and swing will be read. check_from_ns None runs the whole
    run_ns. The tank nodes are written in every run.
    """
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
        "save v(lop) v(lon) v(xdut.tp) v(xdut.tn)",
        *transient(run_ns, check_from_ns, tank),
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata run.txt v(lop) v(lon)",
        "wrdata tank.txt v(xdut.tp) v(xdut.tn)",
        ".endc",
        ".end",
        "",
    ])


def transient(run_ns, check_from_ns, tank=False):
    """Control lines of the transient, paused every check to see whether the LO swing (and the tank's) has settled."""
    if check_from_ns is None or check_from_ns >= run_ns:
        return [f"tran 0.1p {run_ns:g}n 0 0.1p"]
    checks = int(round((run_ns - check_from_ns) / CHECK_EVERY_NS))
    window = f"{WINDOW_S * 1e9:g}n"
    return [
        f"* Stop once the mean rectified {'LO and tank voltages' if tank else 'LO voltage'} of the last window",
        f"* {'are' if tank else 'is'} within {STOP_DRIFT * 100:g}% of the window before. Both windows hold whole",
        "* half-cycles, because a partial one moves the mean by up to 2%.",
        f"stop when time > {check_from_ns:g}n",
        f"tran 0.1p {run_ns:g}n 0 0.1p",
        "let check = 0",
        f"while check lt {checks}",
        "  let lo = v(lop) - v(lon)",
        *half_cycles("lo", window),
        "  if (tfirst gt 0) * (tstart gt tfirst) * (tend gt tstart)",
        "    let last = (time gt tstart) * (time le tend)",
        "    let before = (time gt tfirst) * (time le tstart)",
        "    let span = integ(last)",
        "    let span_before = integ(before)",
        *level_drift("drift", "abs(lo)"),
        *(level_drift("tank_drift", "abs(v(xdut.tp) - v(xdut.tn))")
          + ["    let drift = (drift + tank_drift + abs(drift - tank_drift)) / 2"] if tank else []),
        f"    if drift le {STOP_DRIFT}",
        "      break",
        "    end",
        "  end",
        "  delete all",
        f"  if check lt {checks - 1}",
        f"    let tnext = time[length(time) - 1] + {CHECK_EVERY_NS:g}n",
        "    stop when time > $&tnext",
        "  end",
        "  resume",
        "  let check = check + 1",
        "end",
    ]


def half_cycles(signal, window):
    """Lines that set tend to the last zero crossing of signal, tstart to the first one a window before it and
    tfirst to the first one a window before that, to the nearest time point. Without such a crossing they are
    out of order. meas is not used, because it crashed ngspice 45 in these loops."""
    return [
        "  let n = length(time) - 1",
        f"  let positive = {signal} gt 0",
        "  let crossing = time[1,$&n] * ((positive[1,$&n] - positive[0,$&n - 1]) ne 0)",
        "  let tend = vecmax(crossing)",
        f"  let tfrom = tend - {window}",
        "  let tstart = vecmin(crossing * (crossing ge tfrom) + (crossing lt tfrom))",
        f"  let tfrom = tstart - {window}",
        "  let tfirst = vecmin(crossing * (crossing ge tfrom) + (crossing lt tfrom))",
    ]


def level_drift(name, rectified):
    """Lines that set name to the change of the mean of rectified from the window before to the last."""
    return [
        f"    let area = integ({rectified} * last)",
        f"    let area_before = integ({rectified} * before)",
        "    let level = area[n] / span[n]",
        f"    let {name} = abs(level - area_before[n] / span_before[n]) / level",
    ]


def run_once(run, text):
    (run / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    (run / "run.log").write_text(done.stdout + done.stderr)
    return done.returncode == 0 and "Error" not in done.stdout


def lo_output(run):
    """Time and differential LO voltage of a finished run."""
    names, data = waveform.read_wrdata(run / "run.txt")
    return data[:, 0], data[:, names.index("v(lop)")] - data[:, names.index("v(lon)")]


def simulate(folder, name, code, vtune, **settings):
    """Frequency in GHz and differential swing in mV at the LO output.

    settings go to deck(). A run stopped early whose swing the settled-swing
    check still refuses runs again over its whole length. ngspice sometimes
    stops with 'timestep too small' exactly at the stop time, so a failed run
    is also repeated once, 50 ps longer.
    """
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    length = settings.pop("run_ns", RUN_NS)
    with shared(folder, deck(code, vtune, run_ns=length, **settings), run) as reused:
        if not reused:
            oscillate(run, code, vtune, length, settings)
    time, signal = lo_output(run)
    swing = waveform.settled_swing(time, signal, WINDOW_S)
    frequency = waveform.frequency(time, signal, start=time[-1] - WINDOW_S)
    return frequency / 1e9, swing * 1e3


def oscillate(run, code, vtune, length, settings):
    if not run_once(run, deck(code, vtune, run_ns=length, **settings)):
        length += 0.05
        if not run_once(run, deck(code, vtune, run_ns=length, **settings)):
            raise SimulationError(f"ngspice failed in {run}")
    try:
        check_settled(run, settings.get("tank", False))
    except waveform.NotSettled:
        if lo_output(run)[0][-1] >= length * 1e-9 * (1 - 1e-6):
            raise
        if not run_once(run, deck(code, vtune, run_ns=length, **{**settings, "check_from_ns": None})):
            raise SimulationError(f"ngspice failed in {run}")


def check_settled(run, tank):
    waveform.settled_swing(*lo_output(run), WINDOW_S)
    if tank:
        tank_swing(run)


# RUNS SHARED BETWEEN BENCHES
# The band bench trims at 27 C and 1.2 V at every temperature of a process,
# and the model bench checks codes 0 and 7 at the band edges of its corner.
# Within one signoff run (<run>/spec/<bench>/<setting>), a run whose deck and
# included files match one already made is copied from it, not run again.

RESULTS = ("run.sp", "run.log", "run.txt", "tank.txt")


def setting(line):
    """'.temp' or '.param NAME' for a line that sets one, else None."""
    words = line.split("=")[0].split()
    if words[:1] == [".temp"]:
        return ".temp"
    if words[:1] == [".param"] and len(words) > 1:
        return f".param {words[1]}"
    return None


def run_key(text):
    """Digest of a deck with its included files in place, less comments and settings that later lines override."""
    lines = text.splitlines()
    overridden = {setting(line) for line in lines} - {None}
    content = []
    for line in lines:
        if line.startswith(".include "):
            included = Path(line.split(None, 1)[1].strip('"')).read_text().splitlines()
            content += [part for part in included if not part.startswith("*") and setting(part) not in overridden]
        elif not line.startswith("*"):
            content.append(line)
    return hashlib.sha256("\n".join(content).encode()).hexdigest()[:20]


@contextmanager
def shared(folder, text, run):
    """Yield True once run holds the results of an identical earlier run, else False and keep the new one."""
    if folder.parent.parent.name != "spec":
        yield False
        return
    store = folder.parents[2] / "shared_runs"
    store.mkdir(exist_ok=True)
    key = run_key(text)
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        kept = store / key
        if (kept / "source.txt").exists():
            for result in RESULTS:
                if (kept / result).exists():
                    shutil.copy(kept / result, run / result)
            source = (kept / "source.txt").read_text().strip()
            (run / "source.txt").write_text(f"identical to the run in {source}, copied from it\n")
            print(f"{run.name}: identical to the run in {source}, not run again")
            yield True
            return
        yield False
        kept.mkdir(exist_ok=True)
        for result in RESULTS:
            if (run / result).exists():
                shutil.copy(run / result, kept / result)
        (kept / "source.txt").write_text(f"{run}\n")


# TANK AND VARACTOR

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
