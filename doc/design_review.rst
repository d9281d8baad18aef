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
     - An amplitude loop. The planned version (detector stealing reference current from the base-bias replica) squegged in simulation, so the detector now drives a PMOS pass device that feeds the coil's centre tap (see the design notes). In the first cut the loop still leaves 23% envelope overshoot and 1.76 V peak VCE at 1.32 V and -40 C, so both rows are open.
     - vce_peak and amplitude_loop rows, stress bench (prints peak VCE, each HBT's VBC and the varactor's VGS); open in signoff/pending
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
     - Bank cells sized for on-state Q with their off-state counted in the tank. The eight bands span 57.6 to 64.9 GHz at tt and 27 C, with 84% overlap.
     - cover_low, cover_high, band_vtune, band_overlap rows, band bench
   * - LIM-4, BUD-5
     - Planned faults would escape: a wrong MSB leaves the bands overlapping, a base tied to its own collector reads as a fast start, and the trim accepts equal code 0 and code 7 frequencies.
     - medium
     - The start-up measurement prints no t90 for a settled swing under 200 mV differential or a frequency outside 50 to 75 GHz. The trim refuses a code 0 to code 7 difference below its plausibility floor. The own-collector fault is planted. The MSB fault waits for the model.
     - own_collector fault (startup row), tests of cunris.waveform and cunris.trim; fault_model open in signoff/pending
   * - LIM-5
     - A configuration of kind models runs no DRC, LVS or extraction, so a drawn core would go unchecked.
     - medium
     - The drawn core will get its own configuration of kind analog. Not built yet.
     - core_layout and fault_layout open in signoff/pending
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
     - Two binding rows of the project's own hold the trimmed code alone to 59 and 63 GHz at every corner and temperature. The first cut misses them (one code spans about 3.4 GHz), so they are open. The varactor's share of the tank must grow.
     - trimmed_low and trimmed_high rows, band bench; open in signoff/pending
   * - SR-2
     - Lg, Ccoup and the base capacitance resonate near 70 GHz, and the coil's common-mode resonance lies near 83 GHz, where the pair can give net negative common-mode conductance. Every bench measures differentially, so a common-mode tone would go unseen.
     - high
     - Not built yet. A bench will sweep the common-mode conductance to 200 GHz at every corner with supply and ground lead inductance, and require it positive at each common-mode resonance.
     - cm_stability open in signoff/pending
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

Architecture change after the review
------------------------------------

The amplitude loop now acts on the tank supply through a pass device at the coil's centre tap. This change has not been through an independent review yet, which stands open in signoff/pending.
