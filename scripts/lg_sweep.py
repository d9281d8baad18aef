#!/usr/bin/env python3
"""Pair negative conductance per capacitance against Lg, Ccoup, Nx and start current at 61 GHz."""

import argparse
import csv
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from cunris import kit

ROOT = Path(__file__).resolve().parent.parent
MODELS = kit.NGSPICE
FREQUENCY = 61e9
OMEGA = 2 * np.pi * FREQUENCY

# GRID
LG_PH = [20, 40, 60, 80, 100, 130, 160, 200, 250]
CCOUP_FF = [20, 30, 40, 50, 60, 80, 100, 130, 160]
NX = [1, 2, 3, 4]
EMITTER_MA = [0.6, 0.8, 1.0, 1.2, 1.4, 1.6]  # replica current, Nx 1
FEED_UM = [1.8, 3.6, 7.2]  # rppd length of each base feed
FEED_EMITTER_MA = [0.8, 1.2, 1.6, 2.0, 2.4, 3.0]
FEED_CHOSEN_UM = 3.6
SAMPLES = 50
NEAR_ZERO_PH = LG_PH[0]

# SELECTION
# Every point is judged at the capacitance per side it may take from the tank.
SHARE_FF = 60.0
JUDGED = "slow 125 C"
CASES = {
    "tt 27 C": dict(process="tt", passive="typ", supply=1.2, temp=27),
    "slow -40 C": dict(process="ss", passive="wcs", supply=1.08, temp=-40),
    "slow 125 C": dict(process="ss", passive="wcs", supply=1.08, temp=125),
}
WORKERS = 2


def cmim_side_um(capacitance_ff):
    """Side of a square cap_cmim of the given typical capacitance, on a 0.05 um step."""
    area, perimeter = 1.5, 0.04
    side = (-4 * perimeter + np.sqrt(16 * perimeter**2 + 4 * area * capacitance_ff)) / (2 * area)
    return round(round(side / 0.05) * 0.05, 2)


def cmim_ff(side_um):
    return 1.5 * side_um**2 + 0.16 * side_um


def sized_pair():
    """circuits/pair.spice with its device sizes turned into parameters."""
    text = (ROOT / "circuits/pair.spice").read_text()
    text, header = re.subn(r"^\.subckt pair (.*)$", r".subckt pair_sized \1 nx=2 wcc=6.3u lrb=3.6u", text,
                           flags=re.M)
    text, devices = re.subn(r"npn13G2 Nx=\d+", "npn13G2 Nx={nx}", text)
    text, couplings = re.subn(r"cap_cmim w=\S+ l=\S+", "cap_cmim w={wcc} l={wcc}", text)
    text, feeds = re.subn(r"rppd w=(\S+) l=\S+", r"rppd w=\1 l={lrb}", text)
    text = re.sub(r"^\.ends pair\b", ".ends pair_sized", text, flags=re.M)
    if (header, devices, couplings, feeds) != (1, 2, 2, 2):
        raise SystemExit("circuits/pair.spice no longer has the expected pair, Ccoup and feed lines")
    return text


def drawn_lg():
    text = (ROOT / "circuits/cunris.spice").read_text()
    found = re.search(r"^xlgp .* coil_lg lg=(\d+(?:\.\d+)?)p", text, flags=re.M)
    if not found:
        raise SystemExit("no xlgp line in circuits/cunris.spice")
    return float(found.group(1))


# DECKS
def folder_name(case):
    return case.replace(" ", "_")


def header(case, mismatch=False):
    settings = CASES[case]
    suffix = "_mismatch" if mismatch else ""
    libraries = [("MOSlv", f"mos_{settings['process']}"), ("RES", f"res_{settings['passive']}{suffix}"),
                 ("CAP", f"cap_{settings['passive']}{suffix}"), ("HBT", f"hbt_{settings['passive']}{suffix}")]
    models = MODELS / "models"
    return "\n".join([f"Cunris pair and divider at {case}",
                      *(f".lib {models}/corner{name}.lib {section}" for name, section in libraries),
                      f".temp {settings['temp']}",
                      f".include {ROOT}/circuits/coils.spice",
                      sized_pair()])


def fixture(supply, suffix="", pair="pair_sized nx={nxv} wcc={wccv} lrb={lrbv}", lg="{lgv}"):
    """Pair and both Lg driven differentially at the collectors, bases fed from an Nx 1 replica."""
    return f"""
xpair{suffix} cp{suffix} cn{suffix} gp{suffix} gn{suffix} vb{suffix} 0 {pair}
xlgp{suffix} cn{suffix} gp{suffix} coil_lg lg={lg}
xlgn{suffix} cp{suffix} gn{suffix} coil_lg lg={lg}
iref{suffix} 0 vb{suffix} {{iev}}
xqr{suffix} vb{suffix} vb{suffix} 0 0 npn13G2 Nx=1
vcp{suffix} cp{suffix} 0 dc {supply} ac 0.5
vcn{suffix} cn{suffix} 0 dc {supply} ac 0.5 180
"""


def alter(nx=None, emitter_ma=None, lg_ph=None, ccoup_ff=None, feed_um=None):
    lines = []
    if nx is not None:
        lines.append(f"alterparam nxv={nx}")
    if emitter_ma is not None:
        lines.append(f"alterparam iev={emitter_ma}m")
    if lg_ph is not None:
        lines.append(f"alterparam lgv={lg_ph}p")
    if ccoup_ff is not None:
        lines.append(f"alterparam wccv={cmim_side_um(ccoup_ff)}u")
    if feed_um is not None:
        lines.append(f"alterparam lrbv={feed_um}u")
    return lines + ["reset"]


def measure(label, suffix=""):
    """One AC point at 61 GHz, echoed as 'row LABEL real imaginary' of the differential admittance."""
    return [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let y = (i(vcn{suffix}) - i(vcp{suffix})) / 2",
            "let yre = real(y)",
            "let yim = imag(y)",
            f'echo "row {label} $&yre $&yim"']


def bias(label, suffix=""):
    return ["op", f"let side = -i(vcp{suffix})", f'echo "bias {label} $&side"']


def parameters(chosen=None):
    chosen = chosen or dict(nx=NX[0], emitter_ma=EMITTER_MA[0], lg_ph=LG_PH[0], ccoup_ff=CCOUP_FF[0])
    return (f".param nxv={chosen['nx']} iev={chosen['emitter_ma']}m lgv={chosen['lg_ph']}p "
            f"wccv={cmim_side_um(chosen['ccoup_ff'])}u lrbv={FEED_CHOSEN_UM}u")


def deck(case, control, mismatch=False, extra="", chosen=None):
    return f"""{header(case, mismatch)}
{parameters(chosen)}
{fixture(CASES[case]['supply'])}
{extra}
.control
{chr(10).join(control)}
.endc
.end
"""


def run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    kit.spiceinit(folder)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    (folder / "deck.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"ngspice failed, see {folder / 'deck.log'}")
    rows, currents, files = {}, {}, {}
    for line in done.stdout.splitlines():
        words = line.split()
        if words[:1] == ["row"]:
            admittance = complex(float(words[-2]), float(words[-1]))
            rows[tuple(words[1:-2])] = (1 / admittance.real, 2 * admittance.imag / OMEGA * 1e15)
        elif words[:1] == ["bias"]:
            currents[tuple(words[1:-1])] = float(words[-1]) * 1e3
    for path in folder.glob("*.txt"):
        files[path.stem] = np.loadtxt(path, skiprows=1)
    return rows, currents, files


def parallel(jobs):
    """Runs (folder, deck) pairs, at most WORKERS at once."""
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


def conductance_ms(rneg):
    return 2 / abs(rneg) * 1e3 if rneg < 0 else 0.0


def k_us_per_ff(rneg, capacitance):
    return conductance_ms(rneg) * 1e3 / capacitance


# GRID SWEEP
def grid(work):
    keys, jobs = [], []
    for case in CASES:
        for nx in NX:
            control = []
            for emitter_ma in EMITTER_MA:
                control += alter(nx=nx, emitter_ma=emitter_ma) + bias(f"{nx} {emitter_ma}")
                for lg_ph in LG_PH:
                    for ccoup_ff in CCOUP_FF:
                        control += alter(lg_ph=lg_ph, ccoup_ff=ccoup_ff)
                        control += measure(f"{nx} {emitter_ma} {lg_ph} {ccoup_ff}")
            keys.append(case)
            jobs.append((work / f"grid_{folder_name(case)}_nx{nx}", deck(case, control)))
    results = {case: {} for case in CASES}
    currents = {case: {} for case in CASES}
    for case, (rows, biases, _) in zip(keys, parallel(jobs)):
        for label, value in rows.items():
            results[case][(int(label[0]), float(label[1]), int(label[2]), int(label[3]))] = value
        for label, value in biases.items():
            currents[case][(int(label[0]), float(label[1]))] = value
    return results, currents


def at_share(results, nx, emitter_ma, lg_ph, share=SHARE_FF):
    """Conductance and Ccoup interpolated to the share along the Ccoup sweep, at the judged case."""
    points = [results[JUDGED][(nx, emitter_ma, lg_ph, ccoup)] for ccoup in CCOUP_FF]
    capacitance = np.array([point[1] for point in points])
    if not capacitance[0] <= share <= capacitance[-1] or np.any(np.diff(capacitance) <= 0):
        return None
    upper = int(np.searchsorted(capacitance, share))
    neighbours = [(nx, emitter_ma, lg_ph, CCOUP_FF[index]) for index in (max(upper - 1, 0), upper)]
    if any(results[case][key][0] >= 0 for case in CASES for key in neighbours):
        return None
    conductance = [conductance_ms(point[0]) for point in points]
    return np.interp(share, capacitance, conductance), np.interp(share, capacitance, CCOUP_FF)


def choose(results):
    """Largest negative conductance at the share, at slow and 125 C, over Nx, start current and Ccoup."""
    best = {}
    for lg_ph in LG_PH:
        for nx in NX:
            for emitter_ma in EMITTER_MA:
                found = at_share(results, nx, emitter_ma, lg_ph)
                if found and found[0] > best.get(lg_ph, (0,))[0]:
                    best[lg_ph] = (found[0], nx, emitter_ma, found[1])
    lg_ph = max(best, key=lambda lg: best[lg][0])
    _, nx, emitter_ma, ccoup_ff = best[lg_ph]
    return dict(nx=nx, emitter_ma=emitter_ma, lg_ph=lg_ph, ccoup_ff=cmim_ff(cmim_side_um(ccoup_ff))), best


# CHOSEN POINT IN DETAIL
def detail(work, chosen):
    lg_drawn = drawn_lg()
    jobs = []
    for case in CASES:
        control = alter(**chosen) + bias("chosen") + measure("chosen")
        control += bias("drawn", "_drawn") + measure("drawn", "_drawn")
        for lg_ph in LG_PH:
            control += alter(lg_ph=lg_ph) + measure(f"lg {lg_ph}")
        control += alter(lg_ph=chosen["lg_ph"])

        # A feed also sets the pair current through its base-current drop, so each one is run
        # over the replica current and compared at the chosen point's current.
        for feed_um in FEED_UM:
            for emitter_ma in FEED_EMITTER_MA:
                label = f"feed {feed_um} {emitter_ma}"
                control += alter(feed_um=feed_um, emitter_ma=emitter_ma) + bias(label) + measure(label)
        control += alter(feed_um=FEED_CHOSEN_UM, emitter_ma=chosen["emitter_ma"])

        # The divider's series resonance is where the base swing peaks against the opposite collector.
        control += ["ac lin 381 20e9 400e9", "let ratio = abs(v(xpair.b2) / v(cp))",
                    "set wr_singlescale", "set wr_vecnames", "wrdata resonance.txt ratio"]
        drawn = fixture(CASES[case]["supply"], suffix="_drawn", pair="pair", lg=f"{lg_drawn}p")
        text = deck(case, control, extra=f".include {ROOT}/circuits/pair.spice\n{drawn}")
        jobs.append((work / f"detail_{folder_name(case)}", text))

    # MISMATCH
    # mc_source reads the netlist again for every sample and forgets alterparam, so the
    # chosen sizes go into the deck's .param line.
    control = []
    for seed in range(1, SAMPLES + 1):
        control += [f"setseed {seed}", "mc_source"] + measure(f"sample {seed}")
    jobs.append((work / "mismatch", deck(JUDGED, control, mismatch=True, chosen=chosen)))
    answers = parallel(jobs)
    return dict(zip(list(CASES) + ["mismatch"], answers)), lg_drawn


def resonance_ghz(table):
    frequency, ratio = table[:, 0], table[:, 1]
    peak = int(np.argmax(ratio))
    return frequency[peak] / 1e9 if 0 < peak < len(ratio) - 1 else None


# REPORT
def report(chosen, best, details, lg_drawn):
    print(f"Chosen at {SHARE_FF:g} fF per side, {JUDGED}: Nx {chosen['nx']}, replica {chosen['emitter_ma']} mA "
          f"per emitter, Lg {chosen['lg_ph']} pH, Ccoup {chosen['ccoup_ff']:.1f} fF "
          f"(cap_cmim {cmim_side_um(chosen['ccoup_ff'])} um square)")
    print(f"{'case':12} {'side mA':>8} {'Rneg ohm':>9} {'C fF':>6} {'G mS':>6} {'k uS/fF':>8} {'series GHz':>11}")
    for case in CASES:
        rows, biases, files = details[case]
        rneg, capacitance = rows[("chosen",)]
        peak = resonance_ghz(files["resonance"])
        print(f"{case:12} {biases[('chosen',)]:8.2f} {rneg:9.1f} {capacitance:6.1f} {conductance_ms(rneg):6.2f} "
              f"{k_us_per_ff(rneg, capacitance):8.0f} {peak if peak else 'above 400':>11}")

    print(f"\nBest negative conductance at {SHARE_FF:g} fF per side against Lg, {JUDGED}")
    print(f"{'Lg pH':>6} {'G mS':>6} {'k uS/fF':>8} {'Nx':>3} {'mA':>4} {'Ccoup fF':>9}")
    for lg_ph, (conductance, nx, emitter_ma, ccoup_ff) in sorted(best.items()):
        print(f"{lg_ph:6} {conductance:6.2f} {conductance * 1e3 / SHARE_FF:8.0f} {nx:3} {emitter_ma:4} "
              f"{ccoup_ff:9.0f}")
    near_zero = best[NEAR_ZERO_PH][0]
    if chosen["lg_ph"] == NEAR_ZERO_PH:
        runner = max((lg for lg in best if lg != NEAR_ZERO_PH), key=lambda lg: best[lg][0])
        print(f"Lg near zero ({NEAR_ZERO_PH} pH) gives the most, {near_zero:.2f} mS, against {best[runner][0]:.2f} mS "
              f"for the best inductive divider ({runner} pH) at the same capacitance.")
    else:
        print(f"Lg {chosen['lg_ph']} pH gives {best[chosen['lg_ph']][0] / near_zero - 1:+.1%} against Lg near zero "
              f"({NEAR_ZERO_PH} pH) at the same capacitance.")

    print("\nk (uS/fF) against the base feed length (rppd 0.5 um wide), at the chosen pair current")
    for case in CASES:
        rows, biases, _ = details[case]
        side = biases[("chosen",)]
        cells = []
        for feed in FEED_UM:
            labels = [("feed", str(feed), str(emitter_ma)) for emitter_ma in FEED_EMITTER_MA]
            currents = [biases[label] for label in labels]
            values = [k_us_per_ff(*rows[label]) for label in labels]
            inside = min(currents) <= side <= max(currents)
            cells.append(f"{feed} um {np.interp(side, currents, values):.0f}" if inside
                         else f"{feed} um out of range")
        print(f"{case:12} {side:.2f} mA: " + ", ".join(cells))

    rows, _, _ = details["mismatch"]
    samples = [conductance_ms(rows[key][0]) for key in rows]
    nominal = conductance_ms(details[JUDGED][0][("chosen",)][0])
    print(f"\nMismatch, {SAMPLES} fixed seeds at {JUDGED}: G {min(samples):.2f} to {max(samples):.2f} mS "
          f"per side (nominal {nominal:.2f}), worst {min(samples) / nominal - 1:+.1%}")

    print(f"\nAs drawn (circuits/pair.spice, Lg {lg_drawn:g} pH from circuits/cunris.spice, "
          f"replica {chosen['emitter_ma']} mA per emitter)")
    for case in CASES:
        rows, biases, _ = details[case]
        rneg, capacitance = rows[("drawn",)]
        print(f"{case:12} Rneg {rneg:.1f} ohm, C {capacitance:.1f} fF, k {k_us_per_ff(rneg, capacitance):.0f} uS/fF, "
              f"{biases[('drawn',)]:.2f} mA per side")
    drawn, swept = details[JUDGED][0][("drawn",)], details[JUDGED][0][("chosen",)]
    if abs(drawn[0] / swept[0] - 1) > 0.02 or abs(drawn[1] / swept[1] - 1) > 0.02:
        print("The circuits as drawn differ from the chosen point.")


def table(out, results, currents):
    with open(out / "lg_sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["# generated by scripts/lg_sweep.py (make lg-sweep)"])
        columns = ["nx", "emitter_ma", "lg_ph", "ccoup_ff"]
        for case in CASES:
            name = case.replace(" C", "c").replace(" ", "_").replace("-", "m")
            columns += [f"{name}_side_ma", f"{name}_rneg_ohm", f"{name}_c_ff", f"{name}_k_us_ff"]
        writer.writerow(columns)
        for key in results[JUDGED]:
            row = list(key)
            for case in CASES:
                rneg, capacitance = results[case][key]
                row += [f"{currents[case][key[:2]]:.2f}", f"{rneg:.1f}", f"{capacitance:.1f}",
                        f"{k_us_per_ff(rneg, capacitance):.0f}"]
            writer.writerow(row)


def plot(out, results, chosen, details):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 5.5))

    # Best conductance against capacitance, per Lg
    shares = np.arange(30, 91, 2.0)
    for lg_ph in (20, 60, 100, 160, 250):
        conductance = []
        for share in shares:
            found = [at_share(results, nx, emitter_ma, lg_ph, share) for nx in NX for emitter_ma in EMITTER_MA]
            found = [value[0] for value in found if value]
            conductance.append(max(found) if found else np.nan)
        top.plot(shares, conductance, label=f"Lg {lg_ph} pH")
    rneg, capacitance = details[JUDGED][0][("chosen",)]
    top.plot([capacitance], [conductance_ms(rneg)], "k*", markersize=10)
    top.axvline(SHARE_FF, color="gray", linestyle="--")
    top.set_xlabel(f"C per side at {JUDGED} (fF)")
    top.set_ylabel("best -G per side (mS)")
    top.legend(fontsize=7)

    # k against Lg at the chosen Nx, current and Ccoup
    for case in CASES:
        rows = details[case][0]
        values = [k_us_per_ff(*rows[("lg", str(lg_ph))]) for lg_ph in LG_PH]
        bottom.plot(LG_PH, values, marker="o", label=case)
    bottom.axvline(chosen["lg_ph"], color="gray", linestyle="--")
    bottom.set_xlabel("Lg (pH)")
    bottom.set_ylabel("k at the chosen point (uS/fF)")
    bottom.legend(fontsize=7)
    for axis in (top, bottom):
        axis.grid(True)
    figure.suptitle("generated by scripts/lg_sweep.py", fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "lg_sweep.png", dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--work", default=str(ROOT / "build/lg_sweep"))
    arguments = parser.parse_args()
    out, work = Path(arguments.out), Path(arguments.work)
    out.mkdir(parents=True, exist_ok=True)

    results, currents = grid(work)
    chosen, best = choose(results)
    details, lg_drawn = detail(work, chosen)
    report(chosen, best, details, lg_drawn)
    table(out, results, currents)
    plot(out, results, chosen, details)


if __name__ == "__main__":
    main()
