#!/usr/bin/env python3
"""Band coverage after the production trim, as a signoff command bench."""

import os
import sys
from pathlib import Path

from cunris import band, trim, waveform
from cunris.runs import SimulationError, deck, simulate

CODES = range(8)
TUNE_LOW, TUNE_HIGH = 0.0, 1.2
TRIM_TUNE = 0.6
TARGET_GHZ = trim.TARGET_GHZ


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    # TRIM AT 27 C AND 1.2 V
    measured = [(code, simulate(folder, f"trim_code{code}", lambda ns: deck(code, TRIM_TUNE, 1.2, 27, ns))[0]) for code in (7, 0)]
    chosen, _ = trim.choose_code(measured, trim.AIM_GHZ)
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
