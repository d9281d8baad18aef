Design review
=============

The plan was reviewed before design work by reviewers who got only the requirements and the plan. A second review of the plan followed. Each finding that held for the plan is kept below with its failing case, its severity, the fix taken (or the reason for none) and the test or run that covers it. A finding whose cover is not built yet names the open item in signoff/pending that stands for it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 12 28 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - OP-1, OP-2, LIM-1, BUD-1
     - 2 kohm rppd base feeds cannot rectify the pair's current down, so the swing grows into saturation, peak VCE reaches about 1.8 V at 1.32 V and -40 C and the varactor gate exceeds 1.65 V.
     - high
     - An amplitude loop. The planned version (detector stealing reference current from the base-bias replica) squegged in simulation, so the amplitude is now set through the coil's centre tap, which a regulator holds against a reference through a PMOS pass device (see the design notes and the review of that change below). Peak VCE is 1.54 V at 1.32 V and the varactor's VGS 1.43 V.
     - vce_peak and amplitude_loop rows, stress bench (prints peak VCE, each HBT's VBC and the varactor's VGS)
   * - BUD-2
     - At slow and 125 C the pair's real transadmittance at 61 GHz is far below gm, so no fixed bias both limits the swing when fast and cold and keeps Rp over abs(Rneg) at 2 when slow and hot.
     - high
     - The loop leaves the pair at its full start-up current while the swing is small. Nx 2 pair. The margin bench takes the pair's admittance at its start-up bias (detector off) against the same tank with the reference removed.
     - start_margin and start_margin_transient rows, margin bench, 50 samples at slow, 1.08 V, -40 and 125 C
   * - OP-5
     - With the planned Ccoup and Lg the divider mostly attenuates, and a sweep to 150 pH never reaches the turn-back.
     - medium
     - Lg swept from 20 to 700 pH. The turn-back lies at 200 pH at slow and 125 C (350 pH at tt), and Lg is 150 pH, 25% below it. The divider ratio in oscillation has not been checked yet.
     - make lg-sweep (doc/lg_sweep.csv, doc/lg_sweep.png)
   * - OP-3
     - A 100 uA replica cannot be copied 10 to 35 times, and a pair at 0.1 mA does not start.
     - medium
     - A current multiplier (NMOS input diode, NMOS and PMOS mirrors) raises the reference, and the replicas run at the pair's and buffer's current density.
     - nominal (power), startup
   * - LIM-2, OP-3
     - npn13G2 heats with a time constant near 5 ns, so a short run reads swing, VCE and frequency before they settle.
     - high
     - Swing and frequency are taken only once two successive 0.3 ns envelope windows agree within 1%, and a run that never settles fails. Start-up runs last 6 ns. The recorded drift run from 4 to 30 ns is not made yet.
     - cunris.waveform (NotSettled, with tests), startup and band benches; drift run open in signoff/pending
   * - LIM-3, OP-4
     - The pair presents less capacitance in oscillation than at its quiescent point, so a frequency plan built from AC misses by 2 to 4%.
     - medium
     - The tank coil was sized from the frequency of the transistor transient, not from AC. The model, which must fit its fixed capacitance from one transient, is not built yet.
     - nominal (function_tt); model_agreement open in signoff/pending
   * - BUD-3
     - A 100 ohm rsil load at wcs and 125 C forward biases the buffer's base-collector junction before any drive.
     - high
     - Buffer devices Nx 2, rsil loads near 50 ohm and emitter rsil degeneration. The stress bench prints the buffer's peak VBC (0.15 V at most at 1.32 V in the first tt run).
     - swing row, stress bench
   * - BUD-4
     - The switch's off-state capacitance and the corner spread push code 7 at Vtune 0 above 59 GHz at fast and spend the band_vtune guard.
     - medium
     - Bank cells sized for on-state Q with their off-state counted in the tank. The eight bands span 56.7 to 64.3 GHz at tt and 27 C, with 83% overlap. At fast, 1.32 V and -40 C the top falls to 62.75 GHz, below the 63 GHz row, because the tank supply follows the start-up level at 1.32 V.
     - cover_low, cover_high, band_vtune, band_overlap rows, band bench; cover_high and band_vtune open in signoff/pending
   * - LIM-4, BUD-5
     - Planned faults would escape: a wrong MSB leaves the bands overlapping, a base tied to its own collector reads as a fast start, and the trim accepts equal code 0 and code 7 frequencies.
     - medium
     - The start-up measurement prints no t90 for a settled swing under 200 mV differential or a frequency outside 50 to 75 GHz. The trim refuses a code 0 to code 7 difference below its plausibility floor. The own-collector fault is planted, and so is the MSB fault, drawn in the layout and the schematic alike so that LVS still matches, which the model_agreement row catches.
     - own_collector fault (startup row), msb_as_lsb fault (model_agreement row), tests of cunris.waveform and cunris.trim
   * - LIM-5
     - A configuration of kind models runs no DRC, LVS or extraction, so a drawn core would go unchecked.
     - medium
     - The core is drawn by scripts/core_layout.tcl (make layout) and has its own configuration of kind analog, signoff/core.toml, with DRC, LVS, extraction, an operating-point row on the extracted core and the emitter-strap fault caught by LVS. Every bench of signoff/cunris.toml that instantiates the whole VCO runs on the extracted core (make extract), except the start-up row on the schematic and the bias operating point.
     - signoff/core.toml, the extracted core in every whole-VCO bench of signoff/cunris.toml
   * - BUD-5
     - The CPU budget left out the faults and undercounted the benches.
     - low
     - Band runs start from the operating point with a steady reference and last 2.4 ns. The README records each bench's CPU time from the run it names.
     - README, CPU time of the benches

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 12 28 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - SR-1
     - The binding cover rows take the union of all eight codes, which the user cannot reach after the one-time trim. A trimmed code that reaches 61 GHz at Vtune 0.95 V tops out near 62 GHz, so a chirp to 63 GHz fails while every binding row passes.
     - high
     - Two binding rows of the project's own hold the trimmed code alone to 59 and 63 GHz at every corner and temperature. The low end is met (58.47 GHz at worst). The high end is missed (62.41 GHz at best, 60.61 GHz at fast and -40 C), because one code spans only 3 to 3.9 GHz, so the varactor's share of the tank must grow.
     - trimmed_low and trimmed_high rows, band bench; trimmed_high open in signoff/pending
   * - SR-2
     - Lg, Ccoup and the base capacitance resonate in series, and above that resonance the cross-coupling drives the common mode instead of damping it. Every other bench measures differentially, so a common-mode tone would go unseen.
     - high
     - The case held, though not at 83 GHz. With 100 pH supply and ground leads the common mode resonates near 120 to 131 GHz, and at fast and -40 C the pair leaves it at -3.1 mS per side. A transient with the differential mode held off grew a 126 GHz tone to 240 mV. A 25 ohm and 0.1 pF snubber from the centre tap to vss damps it at every corner and leaves Rp and Rneg at 61 GHz unchanged. With the regulated tank supply the least figure is +11.8 mS, at slow and 125 C (the run named in the README).
     - cm_stability row of the project's own and its bench, every corner at -40, 27 and 125 C
   * - SR-3
     - Swing, frequency and loop stability could be judged before the amplitude loop settles, and an envelope still rising at the end of a run would read as settled with 0% overshoot.
     - medium
     - Every swing and frequency is taken only after two successive envelope windows agree within 1%, and a run that never settles fails with an error instead of giving a figure.
     - cunris.waveform (NotSettled, with tests), startup, margin, nominal and band benches
   * - SR-4
     - An ideal iref source holds the reference node up before the supply ramps and delivers current at any pin voltage.
     - medium
     - Every bench feeds iref from a PMOS mirror on the ramped supply, with all bias nodes starting at 0 V in the start-up runs. The port table states the highest iref pin voltage (0.55 V).
     - benches/fixture.spice (soc_iref), startup and margin benches, README port table

Review of the tank-supply loop
------------------------------

The amplitude loop moved from the pair's base bias to the tank supply (see the design notes), which changed the architecture. That change was reviewed in the same way, by a reviewer who got only the requirements, the plan and the changed circuit, with nothing simulated.

.. list-table::
   :header-rows: 1
   :widths: 12 28 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - CR-1
     - The detector lifts the pass gate only from about 80 mV to 0.2 V, so the loop gain is below 0.35 and the swing is still set by the pair saturating against the tank supply. At 1.32 V and -40 C the collector and the varactor gate reach 1.76 V.
     - high
     - Confirmed by the first-cut runs. An error amplifier now holds the centre tap against a reference, and the detector stays as a fast clamp on the pass gate. Peak VCE fell from 1.76 to 1.54 V at 1.32 V.
     - vce_peak row, stress bench at every corner
   * - CR-2
     - The 23% start-up overshoot is not loop ringing. The tank supply sags after the first peak as the pass gate relaxes and the pair heats, so moving the gate pole cannot cure it.
     - high
     - The regulated centre tap holds the swing. Envelope overshoot is 3.8% at most (fast).
     - amplitude_loop row, startup bench
   * - CR-3
     - The pass gate couples to vdd during the 100 ps ramp, so the pass device stays off while the 1 mV start-up imbalance decays, and the start then rests on numerical noise.
     - high
     - Seen in the regulator trials, where the gate sat at 0.8 V after the ramp. The gate now has 0.3 pF in series with 500 ohm to vdd, so the pass device stays off during the ramp and the centre tap rises under regulation, first towards a start-up reference at 0.74 of vdd and then towards the iref-based one. t90 is 2.79 ns at slow, 1.08 V and -40 C.
     - startup and startup_schematic rows at every corner
   * - CR-4
     - The tank supply moves about 1.4 times as much as vdd, so supply pushing exceeds KVCO and overruns the band_vtune guard at fast, 1.32 V, 125 C and at slow, 1.08 V, -40 C.
     - medium
     - A regulated centre tap removes most of the pushing. The band bench judges band_vtune at every corner, and the datasheet will give pushing as its own figure.
     - band_vtune row; datasheet open in signoff/pending
   * - CR-5
     - Noise on the pass gate reaches the varactor through the tank supply and costs 1.4 to 2 dB of the phase-noise margin at slow and 125 C, a path that Leeson's formula with .noise at the tank does not see.
     - medium
     - The model must add an FM term from .noise at the centre tap and the measured pushing. Not built yet.
     - phase_noise row; model open in signoff/pending
   * - CR-6
     - The pair current is set by saturation, not by design. At tt the pair carries at least 10 mA, about 5 mA per side, heating each device by about 29 K with a 5 ns time constant.
     - medium
     - A regulated tank supply sets the pair's operating point. The drift run from 4 to 30 ns will show the heating.
     - nominal (power), drift_run open in signoff/pending

Review of the first cut
-----------------------

The first cut was reviewed by reading its netlists, benches and waveforms, with short operating-point and AC runs of single blocks. Each finding below is kept with the fix taken and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 12 28 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - FL-1
     - Every MOS in the 61 GHz path used the quasi-static model. In the kit's RF mode the first-cut varactor reads Q 0.85 instead of 15.9, and the margin at tt falls from 3.42 to 1.73.
     - high
     - The varactor and the bank switches run in RF mode (rfmode=1). The varactor is 25 single 1.25u x 0.13u fingers per side, the bank switch three 7.5u fingers per unit, both sized from RF-mode runs at every corner. Multi-finger varactors lose most of their Q in this model. On the extracted core the devices keep rfmode=1, and make extract merges the extracted fingers into devices with m and keeps the kit's own device parasitics (pre_layout=1), because Magic extracts the wiring only. With pre_layout=0 the varactor read 29% less capacitance and 40% more Q than the schematic (design notes). The tank coil was re-centred on the extracted core (66 pH).
     - devices bench (C and Q of the varactor at Vtune 0, 0.6 and 1.2 V and of one bank unit on and off, every corner at -40 and 125 C), varactor_q and bank_q rows, start_margin
   * - FL-2
     - The tank-supply regulator had almost no loop gain, so the pair's saturation set the swing and the current, and supply pushing was three times KVCO.
     - high
     - Partly fixed, and open. The regulator was rebuilt with a PMOS-input error amplifier, x4 output mirrors and a compensated 300u pass device, and it holds the centre tap at a fixed multiple of the pair replica's base bias. Its loop gain is 32 dB at tt and 20 to 21.5 dB at slow over 1 to 14 mA, with a designed load line of about 22 ohm (regulator bench, signoff sim at tt and slow). Two faults remain. At slow and 1.08 V the pass device drops out under the oscillating load, so pushing is -6.4 GHz/V against a KVCO of 2.7 GHz/V. The pair still clips in saturation, with a peak forward VBC of 0.92 V at fast, 1.32 V and -40 C, and there the HBT model's quasi-saturation term makes every transient depend on its time step (61.41, 62.24 and 63.47 GHz at a maximum step of 0.5, 0.05 and 0.01 ps, nominal bench at tt). The cure, an amplitude control that limits the swing before the pair saturates, is open as pair_saturation in signoff/pending.
     - regulator bench (load sweep), pushing row (open in signoff/pending), stress bench (vbc_pair_peak_v), amplitude_loop, vce_peak, power
   * - FL-3
     - The bias PMOS current sources ran in triode at 1.08 V, so the pair and buffer started at well under their stated currents at slow and -40 C.
     - high
     - The pair replica's collector now sits near 0.4 V, closed to vbp by a PMOS follower, so its source keeps its VDS at 1.08 V, and every mirror copy uses the diode's finger width. The least VDS above VDSAT is 71 mV at slow, 177 mV at tt and 258 mV at fast. At slow each pair side starts at 3.2 mA and each buffer side idles at 1.5 mA (1.9 mA at tt).
     - bias_headroom row and bias_op bench at every corner
   * - FL-4
     - Start-up grew from numerical residue, because the 1 mV imbalance decayed while the pair was still unbiased.
     - medium
     - The 1 mV imbalance is held as a 37 uA current through the coil until 0.8 ns and then released. t90 counts from the start of the supply ramp. A seeded noise current was tried first and stalled the HBT model (design notes).
     - startup, startup_schematic, start_margin_transient
   * - FL-5
     - The power row and the frequency were read before the pair's 5 ns thermal settling.
     - low
     - make drift (scripts/drift.py) recorded frequency, swing and power from 4 to 30 ns into doc/drift.csv and doc/drift.png. At slow and 125 C the frequency rises 0.06 GHz and the power 0.1 mW, and both settle by 12 ns. At tt the frequency steps from 61.4 to 62.7 GHz between 5.5 and 7.5 ns while the power falls from 22.95 to 22.0 mW, a jump between two states of the saturated pair that the time-step dependence in the design notes also shows. The run was made before the tank coil was re-centred. The nominal bench now reads frequency and power at 9 to 10 ns, after the pair has settled, and the tank coil was re-centred on that reading.
     - make drift (doc/drift.csv, doc/drift.png), nominal bench (function_tt and power read at 9 to 10 ns)
   * - FL-6
     - An off bank switch held its plates at vdd, so its drain-gate voltage reached the lv rating at 1.32 V, and the stress bench saved neither plate.
     - medium
     - The bank drivers take their high level from the centre tap, so an off plate sits near 0.9 to 1.0 V. The stress bench saves every bank plate and prints the largest voltage across any MOS terminal pair in the 61 GHz path beside the peak VCE. At 1.32 V the largest is 1.39 V (fast, -40 C), which is the varactor's gate to substrate at the collector's peak.
     - stress bench (mos_terminal_peak_v), vce_peak
   * - FL-7
     - The divider lowered the pair's negative conductance per unit of added capacitance, and Ccoup was never swept.
     - medium
     - make lg-sweep now sweeps Lg, Ccoup, Nx and the start current and picks by negative conductance per fF at slow and 125 C. No Lg beats the crossing wire alone at the same capacitance (347 uS/fF at 20 pH, 284 at 250 pH), so Lg is 20 pH, Nx 3, Ccoup 58.7 fF and the replica runs at 1.6 mA per emitter.
     - make lg-sweep (doc/lg_sweep.csv, doc/lg_sweep.png)

Review of the corners
---------------------

The drawn core's whole run, with every row on the extracted core, was reviewed by reading its netlists, benches, notes and datasheet, with a linear-tank integration check, and the revised plan was read by one reviewer who had no part in it. Each finding is kept with the fix taken so far and the test or run that covers it. A finding whose cover belongs to a later part names the item in signoff/pending that stands for it.

.. list-table::
   :header-rows: 1
   :widths: 12 28 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - PV-1
     - The tail-less pair runs voltage-limited. Its settled peak forward VBC is 0.81 to 0.93 V at -40 C, and cutting the replica's current to 9% at fast, 1.32 V and -40 C moved it only from 0.926 to 0.893 V, because the AC-coupled bases rectify.
     - high
     - Not fixed. Four attempts (current-fed bases with a replica loop, the centre tap moved both ways, the feed current scaled from 15 to 150%, and a smaller Ccoup) are recorded in the design notes. Current-fed bases lowered VBC by 0.12 to 0.17 V but left 250 mVpp at the LO port at slow and 125 C, and at fast and -40 C the pair's current no longer followed its feed. The stress bench now prints the settled VBC of both pair transistors, held by the project row pair_vbc.
     - pair_vbc row (stress bench, vbc_pair_settled_v), open in signoff/pending with pair_saturation
   * - PV-2
     - The transients were not converged. Gear at a 0.5 ps maximum step reads a linear 61 GHz tank 1.03% low, and the saturated pair's frequency moves with the step without settling.
     - high
     - Every transient now runs at a 0.1 ps maximum step. make step-study records the kit's model at 0.5, 0.1, 0.02 and 0.005 ps, trtol 1 and the epi-charge diagnostic at the three points of the review (doc/step_study.csv, design notes). The convergence bench holds the nominal point at 0.1 against 0.02 ps. It reads 1.185% against its 0.2% row, because the pair still saturates (PV-1).
     - convergence row (open in signoff/pending), make step-study
   * - PV-3
     - The varactor gates sit on the centre tap, whose noise at 1 MHz is 190 to 270 nV/rtHz, so the estimate is -66.0 dBc/Hz at tt and -79.9 at slow and 125 C.
     - high
     - Not taken up yet. The quiet tank supply and the varactor bias off the centre tap come after the saturation fix.
     - phase_noise, open in signoff/pending
   * - PV-4
     - Start margin 1.05 at slow, 1.08 V and 125 C, with the pair holding at most about 30% of the tank capacitance.
     - high
     - Not taken up yet. The per-side budget and the bank's range come after the saturation fix.
     - start_margin and start_margin_transient, open in signoff/pending
   * - PV-5
     - The span budget omitted the pair's capacitance change with temperature and current, and the measured band edges moved with temperature in a way that the time step can explain.
     - medium
     - Not taken up yet. The drift figure of the band bench comes with the varactor's new bias.
     - chirp_high, open in signoff/pending
   * - PV-6
     - make sim failed on a fresh clone because it needed the extracted core.
     - medium
     - make sim now builds the layout and the extracted core first, and .ci/run calls make sim right after the tests, before it draws the core itself.
     - .ci/run
   * - PV-7
     - CI used 186.1 CPU minutes against 150, the band bench 95.7 of them, because half of its slow runs had not settled after 1.5 ns.
     - medium
     - Partly fixed. The band runs start from a 10 mA kick that rings the tank near its settled swing and no longer repeat, the Vtune search starts from the fitted tuning curve (2 or 3 transistor runs instead of 5 or 6), and the margin bench's start-up transient is 4 ns instead of 5. A band run from one long transient with stepped settings and the KLU solver were tried and not taken (design notes). The band and model runs now stop once their swing has settled, a margin sample stops at 3.1 ns when it cannot meet 3 ns, identical oscillator runs are shared between benches, and the model's slope carries small Vtune corrections. The clean-clone CI run of 0d7d604 took 172.5 CPU minutes and 28.4 minutes on 8 cores, against 253.3 for aadac66, still over 150.
     - README CPU table, cpu_budget open in signoff/pending
   * - ST-1
     - Start-up at slow, 1.08 V, 125 C, extracted: 3.58 ns at code 3, 7.0 ns at code 7, Vtune 0.
     - high
     - Start-up reference in the bias: 2.75 and 5.56 ns.
     - startup_hot row, pending
