#!/usr/bin/env python3
"""Frequency and forward VBC of the whole VCO against the transient's maximum step."""

import csv
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cunris import kit, runs, waveform

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build/step_study"
RUN_NS = 1.5
WINDOW_S = 0.3e-9
POINTS = [("tt", 27, 1.2, 3, 0.6), ("tt", 27, 1.2, 0, 1.2), ("fast", -40, 1.32, 0, 1.2)]
KIT_STEPS_PS = [0.5, 0.1, 0.02, 0.005]
DIAGNOSTIC_STEPS_PS = [0.1, 0.02]
DEFAULT_TRTOL = 7
PAIR = ["v(xdut.xcore.xpair_b1)", "v(xdut.xcore.xpair_b2)", "v(xdut.tp)", "v(xdut.tn)"]
FIELDS = ["point", "corner", "temp_c", "vdd_v", "code", "vtune_v", "model", "max_step_ps", "trtol",
          "f_ghz", "vbc_peak_v", "cpu_s", "status"]


# MODEL WITHOUT EPI CHARGE

def qco_free_library():
    folder = WORK / "qco0"
    folder.mkdir(parents=True, exist_ok=True)
    models = kit.NGSPICE / "models"
    # The kit's model cards carry Latin-1 bytes, so they are copied byte for byte in that encoding.
    card = (models / "sg13g2_hbt_mod.lib").read_text(encoding="latin-1")
    card, count = re.subn(r"(\+\s*qco\s*=\s*)\S+", r"\g<1>0", card)
    if count == 0:
        raise SystemExit(f"no qco in {models / 'sg13g2_hbt_mod.lib'}")
    (folder / "sg13g2_hbt_mod.lib").write_text(card, encoding="latin-1")

    # The kit's includes are relative, so each is pointed at its file by full path.
    def target(match):
        included = match[1]
        return f".include {folder / included if included == 'sg13g2_hbt_mod.lib' else models / included}"

    corners = (models / "cornerHBT.lib").read_text(encoding="latin-1")
    corners = re.sub(r"^\.include\s+(\S+)", target, corners, flags=re.M)
    (folder / "cornerHBT.lib").write_text(corners, encoding="latin-1")
    return folder / "cornerHBT.lib"


# CASES

def cases():
    listed = []
    for point, (corner, temperature, supply, code, vtune) in enumerate(POINTS, 1):
        common = dict(point=point, corner=corner, temp_c=temperature, vdd_v=supply, code=code, vtune_v=vtune)
        for step in KIT_STEPS_PS:
            listed.append(dict(common, model="kit", max_step_ps=step, trtol=DEFAULT_TRTOL))
        listed.append(dict(common, model="kit", max_step_ps=0.5, trtol=1))
        for step in DIAGNOSTIC_STEPS_PS:
            listed.append(dict(common, model="qco=0 diagnostic", max_step_ps=step, trtol=DEFAULT_TRTOL))
    return listed


def name(case):
    model = "kit" if case["model"] == "kit" else "qco0"
    trtol = "" if case["trtol"] == DEFAULT_TRTOL else f"_trtol{case['trtol']}"
    return f"{case['point']}_{model}_{case['max_step_ps']:g}ps{trtol}"


def replace_line(text, old, new):
    if old not in text.splitlines():
        raise SystemExit(f"line '{old}' not found in the oscillator deck")
    return text.replace(old, new)


def prepare(case, library):
    folder = WORK / name(case)
    folder.mkdir(parents=True, exist_ok=True)
    kit.spiceinit(folder)

    header = kit.header(case["corner"], case["temp_c"], case["vdd_v"])
    if case["model"] != "kit":
        kit_line = next(line for line in header.splitlines() if "cornerHBT.lib" in line)
        header = header.replace(kit_line, f".lib {library} {kit_line.split()[-1]}")
    if case["trtol"] != DEFAULT_TRTOL:
        header += f"\n.option trtol={case['trtol']}"
    (folder / "header.spice").write_text(f"{header}\n.include {ROOT}/circuits/coils.spice\n")
    (folder / "netlist.spice").write_text(
        f".include {ROOT}/circuits/buffer.spice\n.include {ROOT}/build/extracted/core_reduced.spice\n")

    os.environ["SIGNOFF_HEADER"] = str(folder / "header.spice")
    os.environ["SIGNOFF_NETLIST"] = str(folder / "netlist.spice")
    text = runs.deck(case["code"], case["vtune_v"], case["vdd_v"], case["temp_c"], RUN_NS, check_from_ns=None)
    step = f"{case['max_step_ps']:g}p"
    text = replace_line(text, f"tran 0.1p {RUN_NS:g}n 0 0.1p", f"tran {step} {RUN_NS:g}n 0 {step}")
    text = replace_line(text, "save v(lop) v(lon) v(xdut.tp) v(xdut.tn)",
                        f"save v(lop) v(lon) v(xdut.tp) v(xdut.tn) {' '.join(PAIR)}")
    text = replace_line(text, "wrdata run.txt v(lop) v(lon)", f"wrdata run.txt v(lop) v(lon) {' '.join(PAIR)}")
    (folder / "run.sp").write_text(text)
    return folder


# RUN AND MEASUREMENT

def failure(returncode, log):
    for line in log.splitlines():
        if "error" in line.lower() or "too small" in line:
            return line.strip()
    return f"ngspice exit code {returncode}" if returncode else None


def measure(folder):
    names, data = waveform.read_wrdata(folder / "run.txt")
    column = {vector: data[:, index] for index, vector in enumerate(names)}
    t = data[:, 0]
    if t[-1] < RUN_NS * 1e-9 * (1 - 1e-6):
        raise waveform.MeasurementError(f"stopped at {t[-1] * 1e9:.4f} ns")
    start = t[-1] - WINDOW_S
    frequency = waveform.frequency(t, column["v(lop)"] - column["v(lon)"], start=start)
    last = t >= start
    base_1, base_2, collector_1, collector_2 = (column[vector][last] for vector in PAIR)
    vbc = max((base_1 - collector_1).max(), (base_2 - collector_2).max())
    return frequency / 1e9, vbc


def run(case, folder):
    begin = time.perf_counter()
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    row = dict(case, f_ghz="", vbc_peak_v="", cpu_s=f"{time.perf_counter() - begin:.1f}")
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)

    reason = failure(done.returncode, log)
    if reason:
        return dict(row, status=f"failed: {reason}")
    try:
        frequency, vbc = measure(folder)
    except waveform.MeasurementError as error:
        return dict(row, status=f"failed: {error}")
    return dict(row, f_ghz=f"{frequency:.4f}", vbc_peak_v=f"{vbc:.4f}", status="ok")


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    library = qco_free_library()
    listed = cases()
    folders = [prepare(case, library) for case in listed]

    # Submit the finest steps first, because they take longest.
    order = sorted(range(len(listed)), key=lambda index: listed[index]["max_step_ps"])
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {index: pool.submit(run, listed[index], folders[index]) for index in order}
        rows = [futures[index].result() for index in range(len(listed))]

    # TABLE
    with open(ROOT / "doc/step_study.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["# generated by scripts/step_study.py (make step-study)"])
        writer.writerow(FIELDS)
        for row in rows:
            writer.writerow([row[field] for field in FIELDS])

    # SUMMARY
    print(f"{'point':>5} {'corner':>6} {'T':>4} {'vdd':>5} {'code':>4} {'vtune':>5} {'model':>16} "
          f"{'step ps':>7} {'trtol':>5} {'f GHz':>8} {'VBC V':>7} {'cpu s':>8}  status")
    for row in rows:
        print(f"{row['point']:>5} {row['corner']:>6} {row['temp_c']:>4} {row['vdd_v']:>5} {row['code']:>4} "
              f"{row['vtune_v']:>5} {row['model']:>16} {row['max_step_ps']:>7g} {row['trtol']:>5} "
              f"{row['f_ghz']:>8} {row['vbc_peak_v']:>7} {row['cpu_s']:>8}  {row['status']}")
    print(f"total CPU time {sum(float(row['cpu_s']) for row in rows) / 3600:.2f} h")


if __name__ == "__main__":
    main()
