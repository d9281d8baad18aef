#!/usr/bin/env python3
"""Frequency and phase-noise model of the VCO fitted at one corner, as a signoff command bench."""

import os
import sys
from pathlib import Path

import numpy as np

from cunris import model, waveform
from cunris.runs import ROOT, SimulationError, run_deck, simulate, tank_swing, varactor_deck

FIT_CODE, FIT_TUNE = 3, 0.6
CHECK_CODES = (0, 3, 7)
CHECK_TUNES = (0.0, 0.6, 1.2)
OFFSET = 1e6  # Hz


# TRANSISTOR RUNS

def run_name(code, tune):
    return f"code{code}_tune{tune:g}".replace(".", "p")


# BLOCK DECK

def block_deck(frequency, tank_dc):
    """AC runs of the tank devices at the oscillation frequency and .noise of the active blocks."""
    lines = [
        "Cunris model blocks: coil, bank, core and buffer input by AC, active blocks by noise",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'benches/fixture.spice'}",
        "vdd vdd 0 dc {vdd}",
        "vsoc vsoc 0 dc {vdd}",
        "* Noise input only. Its AC drive reaches nothing but its own load.",
        "vnin nin 0 dc 0 ac 1",
        "rnin nin 0 1k",
        "",
        "* COIL",
        "* ct is grounded, so each source sees one side in the differential mode.",
        "vlp lp 0 dc 0 ac 1",
        "vln ln 0 dc 0 ac 1 180",
        "xl lp ln 0 coil_tank",
        "",
        "* BANK AT CODES 0, 1 AND 3",
        f"vbct bct 0 dc {tank_dc:.4f}",
    ]
    for code in (0, 1, 3):
        lines += [f"vbp{code} bp{code} 0 dc {tank_dc:.4f} ac 1", f"vbn{code} bn{code} 0 dc {tank_dc:.4f} ac 1 180"]
        lines += [f"xb{code}{bit} b{code}{bit} {'vdd' if code >> bit & 1 else '0'} 0 code_bit" for bit in range(3)]
        lines.append(f"xbank{code} bp{code} bn{code} b{code}0 b{code}1 b{code}2 bct vdd 0 bank")
    lines += [
        "",
        "* BANK STEP ON THE CORE",
        "* Two copies of the core at codes 0 and 1 with the bias off and the centre",
        "* tap held at the tank DC. Only the LSB differs, so the difference of",
        "* their tank capacitance is the LSB step with the drawn plate wiring.",
        "vcct cct 0 dc {:.4f}".format(tank_dc),
        "vctune ctune 0 dc 0.6",
    ]
    for code in (0, 1):
        lines += [f"vcp{code} cp{code} 0 dc {tank_dc:.4f} ac 1", f"vcn{code} cn{code} 0 dc {tank_dc:.4f} ac 1 180"]
        lines += [f"xcb{code}{bit} cb{code}{bit} {'vdd' if code >> bit & 1 else '0'} 0 code_bit" for bit in range(3)]
        lines += [
            f"xclgp{code} cn{code} cgp{code} coil_lg lg=20p",
            f"xclgn{code} cp{code} cgn{code} coil_lg lg=20p",
            f"xcore{code} cp{code} cn{code} cgp{code} cgn{code} cct ctune 0 cb{code}0 cb{code}1 cb{code}2 "
            f"cvbb{code} vdd 0 core",
        ]
    lines += [
        "",
        "* BUFFER INPUT",
        "xrefb irefb vsoc 0 soc_iref start=100u",
        "xbiasb irefb vbpb vbbb ctb vdd 0 bias",
        f"vip bip 0 dc {tank_dc:.4f} ac 1",
        f"vin bin 0 dc {tank_dc:.4f} ac 1 180",
        "xbuf bip bin vbbb blop blon vdd 0 buffer",
        "xbload blop blon 0 lo_load",
        "",
        "* ACTIVE BLOCKS FOR NOISE",
        "* The tank nodes are shorted to the centre tap through 0 V sources, and",
        "* their currents are read through noiseless transresistances.",
        "xref iref vsoc 0 soc_iref start=100u",
        "xpair tp tn gp gn vbp 0 pair",
        "xlgp tn gp coil_lg lg=20p",
        "xlgn tp gn coil_lg lg=20p",
        "xbias iref vbp vbb ct vdd 0 bias",
        "xrsn ct snub 0 rsil w=2u l=6u",
        "xcsn snub 0 cap_cmim w=8.2u l=8.2u",
        "xbufn tp tn vbb lop lon vdd 0 buffer",
        "xload lop lon 0 lo_load",
        "vsp tp ct dc 0",
        "vsn tn ct dc 0",
        "hsp dsp 0 vsp 1",
        "hsn dsn 0 vsn 1",
        "",
        "* TUNING NODE FOR NOISE",
        f"vtg tg 0 dc {tank_dc:.4f}",
        "vtset tset 0 dc 0.6",
        "xtsrc tv tset 0 tune_source",
        "xtvar tg tg tv 0 varactor",
        "",
    ]

    lines += [
        ".control",
        f"ac lin 1 {frequency:.6e} {frequency:.6e}",
        f"let w = {2 * np.pi * frequency:.9e}",
        "let z = -1/i(vlp)",
        "let r = real(z)",
        "let l = imag(z)/w*1e12",
        'echo "value coil_r_ohm = $&r"',
        'echo "value coil_l_ph = $&l"',
    ]
    for code in (0, 1, 3):
        lines += [f"let c = imag(-i(vbp{code}))/w*1e15", f'echo "value bank_c{code}_ff = $&c"']
    for code in (0, 1):
        lines += [f"let c = imag(-i(vcp{code}))/w*1e15", f'echo "value core_c{code}_ff = $&c"']
    lines += [
        "let g = real(-i(vbp3))*1e6",
        'echo "value bank_g3_us = $&g"',
        "let c = imag(-i(vip))/w*1e15",
        "let g = real(-i(vip))*1e6",
        'echo "value buffer_c_ff = $&c"',
        'echo "value buffer_g_us = $&g"',
    ]
    lines += [
        f"noise v(dsp,dsn) vnin lin 1 {frequency:.6e} {frequency:.6e}",
        "* v(dsp,dsn) is twice a floating current between the tank nodes.",
        "let d = onoise_spectrum/2",
        'echo "value noise_diff_a = $&d"',
        f"noise v(ct) vnin lin 1 {OFFSET:g} {OFFSET:g}",
        "let d = onoise_spectrum",
        'echo "value noise_ct_v = $&d"',
        f"noise v(tv) vnin lin 1 {OFFSET:g} {OFFSET:g}",
        "let d = onoise_spectrum",
        'echo "value noise_vtune_v = $&d"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_blocks(folder, frequency, tank_dc, amplitude):
    return model.read_blocks(run_deck(folder, "varactor", varactor_deck(frequency, tank_dc, amplitude)),
                             run_deck(folder, "blocks", block_deck(frequency, tank_dc)))


# MODEL

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    temperature = float(os.environ["SIGNOFF_TEMP"])

    # FIT POINT
    transistor = {}
    transistor[FIT_CODE, FIT_TUNE], _ = simulate(folder, run_name(FIT_CODE, FIT_TUNE), FIT_CODE, FIT_TUNE, tank=True)
    tank_dc, amplitude = tank_swing(folder / run_name(FIT_CODE, FIT_TUNE))
    f_fit = transistor[FIT_CODE, FIT_TUNE] * 1e9
    print(f"fit: code {FIT_CODE}, Vtune {FIT_TUNE} V: {f_fit / 1e9:.3f} GHz, tank DC {tank_dc:.3f} V, "
          f"swing {amplitude * 1e3:.0f} mV peak per side")

    # BLOCK PARAMETERS
    blocks = run_blocks(folder, f_fit, tank_dc, amplitude)
    inductance = blocks["coil_l_ph"] * 1e-12
    bank_step = (blocks["core_c1_ff"] - blocks["core_c0_ff"]) * 1e-15
    vco = model.fit(corner, temperature, inductance, f_fit, FIT_TUNE, FIT_CODE, bank_step,
                    tank_dc, amplitude, blocks.varactor)
    vco.save(folder / "model.json")
    print(f"coil {inductance * 1e12:.2f} pH per side, bank LSB {bank_step * 1e15:.3f} fF per side, "
          f"fixed {vco.fixed * 1e15:.2f} fF per side")

    # AGREEMENT
    points = []
    for code in CHECK_CODES:
        for tune in CHECK_TUNES:
            if (code, tune) not in transistor:
                transistor[code, tune], _ = simulate(folder, run_name(code, tune), code, tune)
            predicted = vco.frequency(tune, code) / 1e9
            points.append((f"code {code}, Vtune {tune:g} V", predicted, transistor[code, tune]))
            print(f"code {code}, Vtune {tune:.1f} V: model {predicted:.3f} GHz, transistors "
                  f"{transistor[code, tune]:.3f} GHz")
    error, where = model.worst_error(points)
    print(f"largest error at {where}")

    # KVCO
    kvcos = {code: vco.kvco(code) for code in model.CODES}
    for code, kvco in kvcos.items():
        print(f"code {code}: model {vco.frequency(FIT_TUNE, code) / 1e9:.3f} GHz at Vtune {FIT_TUNE} V, "
              f"KVCO {kvco / 1e9:.3f} GHz/V")

    # PHASE NOISE ESTIMATE
    omega = 2 * np.pi * f_fit
    coil_g = blocks["coil_r_ohm"] / (blocks["coil_r_ohm"] ** 2 + (omega * inductance) ** 2)
    _, varactor_g = blocks.varactor.large_signal(FIT_TUNE, tank_dc, amplitude)
    losses = {"coil": coil_g, "varactor": varactor_g, "bank": blocks["bank_g3_us"] * 1e-6,
              "buffer": blocks["buffer_g_us"] * 1e-6}
    tank_g = sum(losses.values())
    q = omega * model.resonant_capacitance(inductance, f_fit) / tank_g
    power = amplitude ** 2 * tank_g
    factor = model.noise_factor(blocks["noise_diff_a"], tank_g, temperature)
    pushing = vco.pushing(FIT_CODE)
    parts = {
        "tank and devices (Leeson)": model.leeson(OFFSET, f_fit, q, factor, power, temperature),
        "centre-tap FM": model.fm_noise(OFFSET, pushing, blocks["noise_ct_v"]),
        "Vtune FM": model.fm_noise(OFFSET, kvcos[FIT_CODE], blocks["noise_vtune_v"]),
    }
    print("tank loss per side: " + ", ".join(f"{part} {g * 1e3:.2f} mS" for part, g in losses.items()))
    print(f"tank Q {q:.2f}, tank power {power * 1e3:.3f} mW, noise factor {factor:.2f}, "
          f"centre-tap pushing {pushing / 1e9:.3f} GHz/V, centre-tap noise {blocks['noise_ct_v'] * 1e9:.1f} nV/rtHz, "
          f"Vtune noise {blocks['noise_vtune_v'] * 1e9:.2f} nV/rtHz at {OFFSET / 1e6:g} MHz")
    for part, ratio in parts.items():
        print(f"phase noise estimate, {part}: {model.decibels(ratio):.1f} dBc/Hz at {OFFSET / 1e6:g} MHz")
    print("phase noise is an estimate from the model (Leeson with .noise densities), not a transistor figure")

    print(f"q_tank = {q:.3f}")
    print(f"noise_factor = {factor:.3f}")
    print(f"pn_1mhz_dbc = {model.decibels(sum(parts.values())):.2f}")
    print(f"error_pct = {error:.3f}")
    print(f"kvco_spread = {model.spread(kvcos):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, waveform.MeasurementError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
