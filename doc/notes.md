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
At slow and -40 C one run stopped with 'timestep too small' exactly at its stop time, and at slow and 125 C, where the start margin is lowest, the envelope was still growing by more than 1% per 0.3 ns at the end of the run. A run that fails is now repeated once, 50 ps longer, and a run that has not settled is repeated once at twice the length. A run that still fails or has not settled stops the bench with an error. On the extracted core 65 of the 70 band runs at the slow corner had not settled after 1.2 ns (the envelope still drifted by about 2% over 0.3 ns) and ran again for 2.4 ns, which took the band bench from 71 to 106 CPU minutes in the whole run of dcf505f. The first run now lasts 1.5 ns. At slow and 125 C that left 12 of 24 runs to repeat, and at tt and 27 C none.

## Tank-supply start-up level left on at 1.32 V
The amplifier regulates to the higher of the iref-based reference (0.93 V) and the start-up level (0.74 of vdd). At 1.32 V the start-up level is 0.98 V and stays in charge, so the tank supply follows vdd there. This lowers the band at fast and -40 C until the trimmed code no longer reaches 61 GHz. Pulling the start-up level down once the reference is up (an NMOS gated by vr) brought back 28 to 40% overshoot at 1.32 V, so it was not kept. This stays open with band_vtune and cover_high.

## Planted fault not counted as caught
With each base tied through Lg to its own collector the circuit oscillates near 120 GHz, and the start-up measurement refused that run by exiting with an error. The sign-off tool counts an error as a crash, not as a caught fault. A run that holds no settled oscillation at 50 to 75 GHz is now reported on stdout with no figure and exit 0, so every row that reads a figure from it fails, while a file that cannot be read still exits with an error.

## Tuning curve reported as not monotonic
At tt and -40 C the Vtune search stopped because a run at 0.96 V read 0.7 MHz above the run at 1.2 V. The curve is flat there (the varactor is saturated) and the two runs differ only by the measurement's scatter. The search now treats a value within 1e-4 of the target outside its bracket as the bracket's end, and still refuses anything further out.

## Power over the limit after the buffer change
The faster buffer draws about 1.5 mA more, which took the power at tt to 24.8 mW with the first tank-supply loop. The regulated tank supply lowers the pair's current, and with it the power is 23.6 mW.

## Varactor and bank loss on the kit's RF model
The first cut simulated the varactor and the bank switches with the MOS model's quasi-static default, which has no gate resistance and no channel charge delay. In the kit's RF mode (rfmode=1) the 4u/0.5u ng=8 varactor falls from Q 15.9 to 0.85 at 61 GHz, and the margin bench at tt fell from 3.42 to 1.73. We swept 128 varactor geometries in RF mode at tt and at slow and 125 C. Q at Vtune 0, the most lossy setting, stays near 5.7 whatever the size, and single 1.25u x 0.13u fingers are best. Multi-finger devices lose most of their Q in this model (Q near 1 at 25 fingers, 3.7 at 5), so the varactor is 25 single-finger devices per side. The bank switch was sized from Ron times Coff at slow and 125 C (three 7.5u fingers).

## RF-mode instances made every run six times slower
With 25 separate varactor devices per side and seven bank switches, all in RF mode, the nominal bench took 7.3 minutes at tt instead of 0.3. Each RF-mode device carries its own non-quasi-static charge nodes. The same devices written as one kit device with m (m=25 per varactor side, m equal to the weight for each bank switch) simulate identically (75.86 fF and Q 5.71 for both at slow and 125 C) and bring the nominal bench to 30 s. The copies then share one mismatch draw.

## Looser tolerances moved the frequency
To win back CPU time we tried reltol 1e-3, 3e-4 and 2e-4, trtol 20 and 50, and method=trap on the nominal bench at tt. Every looser setting read a lower frequency and a higher power, up to 3% low at reltol 1e-3 (49.96 against 51.57 GHz on the circuit of that day), while a smaller maximum step at reltol 1e-4 agreed within 0.01%. The project keeps reltol 1e-4 for every bench.

## Seeded noise source stalled the HBT model
A seeded trrandom current across the tank, sized from a .noise run (22 pA/rtHz at 61 GHz, the least over the three corners), was meant to start the tank from its own noise. With it the start-up bench stopped with 'timestep too small' in the pair's VBIC model while the pair was in saturation, on the first cut and again on the new tank, even with the samples smoothed by a 1 ps RC. Without it the run completed. The benches now hold the 1 mV imbalance as a 37 uA current through the coil until the bias is up and release it at 0.8 ns, so the tank starts from a stated 1 mV swing and not from residue. At tt this changed t90 from 2.15 to 1.68 ns, which shows how much of the old start came from residue.

## Inductive divider gives no gain per capacitance
Swept with Ccoup, the pair's size and its start current (make lg-sweep), every Lg from 20 to 250 pH gives less negative conductance per fF of tank capacitance than the crossing wire alone at slow and 125 C (347 uS/fF at 20 pH, 284 at 250 pH). A larger Lg raises the base swing but lags it, so the capacitance grows faster than the negative conductance. Lg is now the 20 pH of the crossing wire, with Nx 3 and 58.7 fF Ccoup, and the replica runs at 1.6 mA per emitter.

## Start margin against chirp width
The start margin row asks tank Rp over pair abs(Rneg) of 2 at slow, 1.08 V and 125 C, code 7 and Vtune 0. The chirp rows ask one trimmed code to span 59 to 63 GHz over temperature and supply, which needs the varactor to swing about a fifth of the tank capacitance. With every loss referred to the tank, the margin is Q times k over omega times the pair's share of the tank capacitance, where k is the pair's negative conductance per fF (about 350 uS/fF at slow and 125 C at best, against omega of 383 uS/fF at 61 GHz). At code 7 and Vtune 0 the tank Q at 125 C is about 5 (coil 11 with TopMetal2's tempco, varactor 5.7, bank 11.7), so a margin of 2 needs the pair to hold about 45% of the tank capacitance. The varactor then has room for about half of the swing the chirp needs. A budget sweep with the measured device figures gives at best a margin near 1.2 to 1.5 for a code span of 6 to 7 GHz at practical sizes, and a margin of 2 only with a code span of about 4 to 5 GHz. We chose the chirp width and a margin that still starts within 3 ns.

Recorded attempts on the margin (slow, 1.08 V, 125 C, nominal sample, code 7, Vtune 0):
1. RF-mode varactor (80 fF at Vtune 0) and bank on the first-cut pair (Nx 2, Lg 150 pH, 0.8 mA replica): 0.99 (Rp 130 ohm, Rneg -131 ohm).
2. Pair re-chosen by negative conductance per fF (Nx 3, Lg 20 pH, 58.7 fF Ccoup, replica 1.6 mA) on the first-cut bias: 1.33 (Rp 138 ohm, Rneg -104 ohm).
3. The same with the new bias, which gives the replica its full current at 1.08 V, and the bank with one 5 kohm pull per plate instead of one per unit: 1.36 (Rp 124 ohm, Rneg -91 ohm, tank coil re-centred to 74 pH).

## Phase noise set by the tank supply
The model bench's first run (signoff sim, model bench, at tt 27 C, slow 125 C, slow -40 C and fast 125 C) estimates -63.1, -76.9, -72.2 and -61.3 dBc/Hz at 1 MHz, against the specification's -82 at slow and 125 C. Leeson's term alone gives -87.6 to -91.4 dBc/Hz and the Vtune path -95 to -108. The rest is frequency modulation from the centre tap. Its .noise density at 1 MHz is 190 to 270 nV/rtHz, and the frequency moves 0.9 to 4.6 GHz per volt of centre tap, because the varactor gates sit at the tank's DC, so a step of the centre tap moves the varactor as a step of Vtune would. Most of that noise is the error amplifier's own, multiplied by the regulator's gain of about 3.8 (18 nV/rtHz at vbp, 9 nV/rtHz at the regulator's reference, at tt). The fix we plan is to couple the varactor gates to the tank through cap_cmim and bias them through large rppd resistors from a filtered reference, which also lets the gate DC put Vtune 0.6 V mid-curve (band_vtune, chirp_high). It is not built yet, so phase_noise stays open.

## Frequency depends on the time step in deep saturation
The band bench's top edge of code 0 at tt read 64.43, 66.34, 67.02, 67.16, 67.22, 65.18 and 64.80 GHz at -40, 0, 20, 27, 35, 60 and 125 C, which no device explains: the varactor, the bank and the pair, each driven alone by sinusoids, change by under 1% over the same temperatures. The cause is numerical. The pair swings deep into saturation (forward VBC near 0.9 V, bases up to 1.1 V), where the HBT model's quasi-saturation term makes a transient depend on its time step. Driven alone by 67 GHz sinusoids, one pair transistor gives a fundamental collector current of 8.12, 8.06, 7.36 and 6.50 mA at a maximum step of 0.5, 0.1, 0.01 and 0.002 ps. The nominal bench at tt reads 61.41 GHz at the project's 0.5 ps, 62.24 at 0.05 ps and 63.47 at 0.01 ps, and does not settle as the step shrinks. The RF-mode MOS devices only expose it: their charge nodes force steps near 26 fs in parts of the cycle, so a small change of temperature or tolerance moves the run between step regimes.

Tighter tolerances do not help. reltol 1e-5 costs 2 to 10 times the CPU and stops with 'timestep too small' at the first time point in the pair replica, and chgtol 1e-20 with trtol 1 stops in the pair near 55 ps. We keep method=gear, reltol 1e-4 and a 0.5 ps maximum step for every bench, and read every transient figure as that setting's answer, which may lie 1 to 3% below the small-step one at the nominal point and more with the bank switched off. The fix is in the circuit: a pair whose forward VBC stays below about 0.7 V, where the quasi-saturation term is small. That needs an amplitude control that limits the swing before the pair saturates, and is not built yet.

## Varactor gates moved off the tank DC (trial)
The band_vtune and chirp_high rows are missed because the varactor's C-V step lies below Vtune 0.6 V, and the phase_noise row because the centre tap's noise moves the varactor gates. Both come from the gates sitting at the tank's DC. We tried, on a copy of the design, coupling each varactor side to the tank through 0.5 pF of cap_cmim and biasing its gate through 20 kohm of rppd from vbp, filtered by 300 kohm of rhigh and 3 pF, with 28 fingers per side in place of 25. Code 3 at tt and 27 C (1.2 ns runs from the operating point) then reads 57.18, 59.31, 61.86, 62.80 and 63.10 GHz at Vtune 0, 0.3, 0.6, 0.9 and 1.2 V, against 57.46, 60.36, 62.71, 63.35 and 63.68 GHz without the change. The span holds, and the step moves up by about 0.15 V, but not to mid-range, because vbp is only about 0.9 V and no node above about 0.95 V can be held at 1.08 V without following the supply. The change also needs the model's varactor term, the devices and regulator benches and the drawn core to follow it, so it is not taken yet. Open with it: a trim that aims the code at 61 GHz near Vtune 0.45 V, where the chirp is centred on the curve, instead of at 0.6 V.

## Frequency read before the pair had heated
make drift (scripts/drift.py, run on fa85b83 with the bias revision that adds the vbb capacitor and the 800 ohm follower pull-up, before the coil below was changed) shows the tt frequency at code 3 and Vtune 0.6 V stepping from 61.44 GHz at 4 to 5 ns to 62.66 GHz by 7.5 ns and holding 62.69 GHz to 30 ns, while the power falls from 22.95 to 21.98 mW. At slow and 125 C the frequency moves only from 60.40 to 60.46 GHz. The nominal bench read both figures at 3 to 4 ns, so function_tt (61.43 GHz) was met only before the pair had heated; read at 9 to 10 ns it was 62.62 GHz, over the 62 GHz limit. The nominal bench now runs 10 ns and reads frequency and power over the last nanosecond. The tank coil went from 28.5 to 29.12 pH per half, which puts code 3 at 61.99 GHz at tt and leaves code 0 at Vtune 1.2 V at 63.08 GHz at slow and 125 C (cover_high), checked on one run each before the whole run. After the replica follower was widened, the clean-clone CI run of 20dd8f1 read 62.018 GHz for code 3 at tt and 63.103 GHz for the highest band edge at slow and 125 C, so the halves went to 29.18 pH, the middle of the window between the two rows. That window is 0.14% of frequency, well inside the time-step uncertainty noted above.

## Model agreement against the time step
The model bench first missed model_agreement at tt (2.16% at code 7, Vtune 0, clean-clone CI run of c9961af), while slow and fast stayed under 1%. Per code, the transistor runs implied 5 to 6 fF per bank unit against the 4.4 fF of its AC run. The cause is the time step again. At the project's 0.5 ps maximum step, the off switches' RF-mode charge nodes force steps near 25 fs, an on switch lets the solver take long steps, and the saturated pair then reads about 1.5 fF more per unit switched on. Driven by the same tank waveform, the pair's capacitance with code 7 beside it fell from 10.8 to 1.1 fF above its code 0 value at 25 fs. We tried the model's own transistor runs at a 25 fs maximum step (1 ns long), with the pair's lag taken as a fixed 1 ps delay of its negative conductance and the bank's loss per unit: the error fell to 0.42% at tt, 0.49% at slow (-40 C), 0.73% at fast, and the MSB fault raised it to 4.21% at tt. That bench costs 6 to 10 CPU minutes per corner against 3 to 4, which the CI budget cannot carry, and its transistor runs would no longer share the band bench's settings. It is not taken. The fix that serves both is the pair's saturation, which removes the step dependence.

## Extracted core: fingers and the kit's post-layout switch
The rows of signoff/cunris.toml now run on the drawn core. Magic's extraction writes every finger as a device of its own: 25 varactor fingers per side, three per bank switch unit and every finger of the bias, 201 MOS in all and 77 of them in RF mode. The nominal bench at tt had not finished after 16 CPU minutes, against 3.3 on the schematic. scripts/core_reduce.py (make extract) merges parallel fingers that share every net and size into one device with m, as the schematic writes them, and shares their junction areas out again. The nominal bench then takes 3.0 minutes.

The extraction also marks every MOS pre_layout=0, the kit's setting for a netlist whose extraction holds each device's own gate overlap and fringe capacitance. Magic extracts the wiring only. With pre_layout=0 one varactor side read 55.6 fF and Q 7.6 at Vtune 0 (tt, 61 GHz, one AC run) against 78.5 fF and Q 5.5 with the kit's default, so the tuning span of a code fell from about 5.7 to 4.1 GHz at slow and 125 C, and the start margin would have rested on a varactor Q 40% too high. The reduced netlist keeps pre_layout=1.

## Band re-centred on the extracted core
The extracted tank wiring is 17.3 fF per side, and each bank weight's plate nodes carry 14, 26 and 36 fF (LSB, middle, MSB), mostly between the two plates of the weight inside the interleaved switch fingers and to vss. That raises the off-state capacitance of every unit, and with it the tank's fixed capacitance. With the coil unchanged (29.18 pH halves) code 3 at Vtune 0.6 V read 57.74 GHz at tt (nominal bench). The halves are now 25.22 pH.

The window between function_tt and cover_high closed. On the schematic, code 0 at Vtune 1.2 V at slow and 125 C read 1.74% above code 3 at Vtune 0.6 V at tt, and the rows need at least 63/62, or 1.61%. On the extracted core the two read 62.14 and 61.70 GHz (0.7%), because the bank's off-state parasitics shrink the step from code 3 to code 0 and the extra fixed capacitance shrinks the varactor's share. We keep function_tt, the main function, inside its limits, and cover_high stays open. Recorded attempts on cover_high (single runs on the extracted core):
1. Coil alone, 27.80 pH halves with pre_layout=0 devices: 62.19 GHz for code 0 at slow and 125 C with code 3 at 61.89 GHz at tt.
2. The kit's device parasitics restored (pre_layout=1) and 25.43 pH halves: 62.14 GHz against 61.70 GHz at tt.
3. The LO buffer's larger coupling capacitors (below) with 25.22 pH halves: 62.19 GHz at slow and 125 C against 61.69 GHz at tt (whole run of dcf505f).
The ways left are a larger LSB step, bank plate wiring with less capacitance between the plates of a weight, and the varactor gates moved off the tank DC, which steepens the curve between Vtune 0.6 and 1.2 V.

## Model's bank step on the extracted core
The model took its bank step from an AC run of one schematic LSB unit (4.40 fF per side). On the extracted core the transistor runs moved less per code, because the plate wiring raises each unit's off-state capacitance, and model_agreement read 1.09% at tt and 1.52% at tt and 125 C (signoff sim, model bench). The model bench now takes the step from two copies of the extracted core at codes 0 and 1 with the bias off (2.97 fF per side at tt), keeps the intended binary weights, and read 0.82% at worst.

## LO swing at slow and 125 C on the extracted core
The extracted core gave 296.5 mVpp at the LO port at slow, 1.08 V, 125 C, code 7 and Vtune 0 (band bench), under the specification's 300 mV. Single runs of that setting read 318.7 mVpp with the buffer's coupling capacitors grown from 20 to 27 fF, 306.7 mVpp with the loads lengthened from 74 to 89 ohm, and 329.4 mVpp with both, for 0.25% lower frequency. Both are taken.

## Trim aimed above 61 GHz
On the extracted core the trim at 27 C and 1.2 V picked the code whose frequency at Vtune 0.6 V lies nearest 61 GHz. The tuning curve is flat above about 0.7 V, so that code reached 61 GHz only near the top of its range. At tt and -40 C code 4 topped out at 60.80 GHz, and at slow and 125 C code 2 needed Vtune 1.074 V. The trim now aims the code at 62 GHz at Vtune 0.6 V, which puts 61 GHz near 0.45 V at 27 C, on the steep part of the curve. In the whole run of dcf505f the trimmed code then reached 61 GHz at Vtune 0.36 to 0.64 V at every corner and temperature, and band_vtune was met.

## Varactor gates coupled through cap_cmim (second trial)
A second trial, on the schematic core, coupled each varactor side to the tank through 1 pF of cap_cmim with its bottom plate on the tank, and biased the gates from vbp through about 5 kohm of rppd. An RC filter on the reference made the gate noise worse: at 1 MHz the centre tap's noise reaches each gate as a current through the coupling capacitor, so the gate needs a low impedance there, and a filter helps only with a capacitor some 40 times the coupling capacitor. Figures of that trial (devices bench and scratch .noise and AC decks, code 3, Vtune 0.6 V):
- Gate noise at 1 MHz fell from 188 to 263 nV/rtHz to 16 to 33 nV/rtHz, most of it vbp's own (the replica's base flicker noise, the iref diode and the replica's base resistor).
- The phase-noise estimate at slow and 125 C came to -82.1 dBc/Hz against the -82 limit, and -80.0 at tt, with KVCO from single tune-step runs. That margin is smaller than the estimate's own error.
- The C-V step's centre moved from Vtune 0.23 to 0.29 V up to 0.32 to 0.42 V only, because vbp is at most 0.96 V and a centre at 0.6 V would need about 1.15 V on the gates.
- The varactor's worst Q at Vtune 0 rose from 5.35 to 5.66, the gate-to-substrate peak stayed at 1.39 V at most, and code 3 at tt fell to 60.33 GHz.
- The gates settle to vbp with a time constant of 4 to 5 ns after power-up.
It is not taken. It needs the model's varactor table and centre-tap term reworked, the drawn core and the band re-centred, and the estimate's margin is nil. A quieter vbp (a change in the bias block) would be needed as well.

## Pair saturation: recorded attempts
The pair's forward VBC and the time-step dependence were checked again on the schematic core at tt, 27 C, 1.2 V, code 3 and Vtune 0.6 V (scratch copies of the nominal deck, frequency over 3.7 to 4.0 ns unless stated).
- The frequency reads 61.49, 61.62, 62.38, 63.22 and 63.56 GHz at a maximum step of 0.5, 0.1, 0.02, 0.005 and 0.002 ps, and is still moving at the finest step. At 10 ns it reads 61.97 GHz at 0.5 ps and 61.95 GHz at 0.1 ps, so the two coarser steps agree once the pair has heated. The peak forward VBC itself depends on the step (0.746 V at 0.5 ps, 0.667 V at 0.002 ps).
- A plain linear LC tank at 61 GHz with method=gear and reltol 1e-4 reads 1.09% low at a 0.5 ps maximum step, 0.05% low at 0.1 ps and exact at 0.02 ps. Part of the error is therefore the integrator's, not the pair's. A 0.1 ps step cost the nominal bench 3 min 25 s against 3 min 10 s, so a shorter step for every bench is the next change to try, with the band re-centred on it.
- One pair transistor driven alone by 61 GHz sinusoids changes its fundamental collector current between 0.5 and 0.005 ps by 0.35, 0.5, 2.2, 6.8 and 12% at a peak VBC of 0.5, 0.6, 0.7, 0.8 and 0.9 V. A pair held below about 0.6 V would be free of it.

Attempts on the circuit:
1. Base feeds of 6 kohm (replica feed 18 kohm): VBC 0.709 V at tt, 9 to 10 ns, t90 2.58 ns at slow. Not enough.
2. Base feeds of 20 kohm (replica feed 60 kohm): VBC 0.666 V at tt, but 0.863 V at fast, 1.32 V and -40 C, where the swing is still set by saturation (2.41 Vpp on the tank, 30.5 mW), and the start margin at slow and 125 C fell from 1.37 to 1.20 because the replica would need vbp at 1.02 V from 1.08 V. Rejected.
3. Pair bases fed from a divider of the centre tap, with a current limit on the pass device (operating point only). The pair then loads the centre tap like 3.6 ohm, the regulator loses almost all its loop gain, and each side starts at 1.2 to 2.6 mA instead of 3.9 mA at tt. A current limit also cannot sit near the rest current, because slow and 125 C needs two to three times the rest current to keep 300 mVpp at the LO port.
A working control needs the regulator loop redesigned around the replica, not a resize. pair_saturation stays open.

## Time-step study on the extracted core
make step-study (scripts/step_study.py, into doc/step_study.csv) runs the band bench's oscillator run on the extracted core, 1.5 ns from the operating point with its 10 mA kick, and reads the frequency and the peak forward VBC of the pair over the last 0.3 ns. It ran once on the circuits of ae0cb69, three runs at a time, 38 CPU minutes in all.

| point | step | f (GHz) | VBC (V) | CPU (s) |
|---|---|---|---|---|
| tt, code 3, Vtune 0.6 V | 0.5 ps | 61.461 | 0.751 | 37 |
| | 0.1 ps | 61.530 | 0.748 | 40 |
| | 0.02 ps | 62.271 | 0.706 | 108 |
| | 0.005 ps | 62.894 | 0.663 | 312 |
| | 0.5 ps, trtol 1 | stopped, 'timestep too small' at 0.1 ns | | 9 |
| | qco = 0, 0.1 ps | 60.650 | 0.791 | 43 |
| | qco = 0, 0.02 ps | 60.737 | 0.788 | 104 |
| tt, code 0, Vtune 1.2 V | 0.5 ps | 64.048 | 0.765 | 43 |
| | 0.1 ps | 64.072 | 0.764 | 50 |
| | 0.02 ps | 64.682 | 0.734 | 105 |
| | 0.005 ps | 65.426 | 0.688 | 321 |
| | 0.5 ps, trtol 1 | 65.255 | 0.702 | 212 |
| | qco = 0, 0.1 ps | 62.429 | 0.824 | 59 |
| | qco = 0, 0.02 ps | 62.635 | 0.819 | 99 |
| fast, 1.32 V, -40 C, code 0, Vtune 1.2 V | 0.5 ps | 63.468 | 0.924 | 26 |
| | 0.1 ps | 63.497 | 0.922 | 32 |
| | 0.02 ps | 64.589 | 0.882 | 103 |
| | 0.005 ps | 65.843 | 0.835 | 341 |
| | 0.5 ps, trtol 1 | 64.339 | 0.892 | 99 |
| | qco = 0, 0.1 ps | 63.025 | 0.939 | 28 |
| | qco = 0, 0.02 ps | 63.142 | 0.939 | 97 |

The qco = 0 rows use a copy of the kit's HBT card with its epi charge removed, made under build/ by the script. That copy is a diagnostic and no design run uses it.
- With the kit's card the frequency rises by 1.4 to 2.3 GHz from 0.1 to 0.005 ps and is still rising, while the peak forward VBC falls by 76 to 87 mV. The 0.5 and 0.1 ps runs agree within 0.1%, so comparing those two alone would hide the error.
- Without the epi charge a fivefold finer step moves the frequency by 0.14 to 0.33% only. The step dependence therefore comes with the card's epi charge in saturation, as the driven single-device runs showed before.
- trtol 1 at 0.5 ps lands near the 0.005 ps answer at one point, between 0.02 and 0.005 ps at another, and stops at the third. It is no substitute for a smaller step.
- The CPU time does not follow the step one to one, because the RF-mode MOS charge nodes already force short steps in part of each cycle. 0.1 ps cost 7 to 21% more than 0.5 ps, 0.02 ps two to three times as much and 0.005 ps six to eleven times.

Every transient now runs at a 0.1 ps maximum step, which reads a linear tank within 0.05%. The convergence bench holds the nominal point at 0.1 against 0.02 ps. It read 1.185% (61.528 against 62.266 GHz, signoff sim at tt), against the 0.2% of its row, which stays open with pair_saturation.

## Pair saturation: second series of attempts
The settled peak forward VBC must stay at or under 0.6 V at every corner and temperature, while the start margin at slow and 125 C must not fall. The attempts ran on copies of the core's schematic with the tank coil unchanged, so their frequencies lie 6 to 12% above the extracted core's. Each was a 2 ns run from the operating point at 0.1 ps (fast, 1.32 V, -40 C, code 0, Vtune 1.2 V; tt, code 3, Vtune 0.6 V; slow, 1.08 V, 125 C, code 7, Vtune 0). The reference runs of the design read a settled VBC of 0.892, 0.727 and 0.439 V, and 355 mVpp at the LO port at slow and 125 C.

1. Current-fed bases. The 2 kohm rppd feeds were replaced by PMOS current sources (3u x 1u per base), mirrored from a diode whose current an NMOS sets from the replica's collector, so the replica loop holds the pair's base current rather than its base voltage. The tank-supply reference moved to vbb. In class C a current-fed base lets its DC fall as the swing grows, so the pair's average current stays near its rest value and the amplitude is held by current rather than by saturation. VBC fell to 0.775, 0.559 and 0.296 V, but the slow and 125 C swing fell to 581 mVpp on the tank and 250 mVpp at the LO port, under the specification's 300 mV. At a start margin near 1.3 a current-limited pair swings only a few thermal voltages at the base. The feeds also ran in triode at slow (VDS 0.14 V against a VDSAT of 0.16 V at -40 C).
2. The same with the centre tap moved. A reference ratio 0.07 V higher raised the fast, -40 C swing from 2.23 to 2.43 Vpp and left VBC at 0.772 V. A ratio 0.08 V lower cut the swing to 1.91 Vpp and left VBC at 0.743 V. At fast and -40 C the pair still saturates to the same depth, whatever the tap.
3. The pair's feed current scaled. With the lower tap at fast and -40 C, the pair drew 5.4 to 5.6 mA from the centre tap at 100%, 60%, 30% and 15% of the feed, and VBC stayed at 0.74 to 0.76 V, so there the feed no longer sets the pair's current. With a beta near 2000 the feed is only 1 to 2 uA per base, and a base current of that size can be outweighed by the base-collector junction's avalanche current at a VCB near 1 V. That cause was not isolated in a run of its own. At slow and 125 C, 150% of the feed with the higher tap brought the LO swing back to 327 mVpp with VBC at 0.341 V, and at tt the same setting read 0.571 V.
4. Ccoup from 58.7 to 35 fF on the design as it is. VBC at fast and -40 C moved only from 0.892 to 0.873 V, while slow and 125 C barely oscillated (172 mVpp on the tank after 2 ns).

None of them holds 0.6 V at fast and -40 C without losing the swing or the margin at slow and 125 C. The excess gain at fast and -40 C is several times that at slow and 125 C, because the tank's Rp at code 0 and Vtune 1.2 V is about three times that at code 7 and Vtune 0. A fixed setting cannot span that, and a current-fed pair cannot be controlled from its feed once that feed is as small as a cold, fast beta makes it. What is left is a control that cuts the pair's large-signal gain at the fast and cold corners only, fast enough to avoid squegging, or a pair with emitter degeneration sized so that Rp over Re sets the gain. pair_saturation, pair_vbc and convergence stay open.

## Pair saturation: current-fed centre tap with an amplitude loop (trial)
The fifth attempt of the second series replaced the tank-supply regulator by a PMOS current source (2800u) into the centre tap, with the pair's bases fed from a node held 0.06 to 0.19 V above the tap, so that the oscillation is current-limited as with a tail. AC-coupled NMOS followers on the tank nodes, compared with a matched reference follower, drive an error amplifier and an integrator that steers a 3.1 mA limit current onto the source. It ran on copies of the core's schematic with the tank coil unchanged (frequencies 6 to 12% above the extracted core's), from the operating point at 0.1 ps, 5 ns for the new design and 2 ns for the design as it is. The circuit was not taken into the project.

| point | design | settled VBC | tank | LO | supply current |
|---|---|---|---|---|---|
| fast, 1.32 V, -40 C, code 0, Vtune 1.2 V | as it is | 0.892 V | 1971 mVpp | 752 mVpp | 25.9 mA |
| | current-fed | 0.801 V | 1532 mVpp | 683 mVpp | 21.7 mA |
| tt, code 3, Vtune 0.6 V | as it is | 0.727 V | 1712 mVpp | 683 mVpp | 19.2 mA |
| | current-fed | 0.701 V | 1318 mVpp | 557 mVpp | 16.2 mA |
| slow, 1.08 V, 125 C, code 7, Vtune 0 | as it is | 0.440 V | 879 mVpp | 355 mVpp | 13.8 mA |
| | current-fed | 0.429 V | 923 mVpp | 368 mVpp | 17.1 mA |

- The start margin at slow and 125 C rose from 1.264 to 1.388 (both read with the feeds at vss and the tap held at its operating point), and the source kept 58 to 72 mV above VDSAT at slow and 1.08 V. The integrator's output mirror sat in triode with no swing.
- The followers read the peak less at 68 to 75 GHz than at 57 GHz, so one threshold that keeps the slow LO swing above 300 mVpp lets tt and fast swing 1.3 to 1.5 Vpp. A lower threshold gave 0.664 V at tt and 0.767 V at fast, with 307 mVpp at the LO port at slow and 125 C.
- The level shift's follower draws more current at a higher supply, which adds up to 0.19 V to the peak VBC at fast. The loop settled 20 to 30 mV from the detector's balance because its clamp diode leaks, and at fast and tt the envelope still moved by about 10% with a period near 4 ns.
- At power-up the source gate, 7.7 pF, is pulled down only by the limit current, so the tap stayed near 0.2 V for 2 ns. t90 was 4.32 ns at slow and -40 C and 2.87 ns at tt with 23.8% overshoot. A 4 pF gate capacitor started it quickly but overshot by 55% at tt.

The current limit itself works. What it still needs is a detector flat from 57 to 75 GHz (or referenced to a replica at the tank's frequency), a level shift biased from a fixed current, a clamp that does not leak, and a soft start slower than the loop. pair_saturation, pair_vbc and convergence stay open.

## Band runs repeated at slow
With the shorter 1.2 ns runs that the 0.1 ps step first got, 11 to 15 of the 23 band runs at each slow temperature had not settled and ran again for 2.4 ns (signoff sim, band bench at slow), and the bench took 49 CPU minutes for the three temperatures. The 10 mV kick spent 0.3 to 0.5 ns growing the swing before the slow settling of the bias and the centre tap began. The kick is now 10 mA for 5 ps, which rings the tank up to about 0.3 V at once, and the runs last 1.5 ns. In the reruns the envelope moved by 0.2 to 0.8% between the last two 0.3 ns windows of 1.5 ns.

## Band edges from one long run (trial)
We tried running the band edges as one transient that steps the code and Vtune every 0.9 ns, to save the growth of each run. At slow and 125 C the code 7 edges agreed with separate runs within 0.004%, but the code 6 edges read 0.14% and 0.11% off, and the last segment was still moving after a Vtune step of 1.2 V, because the Vtune node settles through the loop filter's 1 kohm arm and the centre tap follows the oscillating load. The saving was about 30%, at an error comparable with the margins of the band rows. It is not taken.

## Second transient of one deck stopped at its first step
The convergence bench runs the same setting at 0.1 and then at 0.02 ps in one deck. The second run stopped at its first time point in the pair transistor ('timestep too small'). A reset between the two runs fixed it.

## CPU time of the 0.1 ps step
The first whole run at the 0.1 ps step (signoff run of the working tree on 2026-12-23) took 292.5 CPU minutes by the README's table, against 186.1 in the last CI run at 0.5 ps. The margin bench went from 38.9 to 78.2 minutes although its start-up transient was cut from 5 to 4 ns, and the stress bench from 13.0 to 24.1. Both start from the supply ramp, and while the swing is still small the 0.1 ps limit sets every step, where 0.5 ps let the solver stride.

The band bench's search for the Vtune of 61 GHz took 5 or 6 transistor runs per corner. It now fits the trimmed code's tuning curve through its two band edges with the varactor's C-V (an AC run of the varactor at the edges' tank DC and swing), runs the transistors first at the curve's answer and then at a Newton step from the curve's slope. At tt and 27 C the curve's first answer lay 17 mV below the transistors' (signoff sim, band bench), and the Newton step would have landed 1.5 mV from it. In the clean-clone CI run of aadac66 the search took 2 or 3 transistor runs at every corner.

We also tried the KLU solver in every transient deck. One margin run (slow, 125 C, sample 10) took 39.5 s against 48.8 s with Sparse and gave the same Rp over abs(Rneg), and the nominal point read 61.532 against 61.528 GHz. In the clean-clone CI run of ebdf150, however, a band run at tt and -40 C stopped at 0.1 ns with 'timestep too small' in the pair, the operating point of one margin sample (slow, -40 C, sample 30) failed, and the margin bench took 79.6 CPU minutes under full load, no less than with Sparse. Both runs had passed with Sparse. KLU was taken out again.

## Oscillator runs stopped once settled (third CPU attempt)
A band run at the fast corner and 27 C took 80 s against 25 s at slow: in deep saturation the solver's truncation control holds the step near 0.036 ps and rejects 30% of its steps (ngspice rusage of one run of the clean-clone CI run of aadac66, code 0, Vtune 0). The solver itself is not the lever: of one margin run's time, 49% is ngspice's own load and factorisation, 16% the RF-mode PSP instances with their non-quasi-static nodes and 15% the quasi-static ones (perf). What the benches can cut is simulated time.

- The band and model runs now pause every 0.1 ns from 0.8 ns and stop once the LO swing has settled, with 3 ns as the longest run. The check compares the mean rectified LO voltage of the last 0.3 ns with the 0.3 ns before. A first version compared peak-to-peak values and stopped runs that the settled-swing check then refused. A second version compared plain 0.3 ns windows, whose partial half-cycles move the mean by up to 2.5% (tt, 125 C, code 1, Vtune 0), so it stopped early at random. Windows that start and end on zero crossings follow the settled-swing check within 0.1 to 0.4%. At tt and -40 C the tank's swing was still moving by 1.4% where the LO swing had settled, so runs whose tank DC and swing are read (the trimmed code's band edges and the model's fit point) also wait for the tank.
- Using meas for the crossings crashed ngspice 45 (segmentation fault) in the model bench's fit run under signoff's own start-up file, and in the stress bench's loops at the check where the envelope had settled, with break and with a loop count alike. The crossings are now found from the time vector. The stress bench keeps its fixed 4 ns runs. Even so, one of the 100 margin samples of the clean-clone CI run of 5b776a5 (slow, -40 C, sample 50) crashed at its fifth check, and the same deck ran through when repeated, so the crash is intermittent. A band or model run that fails runs again, and no band or model run of that CI run had to.
- A margin sample has no second chance in signoff, so it now pauses only once, at 3.1 ns, and stops there when no cycle has yet reached 180 mVpp, because its t90 then exceeds 3 ns whatever follows. At slow and 125 C, sample 1 took 24 s against 41 s. The settled stop every 0.2 ns saved nothing at -40 C, where the samples settle near 4 ns, and it is gone.
- Within one sign-off run, an oscillator run whose deck and included files match one already made is copied from it. The band bench's trim at 27 C and 1.2 V is the same run at every temperature of a process, and the model bench's codes 0 and 7 at Vtune 0 and 1.2 V are band edges of its corner.
- The Vtune search takes the Newton correction from the model's slope without a further run where it is at most 25 mV. At tt the guesses lay 11 to 17 mV from the answers.
- The pushing runs keep a fixed 1.5 ns, so that no stop enters a difference of two frequencies.

At tt the band bench's three temperatures took 1431 s of run time against 1970 s in the CI run of aadac66, and its figures moved by at most 0.04% in frequency and 4.6 mV in Vtune (signoff sim, band bench at tt).

The clean-clone CI run of 0d7d604 took 172.5 CPU minutes by the README's table against 253.3 for aadac66 (band 63.2 against 106.0, margin 54.4 against 69.7, model 5.6 against 16.6, MSB fault 8.3 against 13.4) and 28.4 minutes on 8 cores. The clean-clone CI run of 173f492, with the same benches, took 190.6 CPU minutes and 31.3 minutes, so two runs of one tree differ by about 10%. Both are over the 150 minutes of the budget.

## Start-up at slow, 1.08 V and 125 C
The startup row runs the slow corner at -40 C only. At slow transistors and passives, 1.08 V and 125 C, with the benches' SoC reference (a 10u/1u PMOS mirror whose set current ramps with the supply), the extracted core read t90 3.58 ns at code 3 and Vtune 0.6 V and 7.0 ns at code 7 and Vtune 0 (6.1 ns against the swing settled in a 10 ns run). The row startup_hot now holds both settings.

Cause. The SoC mirror's gate is coupled up by the supply ramp and is discharged by the 100 uA set current alone, so the reference reaches about a third of its value at 0.8 ns and 85% at 1.5 ns. The pair's bias followed it, so when the held imbalance was released at 0.8 ns the pair had no gain and the 1 mV decayed to the nV level. When the bias arrived, near 2 ns, the centre tap still sat at 0.5 V, because the pass gate is slewed by the error amplifier at about 0.35 V/ns from vdd less a threshold down to 0.33 V. The pair then saturated and drew up to 18 mA, which held the tap down until about 3.5 ns. At 125 C the margin at code 7 and Vtune 0 is near 1.15, so the swing grows by one e-fold in about 0.2 ns and needs about 1.5 ns from 1 mV even with the bias in place.

Fix taken. A start-up reference in the bias block: for about 2 ns after power-up the multiplier takes the larger of iref and a resistor current of 43 uA at slow, 1.08 V and 125 C (87 uA at fast and 1.32 V, always below iref), switched off by a power-on RC and inverter. The settled bias is unchanged. Its row in the drawn core adds 24.3 um of height, which takes the core from 27904 to 31613 um2. Figures with it (signoff sim of startup_hot, startup, startup_schematic and stress on the extracted core of this change):

| case | before | after |
|---|---|---|
| slow, 125 C, code 3, Vtune 0.6 V | 3.58 ns | 2.747 ns |
| slow, 125 C, code 7, Vtune 0 | 7.0 ns | 5.559 ns |
| startup row, slow, -40 C | 2.869 ns | 2.558 ns |
| startup row, tt | 2.288 ns | 1.672 ns |
| startup row, fast | 1.426 ns | 1.055 ns |
| amplitude_loop, worst | 5.2% (tt) | 6.7% (fast) |
| vce_peak, worst at 1.32 V | 1.428 V | 1.460 V |

Code 7 at Vtune 0 still misses, and startup_hot stays in signoff/pending. Read from the waveform of the clean-clone CI run of 7383ca9, the tank difference there falls from 0.77 mV at 0.8 ns to about 14 nV at 1.8 ns, below ngspice's 1 uV voltage tolerance, while the tap sags, and grows again from 2 ns at about 6 e-folds per ns. The settled run reads 54.81 GHz, 795.7 mVpp on the tank and a collector peak of 0.94 V, as the bench printed, but the 5.559 ns rests on a signal below the solver's tolerance and shows only that the start takes longer than 3 ns. Recorded attempts on the rest of the cause, each on a copy of the core (the extracted one unless stated) with devices added, 6 to 10 ns runs of the start-up at slow, 125 C, code 7, Vtune 0 and at seven other settings (tt, slow at -40 C and 1.32 V, fast at -40 and 125 C):
1. The start-up reference alone, at full strength (the resistor current near 100 uA at slow, up to 200 uA at fast): no gain at code 7 (not settled after 6 ns), and the envelope overshot by 10.6 to 15.7% at fast and at slow and 1.32 V, because the boosted bias raises the tap and the buffer bias until the power-on pulse ends. The weaker current taken (item above) keeps the overshoot at 6.7%.
2. On the schematic core, the pass gate pulled down at power-up by an RC-driven NMOS, with and without the amplifier's tail boosted for the same time: the tap rose to 0.97 V by 0.5 ns but sagged again as the pair's current rose, because the amplifier still slews the gate too slowly, and the fast corners and slow at 1.32 V overshot by 23 to 46% with a collector peak of 1.67 V at 1.32 V. A capacitor from the pass gate to vss did the same (33 to 60% at the fast corners). The tail boost alone, added to the start-up reference as taken, brought code 7 to 4.59 ns but the envelope overshot by 12.0% at tt and 19.8% at fast, code 3, both over the amplitude_loop row's 10%.
3. The pass gate preset during power-on from a diode-connected copy of one pass finger carrying a fixed current: with an ideal reference, an ideal switch and a 0.45 mA sink, code 7 started in 2.97 ns, the closest to the limit, but the fast corner at code 3 overshot by 14.4%, over the amplitude_loop row's 10%. With the current set by a resistor, the preset tracked vdd the wrong way and the fast corners overshot by 32 to 48%. With the current mirrored from the multiplier and an RC-driven switch, the switch never closed fully at 1.08 V and the settled tap moved.

What code 7 still needs is a tank supply that follows the pair's current as its bias arrives, within about 0.5 ns and without overshoot at the fast corner, and more gain at 125 C (start_margin). The load line, the saturation of the pair at rest (VBC near +0.1 V) and the tap's slew all act here.

## Band run stopped at 100 ps
With the start-up reference in the core, the clean-clone CI run of its first commit lost the band bench at fast and 27 C: the run of code 7 at Vtune 1.2 V stopped at 99.9995 ps with 'timestep too small' in the pair transistor, and the bench refused its 0.1 ns of data. The same deck failed in the same way by hand with the new devices deleted from the extracted netlist, so the devices themselves were not the cause, but the changed wiring capacitance moved the solver's path. The stop came at the SoC reference's breakpoint at 100 ps, which a run from the operating point holds flat at 100 uA. That breakpoint now lies at 1 s, beyond every run, for runs that start with the reference up, and the same deck ran through.

## Small PMOS cell left open in the drawn core
The start-up reference's inverter was first drawn as a 0.5u PMOS with the layout script's helper for small devices. LVS found its source and drain unconnected, and DRC found Metal1 and Metal2 spacing faults beside it, because the helper's contact offsets for 0.5u were set from the NMOS cell only. The inverter's PMOS is now 1u, a width the helper already draws correctly for PMOS, and the core is DRC and LVS clean.
