#!/usr/bin/env python3
"""Supply pushing against KVCO at code 3 and Vtune 0.6 V, as a signoff command bench."""

import os
import sys
from pathlib import Path

from cunris import waveform
from cunris.runs import SimulationError, simulate

CODE = 3
TUNE = 0.6
TUNE_STEP = 0.1
SUPPLY_STEP = 0.1
SUPPLY_RANGE = (1.08, 1.32)
# Every run of a difference lasts the same, so no early stop enters it.
FIXED = dict(run_ns=1.5, check_from_ns=None)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])

    # SUPPLY STEP
    # The step is centred on the corner's supply but kept inside the
    # specification's range, so the slow and fast corners step inwards.
    low = min(max(supply - SUPPLY_STEP / 2, SUPPLY_RANGE[0]), SUPPLY_RANGE[1] - SUPPLY_STEP)
    high = low + SUPPLY_STEP
    f_low, _ = simulate(folder, "supply_low", CODE, TUNE, supply=low, **FIXED)
    f_high, _ = simulate(folder, "supply_high", CODE, TUNE, supply=high, **FIXED)
    pushing = (f_high - f_low) / SUPPLY_STEP
    print(f"supply {low:.3f} V: {f_low:.4f} GHz, {high:.3f} V: {f_high:.4f} GHz")

    # TUNING STEP
    f_down, _ = simulate(folder, "tune_low", CODE, TUNE - TUNE_STEP / 2, **FIXED)
    f_up, _ = simulate(folder, "tune_high", CODE, TUNE + TUNE_STEP / 2, **FIXED)
    kvco = (f_up - f_down) / TUNE_STEP
    print(f"vtune {TUNE - TUNE_STEP / 2:.2f} V: {f_down:.4f} GHz, {TUNE + TUNE_STEP / 2:.2f} V: {f_up:.4f} GHz")

    print(f"pushing_ghz_per_v = {pushing:.4f}")
    print(f"kvco_ghz_per_v = {kvco:.4f}")
    if kvco <= 0:
        print(f"pushing: KVCO is {kvco:.4f} GHz/V, so pushing cannot be judged against it", file=sys.stderr)
        return
    print(f"pushing_over_kvco = {abs(pushing) / kvco:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, waveform.MeasurementError) as error:
        print(f"pushing: {error}", file=sys.stderr)
        sys.exit(1)
