# Design notes

Design failures met while building Cunris, each with its cause and the fix taken.

## Bias settled too late after the supply ramp
The first current multiplier used L = 1 um NMOS mirrors with a large copy ratio. Their gate charge, fed only by the 100 uA reference, held the pair's base bias near zero for about 3 ns after the ramp. We shortened the gates to 0.25 um and lowered the ratio, so the bias is up within 1 ns.

## Loop capacitor at the replica delayed start-up
A 1.35 pF filter capacitor on the replica node had to be charged by the replica current before the pair could start. It was removed when the loop moved to the tank supply (below).

## Base-bias amplitude loop squegged
The planned loop lowers the pair's base bias as the detector steals reference current. On a tail-less HBT pair with a fixed base bias the large-signal transconductance grows with swing (the average of the exponential rises faster than the swing), so open-loop amplitude against base bias is bistable: no oscillation, or a swing limited only by saturation, with no stable point between. In transient the swing collapsed and restarted with a period of a few nanoseconds, for proportional and integrating versions alike, with emitter RC degeneration and with Nx 1. The envelope grows within about 10 ps, far faster than any loop filter at the replica node.

Fix: the amplitude is now set through the coil's centre tap, fed from vdd by a PMOS pass device. Lowering the tank supply limits the collector swing through saturation, which is a monotonic control. This is an architecture change against the plan and is entered in the design review.

## Tank-supply loop: recorded attempts
The rows amplitude_loop, vce_peak and startup pull against each other here. These are the attempts on the tank-supply loop, each run with the start-up bench (100 ps ramp, 1 mV imbalance, code 3, Vtune 0.6 V).

1. Detector current mirrored into 2 kohm at the pass gate. The gate moved only from 80 mV to 0.2 V, so the loop gain stayed below 0.35 and the swing was set by saturation: t90 0.55 ns and overshoot 23% at tt, collector peak 1.76 V at tt, 1.32 V and -40 C.
2. An error amplifier that holds the centre tap at a reference (100 uA into 9.75 kohm, from iref) with x4 output mirrors, and a 50 kohm gate pull-down. Overshoot fell to 2% and the peak to 1.53 V, but t90 was 3.0 to 3.9 ns. The pass gate couples to vdd during the ramp, 50 kohm cannot pull it down, and the amplifier then pulls the centre tap down to a reference that is still waiting for iref.
3. The reference taken from the multiplier's PMOS gate and a 5 kohm gate pull-down. The centre tap rose early but the regulator rang with the load step of the starting oscillation (overshoot 22% at tt) and t90 stayed at 3.1 ns at slow.
4. A start-up reference at 0.74 of vdd beside the iref-based one (the amplifier follows the higher), a self-biased share of the amplifier's tail, and 0.5 pF in series with 300 ohm from the pass gate to vdd. The capacitor keeps the pass device off during the ramp and the resistor adds the zero that the gate and the lightly loaded centre tap need. Overshoot was 0.1% at every corner and the peak VCE 1.50 V at 1.32 V, but t90 was 3.25 ns at slow, 1.08 V and -40 C. A higher start-up ratio (0.86) met the start at slow but put the centre tap at 1.13 V at 1.32 V and the peak at 1.78 V.
5. The gate capacitor cut from 0.5 to 0.3 pF, with 500 ohm to keep the zero. At slow and -40 C the 0.5 pF had held the gate near vdd for 1 ns after the ramp, because the amplifier's start-up tail discharges it with only about 0.7 mA. This is the current design: t90 2.79 ns at slow, 1.25 ns at tt and 0.71 ns at fast, overshoot 3.8% at most, and a peak VCE of 1.54 V at fast, 1.32 V and -40 C.

Note that a tt die at 1.32 V and -40 C still overshoots by about 26% in the start-up run (peak 1.53 V, within the stress limit). That case is not one of the specification's corners, but it shows how little margin the loop has while the pair's bias overshoots during the SoC reference's start.

## Pair and divider capacitance far above the plan
The plan counted 18 fF per side for the pair and divider. With Lg = 150 pH the pair, Ccoup and Lg present about 57 fF per side at 61 GHz, because the divider's series resonance raises the base capacitance seen from the collector. The tank coil was resized to 104.5 pH differential (not 150 pH) to hold code 3 near 61 GHz.

## Varactor and bank Q
The sg13_lv NMOS varactor reaches a Q of only about 15.5 in inversion at 61 GHz, whatever the gate length, and the bank cell's on-state Q is about 10 at tt with an 8 um switch. Both lower the tank's Rp below the plan's figure, so the start margin rests on the divider's extra negative resistance.

## Common-mode oscillation near 130 GHz at fast and -40 C
With 100 pH supply and ground leads the tank's common mode resonates near 120 to 131 GHz. There the base lies beyond the series resonance of Lg, Ccoup and the base capacitance, about 126 degrees behind the tank's common mode, so the cross-coupling feeds the common mode. At fast and -40 C the pair left -3.1 mS per side at that resonance, and a transient with the differential mode held off grew a 126 GHz tone to 240 mV. A bare capacitor at the centre tap did not help (-0.4 mS), and decoupling across the macro's supply failed again with 20 pH in its connection. A 25 ohm and 0.1 pF series snubber from the centre tap to vss gives at least +19.5 mS at every corner and leaves Rp and Rneg at 61 GHz unchanged. It must sit close to the centre tap, because 20 pH in its connection halves the damping.

## LO swing short at the slow corner
At slow, 1.08 V and -40 C the tank swings about 1.25 Vpp differential and the buffer gave only 0.25 to 0.27 Vpp into the LO load, below the specification's 300 mV. A longer load resistor gained little because the 30 fF load, the wiring and the collector capacitance already set most of the output impedance at 61 GHz, and Nx 3 devices added 3 fF at the tank. We lightened the emitter degeneration from about 17 to 8 ohm, lengthened the loads from 53 to 74 ohm and raised the replica's emitter resistor so that each side idles near 1.85 mA. A block bench with a 1.1 Vpp tank drive then gives 373 mVpp at slow and -40 C and 386 mVpp at slow and 125 C. A larger base feed resistor lost output, because the rectified base current drops across it.

## Band runs that did not start
The band bench starts each run from the operating point with a small kick. With the reference fed through a ramp source, the ramp's value at time zero is zero, so the reference dropped out at the start of every transient and the oscillation did not start for 2 ns. The band runs now start the SoC reference at its full 100 uA (soc_iref with start=100u). The start-up benches keep the ramp from zero.

## Band runs that stopped or never settled
At slow and -40 C one run stopped with 'timestep too small' exactly at its stop time, and at slow and 125 C, where the start margin is lowest, the envelope was still growing by more than 1% per 0.3 ns at the end of the run. A run that fails is now repeated once, 50 ps longer, and a run that has not settled is repeated once at twice the length. A run that still fails or has not settled stops the bench with an error.

## Tank-supply start-up level left on at 1.32 V
The amplifier regulates to the higher of the iref-based reference (0.93 V) and the start-up level (0.74 of vdd). At 1.32 V the start-up level is 0.98 V and stays in charge, so the tank supply follows vdd there. This lowers the band at fast and -40 C until the trimmed code no longer reaches 61 GHz. Pulling the start-up level down once the reference is up (an NMOS gated by vr) brought back 28 to 40% overshoot at 1.32 V, so it was not kept. This stays open with band_vtune and cover_high.

## Planted fault not counted as caught
With each base tied through Lg to its own collector the circuit oscillates near 120 GHz, and the start-up measurement refused that run by exiting with an error. The sign-off tool counts an error as a crash, not as a caught fault. A run that holds no settled oscillation at 50 to 75 GHz is now reported on stdout with no figure and exit 0, so every row that reads a figure from it fails, while a file that cannot be read still exits with an error.

## Tuning curve reported as not monotonic
At tt and -40 C the Vtune search stopped because a run at 0.96 V read 0.7 MHz above the run at 1.2 V. The curve is flat there (the varactor is saturated) and the two runs differ only by the measurement's scatter. The search now treats a value within 1e-4 of the target outside its bracket as the bracket's end, and still refuses anything further out.

## Power over the limit after the buffer change
The faster buffer draws about 1.5 mA more, which took the power at tt to 24.8 mW with the first tank-supply loop. The regulated tank supply lowers the pair's current, and with it the power is 23.6 mW.
