#!/usr/bin/env python3
"""Regenerate the tables and plots of doc/datasheet.md from the last whole signoff run."""

import argparse
import csv
import json
import re
import shutil
import statistics
import struct
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from cunris import model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/cunris.toml"
OWN_MODEL_RUNS = ROOT / "build/datasheet/model"
PLOTS = [("tt", 27.0), ("slow", -40.0), ("slow", 125.0), ("fast", 125.0)]
MISSING = "**missing**"

PORT_NOTES = {
    "vdd": ("supply", "1.08 to 1.32 V, nominal 1.2 V"),
    "vss": ("ground", "substrate and emitters"),
    "vtune": ("input", "0 to 1.2 V from the PLL loop filter, frequency rises with Vtune"),
    "iref": ("input", "100 uA bias reference sourced from vdd by the SoC"),
    "code0": ("input", "band code LSB, CMOS level, static after trim"),
    "code1": ("input", "band code bit 1"),
    "code2": ("input", "band code MSB"),
    "lop": ("output", "LO drive into 200 ohm differential with 30 fF per side"),
    "lon": ("output", "complement of lop"),
}


# RUN FOLDERS

def where_of(folder):
    """Corner and temperature of a run folder, from the first lines of its header."""
    header = folder / "header.spice"
    if not header.exists():
        return None
    text = header.read_text()
    corner = re.match(r"\*\s*(\w+)", text)
    temperature = re.search(r"^\.temp\s+(\S+)", text, re.M)
    if not corner or not temperature:
        return None
    return corner.group(1), float(temperature.group(1))


def bench_folders(run, bench):
    """{(corner, temperature): folder} of one bench's runs."""
    found = {}
    base = run / "spec" / bench
    if base.is_dir():
        for folder in sorted(base.iterdir()):
            where = where_of(folder) if folder.is_dir() else None
            if where and where not in found:
                found[where] = folder
    return found


def log_text(folder, name="command.log"):
    path = folder / name
    return path.read_text() if path.exists() else ""


def figure(text, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    return float(found[-1]) if found else None


def run_source(run):
    """One sentence naming the run: date, commit and verdict."""
    report = json.loads((run / "report.json").read_text())
    stamp = datetime.fromtimestamp((run / "report.json").stat().st_mtime, timezone.utc)
    checkout = run.resolve().parents[2]
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=checkout, capture_output=True, text=True)
    commit = done.stdout.strip() if done.returncode == 0 else "an unknown commit"
    return f"`signoff run {CONFIG}` of {stamp:%Y-%m-%d %H:%M} UTC on commit {commit}, verdict {report.get('verdict')}"


def read_values(run):
    """{row: [(where, value, unit, netlist)]} from spec/values.csv."""
    rows = {}
    with open(run / "spec/values.csv", newline="") as handle:
        for line in csv.DictReader(handle):
            rows.setdefault(line["row"], []).append(
                (line["where"], float(line["value"]), line["unit"], line["netlist"]))
    return rows


# MODEL RUNS

def model_runs(run):
    """{(corner, temperature): folder} of model bench runs with a saved model."""
    runs = {where: folder for where, folder in bench_folders(run, "model").items()
            if (folder / "model.json").exists()}
    source = "whole"
    if not runs and OWN_MODEL_RUNS.is_dir():
        for folder in sorted(OWN_MODEL_RUNS.iterdir()):
            where = where_of(folder)
            if where and (folder / "model.json").exists():
                runs[where] = folder
        source = "own"
    return runs, source


def simulate_models(missing):
    """Run the model bench with signoff sim at each missing corner and keep its folder."""
    for corner, temperature in missing:
        command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--at", f"temp={temperature:g}"]
        print("datasheet: " + " ".join(command), file=sys.stderr)
        subprocess.run(command, cwd=ROOT, check=False)
        made = ROOT / "build/signoff/cunris.sim.model/spec/model"
        for folder in made.iterdir() if made.is_dir() else []:
            if where_of(folder) == (corner, temperature) and (folder / "model.json").exists():
                target = OWN_MODEL_RUNS / folder.name
                shutil.rmtree(target, ignore_errors=True)
                shutil.copytree(folder, target)


def model_points(text):
    """{(code, vtune): (model GHz, transistor GHz)} and {code: KVCO GHz/V} from a model bench log."""
    points = {(int(code), float(tune)): (float(fit), float(measured)) for code, tune, fit, measured in re.findall(
        r"^code (\d), Vtune (\S+) V: model (\S+) GHz, transistors (\S+) GHz", text, re.M)}
    kvcos = {int(code): float(kvco) for code, kvco in re.findall(
        r"^code (\d): model \S+ GHz at Vtune \S+ V, KVCO (\S+) GHz/V", text, re.M)}
    return points, kvcos


# BAND EDGES

def band_edges(folder):
    text = log_text(folder)
    edges = {int(code): (float(low), float(high)) for code, low, high in re.findall(
        r"^code (\d): (\S+) to (\S+) GHz", text, re.M)}
    trim = re.search(r"^trim: code 0 (\S+) GHz, code 7 (\S+) GHz, chosen code (\d)", text, re.M)
    return edges, trim.groups() if trim else None, text


# PLOTS

def tuning_plot(corner, temperature, vco, points, edges, path):
    figure_, axes = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    tunes = np.linspace(*model.TUNE_RANGE, 49)
    colours = plt.cm.viridis(np.linspace(0, 0.9, 8))
    for code in model.CODES:
        if vco is not None:
            axes.plot(tunes, [vco.frequency(tune, code) / 1e9 for tune in tunes], color=colours[code], lw=1.2,
                      label=f"code {code}")
        if code in edges:
            axes.plot(model.TUNE_RANGE, edges[code], "o", color=colours[code], ms=4, mfc="none",
                      ls="none" if vco is not None else "--", label=None if vco is not None else f"code {code}")
    for (code, tune), (_, measured) in points.items():
        axes.plot(tune, measured, "x", color=colours[code], ms=5)
    axes.axhspan(59, 63, color="0.9", zorder=0)
    axes.set_xlabel("Vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"{corner}, {temperature:g} C", fontsize=10)
    axes.legend(fontsize=6, ncol=2, loc="upper left")
    axes.grid(alpha=0.3)
    figure_.tight_layout()
    figure_.savefig(path)
    plt.close(figure_)


# LAYOUT AREA

def gds_extent(path):
    """Width and height in um of the top structure of a GDS file, through its references."""
    data = path.read_bytes()
    structures, current, unit = {}, None, 1e-9
    reference, shape = None, False
    position = 0
    while position + 4 <= len(data):
        length, kind = struct.unpack(">HH", data[position:position + 4])
        if length < 4:
            break
        body = data[position + 4:position + length]
        position += length
        record = kind >> 8
        if record == 0x03:  # UNITS, the second is the database unit in metres
            unit = _gds_real(body[8:16])
        elif record == 0x06 and current is not None:  # STRNAME
            name = body.rstrip(b"\0").decode()
            current = structures.setdefault(name, {"points": [], "references": []})
        elif record == 0x05:  # BGNSTR
            current = {"points": [], "references": []}
        elif record in (0x08, 0x09, 0x2D):  # BOUNDARY, PATH, BOX; labels do not count
            shape = True
        elif record in (0x0A, 0x0B):  # SREF, AREF
            reference = {"name": None, "angle": 0.0, "mirror": False, "xy": None}
        elif record == 0x12 and reference is not None:  # SNAME
            reference["name"] = body.rstrip(b"\0").decode()
        elif record == 0x1A and reference is not None:  # STRANS
            reference["mirror"] = bool(body[0] & 0x80)
        elif record == 0x1C and reference is not None:  # ANGLE
            reference["angle"] = _gds_real(body[:8])
        elif record == 0x10:  # XY
            values = struct.unpack(f">{len(body) // 4}i", body)
            pairs = list(zip(values[::2], values[1::2]))
            if reference is not None:
                reference["xy"] = pairs
            elif shape and current is not None:
                current["points"] += pairs
        elif record == 0x11:  # ENDEL
            if reference is not None and current is not None:
                current["references"].append(reference)
            reference, shape = None, False
    if not structures:
        raise ValueError(f"{path}: no structures")
    named = {name for item in structures.values() for name in (r["name"] for r in item["references"])}
    tops = [name for name in structures if name not in named]
    box = _gds_box(structures, tops[0] if tops else next(iter(structures)), {})
    return (box[2] - box[0]) * unit * 1e6, (box[3] - box[1]) * unit * 1e6


def _gds_real(raw):
    sign = -1 if raw[0] & 0x80 else 1
    exponent = (raw[0] & 0x7F) - 64
    mantissa = int.from_bytes(raw[1:8], "big") / 2 ** 56
    return sign * mantissa * 16 ** exponent


def _gds_box(structures, name, cache):
    if name in cache:
        return cache[name]
    item = structures.get(name)
    corners = list(item["points"]) if item else []
    for reference in item["references"] if item else []:
        child = _gds_box(structures, reference["name"], cache)
        if child is None or not reference["xy"]:
            continue
        angle = np.radians(reference["angle"])
        origin = reference["xy"][0]
        for x, y in ((child[0], child[1]), (child[0], child[3]), (child[2], child[1]), (child[2], child[3])):
            y = -y if reference["mirror"] else y
            corners.append((origin[0] + x * np.cos(angle) - y * np.sin(angle),
                            origin[1] + x * np.sin(angle) + y * np.cos(angle)))
    box = None
    if corners:
        xs, ys = zip(*corners)
        box = (min(xs), min(ys), max(xs), max(ys))
    cache[name] = box
    return box


# TABLES

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def ordered(wheres):
    return sorted(wheres, key=lambda where: (["tt", "slow", "fast"].index(where[0]), where[1]))


def label(where):
    corner, temperature = where
    return f"{corner}, {temperature:g} C"


def ports_block():
    text = (ROOT / "circuits/cunris.spice").read_text()
    found = re.search(r"^\.subckt\s+cunris\s+(.*)$", text, re.M)
    if not found:
        return f"{MISSING}: circuits/cunris.spice holds no cunris subcircuit"
    rows = []
    for port in found.group(1).split():
        direction, note = PORT_NOTES.get(port, (MISSING, "no description"))
        rows.append((port, direction, note))
    return table(("port", "direction", "description"), rows)


MODEL_FIGURES = {"phase_noise": ("pn_1mhz_dbc", "dBc/Hz"), "model_agreement": ("error_pct", "%"),
                 "kvco_spread": ("kvco_spread", "")}


def figures_block(values, models, model_source):
    rows = []
    wanted = [
        ("function_tt", "frequency at code 3, Vtune 0.6 V", "nominal", min),
        ("power", "supply power", "nominal", max),
        ("swing", "least LO swing over codes and Vtune", "band", min),
        ("startup", "start-up time to 90% of the swing", "startup", max),
        ("startup_hot", "start-up time at slow, 1.08 V and 125 C", "startup_hot", max),
        ("amplitude_loop", "envelope overshoot", "startup", max),
        ("start_margin", "least tank Rp over pair abs(Rneg)", "margin", min),
        ("band_overlap", "least overlap of adjacent codes", "band", min),
        ("cover_low", "lowest frequency of any code", "band", max),
        ("cover_high", "highest frequency of any code", "band", min),
        ("vce_peak", "peak HBT collector-emitter voltage", "stress", max),
        ("phase_noise", "phase noise at 1 MHz, estimate", "model", max),
        ("model_agreement", "model frequency error", "model", max),
        ("kvco_spread", "KVCO spread over codes", "model", max),
    ]
    for row, text, bench, worst in wanted:
        found = values.get(row)
        if not found and row in MODEL_FIGURES and models:
            name, unit = MODEL_FIGURES[row]
            found = [(label(where), figure(log_text(folder), name), unit, "model")
                     for where, folder in models.items() if figure(log_text(folder), name) is not None]
            if found:
                where, value, unit, _ = worst(found, key=lambda item: item[1])
                rows.append((text, f"{value:g}", unit, where, f"{bench} bench, separate signoff sim run", "model"))
                continue
        if not found:
            rows.append((text, MISSING, "", "", f"not in the run ({bench} bench)", ""))
            continue
        where, value, unit, netlist = worst(found, key=lambda item: item[1])
        kind = "model" if bench == "model" else netlist
        rows.append((text, f"{value:g}", unit, where, f"{bench} bench, whole run", kind))
    block = table(("figure", "worst", "unit", "where", "made by", "source"), rows)
    if model_source == "own" and models:
        block += ("\n\nThe whole run holds no model bench. The model figures come from "
                  f"separate `signoff sim {CONFIG} model` runs at " + ", ".join(label(w) for w in ordered(models))
                  + f", kept in {OWN_MODEL_RUNS.relative_to(ROOT)}, and not from the whole run.")
    return block


def tuning_block(run, models, doc):
    band = bench_folders(run, "band")
    lines, rows = [], []
    for corner, temperature in PLOTS:
        where = (corner, temperature)
        vco, points = None, {}
        if where in models:
            vco = model.Model.load(models[where] / "model.json")
            points, _ = model_points(log_text(models[where]))
        edges = band_edges(band[where])[0] if where in band else {}
        name = f"tuning_{corner}_{temperature:g}C.png".replace("-", "m")
        if vco is None and not edges:
            lines.append(f"- {label(where)}: {MISSING}, the run has neither band edges nor a model there.")
            continue
        tuning_plot(corner, temperature, vco, points, edges, doc / name)
        what = "model curves with transistor band edges (circles)" if vco else \
            f"transistor band edges only, joined by dashed lines ({MISSING}: model curve)"
        if points:
            what += " and the model bench's transistor runs (crosses)"
        lines.append(f"- {label(where)}: {what}.\n\n  ![tuning {label(where)}]({name})")
    for code in model.CODES:
        cells = []
        for where in ordered(band):
            edges = band_edges(band[where])[0]
            cells.append(f"{edges[code][0]:.2f} to {edges[code][1]:.2f}" if code in edges else MISSING)
        rows.append((code, *cells))
    header = ("code", *(label(where) for where in ordered(band)))
    edges_table = table(header, rows) if band else f"{MISSING}: the run has no band bench"
    return "\n".join(lines) + "\n\nBand edges in GHz at Vtune 0 and 1.2 V (band bench, transistors):\n\n" + edges_table


def kvco_block(run, models):
    if not models:
        return f"{MISSING}: the run has no model bench."
    kvcos = {where: model_points(log_text(models[where]))[1] for where in ordered(models)}
    rows = [(code, *(f"{kvcos[where][code]:.2f}" if code in kvcos[where] else MISSING for where in kvcos))
            for code in model.CODES]
    return table(("code", *(f"{label(where)} (GHz/V)" for where in kvcos)), rows)


def pushing_block(run):
    rows = []
    pushing_runs = bench_folders(run, "pushing")
    for where in ordered(pushing_runs):
        folder = pushing_runs[where]
        text = log_text(folder)
        pushing, kvco, ratio = (figure(text, name) for name in
                                ("pushing_ghz_per_v", "kvco_ghz_per_v", "pushing_over_kvco"))
        error = re.search(r"^pushing: (.*)$", text, re.M)
        cell = lambda value, form: MISSING if value is None else format(value, form)
        note = f"{MISSING}: {error.group(1).split(' in /')[0]}" if error else "schematic"
        rows.append((label(where), cell(pushing, ".2f"), cell(kvco, ".2f"), cell(ratio, ".2f"), note))
    if not rows:
        return f"{MISSING}: the run has no pushing bench."
    return table(("corner", "pushing (GHz/V)", "KVCO at code 3 (GHz/V)", "pushing over KVCO", "source"), rows)


def noise_block(models):
    rows = []
    for where in ordered(models):
        text = log_text(models[where])
        parts = dict(re.findall(r"^phase noise estimate, (.*?): (\S+) dBc/Hz", text, re.M))
        losses = re.search(r"^tank Q (\S+), tank power (\S+) mW, noise factor (\S+), centre-tap pushing (\S+) GHz/V, "
                           r"centre-tap noise (\S+) nV/rtHz", text, re.M)
        total = figure(text, "pn_1mhz_dbc")
        if total is None or not losses:
            rows.append((label(where), *([MISSING] * 7)))
            continue
        q, power, factor, pushing, density = losses.groups()
        rows.append((label(where), q, power, factor, parts.get("tank and devices (Leeson)", MISSING),
                     f"{parts.get('centre-tap FM', MISSING)} ({density} nV/rtHz, {pushing} GHz/V)",
                     parts.get("Vtune FM", MISSING), f"{total:.1f}"))
    if not rows:
        return f"{MISSING}: the run has no model bench, so there is no phase noise estimate."
    return table(("corner", "tank Q", "tank power (mW)", "noise factor", "Leeson (dBc/Hz)",
                  "centre-tap FM (dBc/Hz)", "Vtune FM (dBc/Hz)", "total (dBc/Hz)"), rows)


def operation_block(run, values):
    rows = []
    for row, text, unit in (("power", "supply power at code 3, Vtune 0.6 V", "mW"),
                            ("function_tt", "frequency at code 3, Vtune 0.6 V", "GHz")):
        for where, value, _, netlist in values.get(row, []):
            rows.append((text, where, f"{value:g} {unit}", netlist))
    for where, value, unit, netlist in values.get("swing", []):
        rows.append(("least LO swing, codes 0 to 7 at Vtune 0 and 1.2 V", where, f"{value:g} {unit}", netlist))
    for row, text in (("startup", "start-up time to 90% of the swing"),
                      ("startup_hot", "start-up time to 90% of the swing, 1.08 V and 125 C")):
        for where, value, unit, netlist in values.get(row, []):
            rows.append((text, where, f"{value:g} {unit}", netlist))
    margins = {}
    for folder in (run / "spec/margin").glob("*_sample_*") if (run / "spec/margin").is_dir() else []:
        where = re.sub(r"_sample_\d+$", "", folder.name)
        value = figure(log_text(folder, "run.log"), "rp_over_rneg")
        margins.setdefault(where, []).append(value)
    for where, found in sorted(margins.items()):
        measured = [value for value in found if value is not None]
        failed = len(found) - len(measured)
        if not measured:
            rows.append(("start margin Rp over abs(Rneg)", where, MISSING, "schematic"))
            continue
        text = (f"least {min(measured):.2f}, median {statistics.median(measured):.2f}, "
                f"greatest {max(measured):.2f} over {len(measured)} samples")
        if failed:
            text += f" ({failed} {'sample' if failed == 1 else 'samples'} gave no value)"
        rows.append(("start margin Rp over abs(Rneg)", where.replace("_temp_", " temp="), text, "schematic"))
    if not margins:
        rows.append(("start margin Rp over abs(Rneg)", "", MISSING, ""))
    return table(("figure", "where", "value", "source"), rows)


def area_block():
    layout = ROOT / "build/layout/core.gds"
    if layout.exists():
        width, height = gds_extent(layout)
        core = (f"| core (pair, varactor, bank, bias) | {width:.1f} x {height:.1f} um, {width * height:.0f} um2 | "
                f"drawn layout, build/layout/core.gds of "
                f"{datetime.fromtimestamp(layout.stat().st_mtime, timezone.utc):%Y-%m-%d %H:%M} UTC |")
    else:
        core = "| core (pair, varactor, bank, bias) | not drawn yet | |"
    return "\n".join([
        "| part | area | source |",
        "|---|---|---|",
        core,
        f"| tank coil and two Lg | {MISSING} | no planned coil footprint is recorded yet |",
        "| LO buffer | part of the top level, not drawn yet | |",
    ])


def trim_block(run):
    rows = []
    band = bench_folders(run, "band")
    for where in ordered(band):
        _, trim, _ = band_edges(band[where])
        if trim:
            rows.append((label(where), trim[0], trim[1], trim[2]))
    if not rows:
        return f"{MISSING}: the run has no trim readings."
    return table(("process, run temperature", "code 0 at 27 C (GHz)", "code 7 at 27 C (GHz)", "chosen code"), rows)


# DOCUMENT

def replace(text, name, block):
    begin = f"<!-- {name}: generated by scripts/datasheet.py, do not edit -->"
    end = f"<!-- {name}: end -->"
    pattern = re.compile(re.escape(begin) + ".*?" + re.escape(end), re.S)
    if not pattern.search(text):
        sys.exit(f"datasheet: doc/datasheet.md has no {name} block")
    return pattern.sub(lambda _: f"{begin}\n{block}\n{end}", text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/cunris", help="folder of a whole signoff run")
    parser.add_argument("--doc", default="doc/datasheet.md")
    parser.add_argument("--simulate", action="store_true",
                        help="run the model bench with signoff sim where the run has no model")
    arguments = parser.parse_args()

    run = (ROOT / arguments.run).resolve()
    if not (run / "report.json").exists() or not (run / "spec/values.csv").exists():
        sys.exit(f"datasheet: {run} holds no whole signoff run")
    doc = ROOT / arguments.doc
    values = read_values(run)

    models, source = model_runs(run)
    if arguments.simulate and source != "whole":
        simulate_models([where for where in PLOTS if where not in models])
        models, source = model_runs(run)

    text = doc.read_text()
    text = replace(text, "source", f"Tables and plots come from {run_source(run)}, read from "
                                   f"{run.relative_to(run.parents[2])} by `make datasheet`. "
                                   f"Every figure marked {MISSING} is not in that run.")
    text = replace(text, "ports", ports_block())
    text = replace(text, "figures", figures_block(values, models, source))
    text = replace(text, "tuning", tuning_block(run, models, doc.parent))
    text = replace(text, "kvco", kvco_block(run, models))
    text = replace(text, "pushing", pushing_block(run))
    text = replace(text, "noise", noise_block(models))
    text = replace(text, "operation", operation_block(run, values))
    text = replace(text, "area", area_block())
    text = replace(text, "trim", trim_block(run))
    doc.write_text(text)


if __name__ == "__main__":
    main()
