# Crossings

We ran each block's shortest bench once, outside CI, at the crossings that the specification's ranges allow. The run is `make crossings` (scripts/crossings.py) on the schematic of commit fa85b83 with the bias revision that adds the vbb decoupling capacitor and the 800 ohm follower pull-up (committed with this record). The figures are in doc/crossings.csv, which the script writes.

| Crossing | MOS | R and C | HBT | Supply | Temperature |
|---|---|---|---|---|---|
| slow_cold | ss | wcs | wcs | 1.08 V | -40 C |
| fast_hot_low_supply | ff | bcs | bcs | 1.08 V | 125 C |
| slow_devices_fast_passives | ss | bcs | wcs | 1.08 V | 125 C |
| fast_devices_slow_passives | ff | wcs | bcs | 1.32 V | -40 C |

Every bench ran at every crossing, and no block stopped working.

| Figure (row) | Limit | slow_cold | fast_hot_low_supply | slow_devices_fast_passives | fast_devices_slow_passives |
|---|---|---|---|---|---|
| Varactor Q at Vtune 0 (varactor_q) | at least 5 | 5.57 | 5.44 | 5.71 | 5.35 |
| Bank LSB Q on (bank_q) | at least 10 | 16.1 | 16.5 | 15.3 | 23.0 |
| Least bias headroom, mV (bias_headroom) | at least 50 | 70.6 | 129.1 | 58.2 | 311.3 |
| Regulator loop gain at 7 mA, dB | | 20.7 | 25.5 | 20.7 | 33.3 |
| Least common-mode conductance, mS (cm_stability) | above 0 | 31.5 | 24.7 | 18.5 | 40.8 |
| Start-up t90, ns (startup_schematic) | at most 3 | 2.57 | 2.53 | 3.00 | 1.97 |
| Envelope overshoot, % (amplitude_loop) | at most 10 | 2.8 | 1.4 | 0.7 | 0.4 |
| Start-up frequency, GHz (code 3, Vtune 0.6 V) | | 60.25 | 62.95 | 63.19 | 59.21 |

The start-up at slow devices with fast passives, 1.08 V and 125 C meets the 3 ns limit by 2 ps (2.998 ns), the smallest margin of the record. It is not a row of its own yet. The start margin at the same corner is already open in signoff/pending, and a larger margin there is the cure for both. With slow passives the regulator's load line and the pair current rise together, and the frequency at code 3 and Vtune 0.6 V falls to 59.2 GHz, which the trim absorbs. Note that transient figures carry the time-step dependence described in the design notes (pair saturation).
