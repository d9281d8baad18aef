#!/usr/bin/env python3
"""Band coverage after the production trim, as a signoff command bench."""

import os
import sys
from pathlib import Path

from cunris import band, model, trim, waveform
from cunris.runs import SimulationError, run_deck, simulate, tank_swing, varactor_deck

CODES = range(8)
TUNE_LOW, TUNE_HIGH = 0.0, 1.2
TRIM_TUNE = 0.6
TARGET_GHZ = trim.TARGET_GHZ
SLOPE_STEP = 0.02  # V each side
CARRY = 0.025  # V


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    # TRIM AT 27 C AND 1.2 V
    measured = [(code, simulate(folder, f"trim_code{code}", code, TRIM_TUNE, supply=1.2, temperature=27)[0])
                for code in (7, 0)]
    chosen, _ = trim.choose_code(measured, trim.AIM_GHZ)
    print(f"trim: code 0 {measured[1][1]:.3f} GHz, code 7 {measured[0][1]:.3f} GHz, chosen code {chosen}")

    # BAND EDGES AT THIS CORNER
    bands, swings = {}, []
    for code in CODES:
        low, swing_low = simulate(folder, f"code{code}_low", code, TUNE_LOW, tank=code == chosen)
        high, swing_high = simulate(folder, f"code{code}_high", code, TUNE_HIGH, tank=code == chosen)
        bands[code] = (low, high)
        swings += [swing_low, swing_high]
        print(f"code {code}: {low:.3f} to {high:.3f} GHz, swing {swing_low:.1f} and {swing_high:.1f} mV")
    lowest, highest = band.coverage(bands)

    # VTUNE OF 61 GHZ ON THE TRIMMED CODE
    # The varactor's C-V through the two band edges puts the first run near
    # 61 GHz. From there the curve's slope carries a correction of up to 25 mV,
    # which a 10% slope error moves by 2.5 mV, and a larger one is simulated.
    guess, slope = model_guess(folder, chosen, bands[chosen])
    steps = iter(range(100))
    vtune_61 = band.vtune_at(
        TARGET_GHZ,
        lambda vtune: simulate(folder, f"search{next(steps)}", chosen, vtune)[0],
        TUNE_LOW, TUNE_HIGH, 0.01, f_low=bands[chosen][0], f_high=bands[chosen][1], guess=guess, slope=slope,
        carry=CARRY)
    print(f"search: model guess {guess if guess is None else round(guess, 4)} V, {next(steps)} transistor runs")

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


def model_guess(folder, code, edges):
    """Vtune of 61 GHz on the code's fitted tuning curve and the curve's slope there in GHz/V."""
    states = [tank_swing(folder / f"code{code}_{end}") for end in ("low", "high")]
    low = min(dc - amplitude for dc, amplitude in states)
    high = max(dc + amplitude for dc, amplitude in states)
    table = model.read_varactor(run_deck(folder, "varactor", varactor_deck(TARGET_GHZ * 1e9, (low + high) / 2,
                                                                           (high - low) / 2)))
    curve = model.tuning_curve(table, [(tune, f * 1e9, *state)
                                       for tune, f, state in zip((TUNE_LOW, TUNE_HIGH), edges, states)])
    guess = model.vtune_for(curve, TARGET_GHZ * 1e9, TUNE_LOW, TUNE_HIGH)
    if guess is None:
        return None, None
    step = min(SLOPE_STEP, guess - TUNE_LOW, TUNE_HIGH - guess)
    slope = (curve(guess + step) - curve(guess - step)) / (2 * step) / 1e9 if step > 0 else None
    return guess, slope if slope and slope > 0 else None


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, waveform.MeasurementError, trim.TrimError, band.BandError, model.ModelError) as error:
        print(f"band: {error}", file=sys.stderr)
        sys.exit(1)
