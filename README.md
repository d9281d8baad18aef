# Cunris

Cunris is a 61 GHz fundamental LC VCO hard macro in IHP SG13G2 for a single-chip short-range FMCW radar sensor. A tail-less cross-coupled npn13G2 pair cancels the loss of a lumped centre-tapped coil. Each base is driven from the opposite collector through the divider branch (Lg in series with a cap_cmim coupling capacitor). A sweep of Lg, Ccoup, the pair's size and its current showed that no Lg beats the crossing wire alone in negative conductance per unit of capacitance at slow and 125 C, so Lg is the wire's 20 pH. sg13_lv NMOS varactors tune the tank, and a 3-bit binary cap_cmim bank switched by sg13_lv NMOS sets the band. Both are simulated in the kit's RF mode. A production trim measures two codes at Vtune 0.6 V and picks the code that centres 61 GHz on its tuning curve. A regulated tank supply holds the coil's centre tap, and a pseudo-differential common-emitter buffer drives the mixer LO port.

```
                        vdd
                         |
                    pass PMOS <--- error amplifier <--- divider of vbp
                         |                 ^
                         | ct              +--- divider of ct
          +------ coil_tank (66 pH) ------+
          |                               |
    tp ---+------ varactor -- bank -------+--- tn     <--- vtune, code[2:0]
          |                               |
     Q1 collector (Nx 3)           Q2 collector (Nx 3)     emitters to vss
     Q1 base <-- Ccoup -- Lg <-- tn
     Q2 base <-- Ccoup -- Lg <-- tp

    iref --> current multiplier --> replica with PMOS follower --> rppd --> pair bases (vbp)
                                --> buffer replica --> rppd --> buffer bases (vbb)
    tp, tn --> Cc --> common-emitter buffer, rsil loads --> lop, lon
```

The pair, varactors, bank, bias and the centre-tap snubber form one drawn core (circuits/core.spice), laid out by scripts/core_layout.tcl with the two halves mirrored about the tank's axis. signoff/core.toml checks its DRC, LVS and extraction, and the coils and the LO buffer stay outside it. Every bench that instantiates the whole VCO runs on the extracted core: `make extract` takes the netlist that signoff extracts from the layout and merges its parallel MOS fingers into devices with m, as the schematic has them, because each RF-mode finger costs CPU time. It also sets pre_layout=1 on every MOS, so the kit's gate overlap, fringe and charge-length terms, which Magic's wiring extraction does not hold, stay in the model. With the extraction's own pre_layout=0 the varactor loses about 29% of its capacitance at Vtune 0, and the frequencies, trim codes and band figures given here do not hold. The coils, the divider wire and the LO buffer stay schematic with estimated wire loads. The start-up row on the schematic and the bias operating point, which probes single devices, use the core's schematic through circuits/cunris_schematic.spice. Cunris has no clocked logic: the band code is static and held by the SoC's trim register, so there is no RTL, logic bench or digital flow.

![Drawn core](doc/core_layout.png)

The centre tap is regulated to a fixed multiple of the pair's base bias vbp, so the collectors start with the base-collector junction near zero bias at every corner and the tank supply does not follow vdd. Every bias current source keeps at least 50 mV of VDS above VDSAT (benches/bias_op.sp prints each branch current and the least headroom), and a load sweep from 0 to 14 mA shows the regulator's gain (benches/regulator.sp). At 1.08 V the pass device still drops out under the oscillating load, so supply pushing at the slow corner is open (signoff/pending). For about 2 ns after power-up a start-up reference in the bias gives the current multiplier the larger of iref and a resistor current of 43 to 87 uA, which stays below iref at every corner, so the pair's bias comes up before a slow SoC reference has settled and the settled bias is unchanged. The first cut's detector clamp was removed with the old regulator.

## Results

The table holds every row of the specification that the last whole sign-off run judged. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason.

The drift run from 4 to 30 ns (doc/drift.csv, doc/drift.png) and the crossings of the specification's ranges (doc/crossings.md) are recorded outside CI, and the datasheet (doc/datasheet.md) gives the tuning curves, KVCO, pushing and area.

Every transient runs at a 0.1 ps maximum step. The pair still saturates, so the frequency rows move with the step (make step-study, doc/step_study.csv): a 0.02 ps step reads 0.95 to 1.7% higher and a 0.005 ps step 2.1 to 3.7% higher than 0.1 ps at the three points of the study. Until the convergence row is met, each frequency row's margin in the run named below should be read against that spread:

| row | figure at 0.1 ps | limit | margin | against the step study's spread |
|---|---|---|---|---|
| function_tt | 61.663 GHz (tt) | at most 62 | 0.55% | raises it by more than the margin, so the row holds only at the 0.1 ps step |
| cover_low | 56.522 GHz (fast, 125 C) | at most 59 | 4.2% | raises it by less than the margin |
| cover_high | 62.344 GHz (slow, -40 C) | at least 63 | missed by 1.0% | raises it by about the miss |
| chirp_low | 58.151 GHz (slow, 27 C) | at most 59 | 1.5% | raises it by about the margin |
| chirp_high | 61.822 GHz (tt, -40 C) | at least 63 | missed by 1.9% | raises it by about the miss |
| band_vtune | 0.330 to 0.631 V | 0.2 to 1.0 V | 0.13 V | a 1 to 2% shift is 0.15 to 0.3 V at the trim point's KVCO, more than the margin, unless the trim picks another code |

band_overlap is a ratio of spans and moves far less. model_agreement compares the model with transistor runs at the same step.

<!-- results: generated by scripts/results_table.py, do not edit -->
From `signoff run signoff/cunris.toml`, run on 2026-12-24 20:24 UTC on commit 7383ca9, verdict OPEN. The Status column is the sign-off tool's, which says 'on the schematic' while any block that a bench uses is schematic. Every bench that instantiates the whole VCO ran on the extracted core, with the coils and the LO buffer on their schematic, except startup_schematic and bias_op, which use the core's schematic. The model rows are the model's.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| oscillation frequency at code 3 and Vtune 0.6 V, whole circuit into the LO load | at least 60, at most 62 | 61.663 | GHz | tt | 61.663 | 61.663 | met on the schematic |
| supply power at code 3 and Vtune 0.6 V while oscillating, reference current included, transistors | at most 24 | 22.817 | mW | tt | 22.817 | 22.817 | met on the schematic |
| differential swing at 90% of final, from the start of a 100 ps supply ramp with a 1 mV tank imbalance; extracted core | at most 3 | 2.558 | ns | slow | 1.055 | 2.558 | met on the schematic |
| the same start-up with the core simulated from its schematic | at most 3 | 2.109 | ns | slow | 1.086 | 2.109 | met on the schematic |
| stability of the amplitude loop: largest envelope excursion above the settled swing after it first reaches 90%, as a share of the settled swing | at most 10 | 6.7 | % | fast | 4.7 | 6.7 | met on the schematic |
| tank Rp over pair \|Rneg\| at 61 GHz, least over codes 0 and 7 and Vtune 0 and 1.2 V, 50 fixed-seed mismatch samples at 1.08 V; extracted | at least 2 | 1.0306 |  | slow temp=125 sample 33 | 1.0306 | 2.1942 | missed on the schematic |
| every mismatch sample, the lowest-margin one among them, starts in transient as in the startup row | at most 3 |  | ns |  |  |  | not measured |
| Vtune at which the code trimmed at 27 C and 1.2 V on the same process reaches 61.0 GHz; extracted | at least 0.2, at most 1 | 0.3295 | V | slow temp=27 | 0.3295 | 0.6314 | met on the schematic |
| least overlap of adjacent codes over Vtune 0 to 1.2 V, as a share of the smaller band's span | at least 15 | 87.808 | % | slow temp=-40 | 87.808 | 92.527 | met on the schematic |
| lowest frequency that some code reaches within Vtune 0 to 1.2 V; the eight bands together cover 59 to 63 GHz | at most 59 | 56.522 | GHz | fast temp=125 | 54.78 | 56.522 | met on the schematic |
| highest frequency that some code reaches within Vtune 0 to 1.2 V | at least 63 | 62.344 | GHz | slow temp=-40 | 62.344 | 65.302 | missed on the schematic |
| after the one-time trim at 27 C and 1.2 V, the trimmed code alone reaches 59 GHz within Vtune 0 to 1.2 V, so one band holds the whole 59 to 63 GHz chirp | at most 59 | 58.151 | GHz | slow temp=27 | 56.785 | 58.151 | met on the schematic |
| after the one-time trim at 27 C and 1.2 V, the trimmed code alone reaches 63 GHz within Vtune 0 to 1.2 V | at least 63 | 61.822 | GHz | tt temp=-40 | 61.822 | 63.216 | missed on the schematic |
| least differential peak-to-peak swing into 200 ohm differential with 30 fF per side, over all codes at Vtune 0 and 1.2 V; extracted core | at least 300 | 334.8 | mV | slow temp=125 | 334.8 | 801.8 | met on the schematic |
| highest collector-emitter voltage of any HBT from the supply ramp to steady state, codes 0 and 7, Vtune 0 and 1.2 V, at 1.32 V | at most 1.6 | 1.4602 | V | slow temp=-40 vdd=1.32 | 1.3202 | 1.4602 | met on the schematic |
| Leeson estimate at 1 MHz offset from tank Q and device noise taken with .noise; model | at most -82 | -79.56 | dBc/Hz | slow temp=125 | -79.56 | -79.56 | missed on the schematic |
| Leeson estimate at 1 MHz offset at the typical corner; model | at most -90 | -65.94 | dBc/Hz | tt | -65.94 | -65.94 | missed on the schematic (stretch) |
| largest model frequency error against transistor transients, codes 0, 3 and 7 at Vtune 0, 0.6 and 1.2 V | at most 1 | 0.64 | % | tt | 0.136 | 0.64 | met on the schematic |
| largest over smallest KVCO at Vtune 0.6 V across the eight codes; model | at most 2 | 1.1812 |  | slow | 1.1386 | 1.1812 | met on the schematic (stretch) |
| the startup row at slow, 1.08 V and 125 C, code 3 at Vtune 0.6 V and code 7 at Vtune 0; extracted core | at most 3 | 5.559 | ns | slow code=7 temp=125 | 2.747 | 5.559 | missed on the schematic |
| least real common-mode admittance per tank side at any common-mode resonance from 1 to 200 GHz, pair at start-up bias, 100 pH supply and ground leads, codes 0 and 7, Vtune 0 and 1.2 V | at least 0 | 80.479 | mS | slow temp=125 | 80.479 | 115.68 | met on the schematic |
| Q at 61 GHz of one varactor side at Vtune 0 (its most lossy setting), kit RF model | at least 5 | 5.3482 |  | fast temp=-40 | 5.3482 | 5.7125 | met on the schematic |
| Q at 61 GHz of one bank LSB unit switched on, kit RF model | at least 10 | 12.303 |  | slow temp=125 | 12.303 | 29.236 | met on the schematic |
| least VDS above VDSAT of any bias current source, operating point with the oscillation not started | at least 50 | 70.66 | mV | slow | 70.66 | 258.05 | met on the schematic |
| supply pushing over KVCO at code 3 and Vtune 0.6 V | at most 0.5 | 0.5582 |  | slow | 0.3199 | 0.5582 | missed on the schematic |
| frequency at code 3 and Vtune 0.6 V, 0.1 against 0.02 ps maximum step, from the same operating point | at most 0.2 | 1.172 | % | tt | 1.172 | 1.172 | missed on the schematic |
| settled peak forward base-collector voltage of either pair HBT over the last 0.5 ns of the stress runs, codes 0 and 7, Vtune 0 and 1.2 V, at 1.32 V | at most 0.6 | 0.9173 | V | fast temp=-40 vdd=1.32 | 0.57506 | 0.9173 | missed on the schematic |
<!-- results: end -->

The 1 mV tank imbalance is held by 37 uA through the coil and released at 0.8 ns.

The start-up at slow, 1.08 V and 125 C (row startup_hot) is failing at code 7 and Vtune 0, at 5.559 ns against the 3 ns limit, while code 3 at Vtune 0.6 V meets it at 2.747 ns (clean-clone CI run of 7383ca9). At code 7 the held imbalance decays to about 14 nV near 1.8 ns, below ngspice's 1 uV voltage tolerance, before the swing grows again, so that figure shows only that the start takes longer than 3 ns, not a start time to trust.

## Ports

| port | direction | description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V, nominal 1.2 V |
| vss | ground | substrate and emitters |
| vtune | input | 0 to 1.2 V from the PLL loop filter, frequency rises with Vtune |
| iref | input | 100 uA bias reference sourced from vdd by the SoC; the pin sits at most 0.55 V above vss. Start-up times assume that the SoC's set current reaches 100 uA within the 100 ps supply ramp; the benches pass it through a 10u/1u PMOS mirror, whose output settles about 1.5 ns later at slow and 125 C |
| code0, code1, code2 | input | band code, CMOS levels, static after trim |
| lop, lon | output | LO drive into 200 ohm differential with 30 fF per side |

The iref pin is an NMOS diode. Its voltage is 0.45 V at tt and 27 C and 0.53 V at ss, 1.08 V and -40 C (operating point runs of the whole macro), so the SoC's current source keeps at least 0.55 V of headroom at the lowest supply.

## Using it

The project needs these tools on the PATH: ngspice (45 or later), Magic, netgen and KLayout, the IHP SG13G2 kit under $PDK_ROOT, GNU make, Python 3.11 with venv, and `signoff`, the sign-off command that judges every row of the specification. The Python packages (numpy, scipy, matplotlib, pytest) are installed into .venv by make.

| command | what it does |
|---|---|
| `make sim` | draws and extracts the core, then the whole VCO at tt, code 3, Vtune 0.6 V; prints frequency, output swing and power |
| `make test` | tests of the trim and of the measurement code |
| `make lg-sweep` | pair negative conductance per fF against Lg, Ccoup, Nx and start current at 61 GHz, tt and slow at -40 and 125 C, into doc/lg_sweep.csv and doc/lg_sweep.png |
| `make drift` | frequency, swing and power from 4 to 30 ns after the supply ramp at tt and at slow and 125 C, into doc/drift.csv and doc/drift.png |
| `make step-study` | the whole VCO on the extracted core at maximum steps of 0.5 to 0.005 ps, with trtol 1 and with the HBT card's epi charge removed as a diagnostic, at three points, into doc/step_study.csv |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, into doc/crossings.csv (summary in doc/crossings.md) |
| `make layout` | draws the core into build/layout/core.gds (never committed) |
| `make extract` | the layout, then the extracted core that signoff/cunris.toml simulates, build/extracted/core_reduced.spice |
| `make layout-png` | the layout, then doc/core_layout.png |
| `make datasheet` | regenerates the tables and tuning plots of doc/datasheet.md from the last whole run |
| `make signoff` | `signoff run` on every configuration in signoff/ |
| `make results` | copies the results table and the CPU times of the last whole run into this README |
| `.ci/run` | the tests, `make sim` as a new user runs it, the drawn core, then a whole sign-off run of every configuration, then the open items |

Only a run whose last line is `SIGNOFF PASS` is signed off. Open items, each with its best figure and reason, are listed in signoff/pending, which CI prints.

## Layout of the repository

| path | contents |
|---|---|
| circuits/ | one SPICE subcircuit per block: coils, pair, varactor, bank, bias, buffer, the drawn core and the top level cunris |
| benches/ | ngspice decks and the band, pushing and model command benches |
| cunris/ | measurement, trim, band and model code used by the benches |
| signoff/ | the locked limits, the project's configuration and the pending list |
| scripts/ | the core layout, the Lg sweep, the drift and crossings runs, the datasheet and the README's results table |
| doc/ | datasheet, design notes, design review, the Lg sweep, drift and crossings records, the layout picture |
| tests/ | tests of the Python code, their cases and the planted faults |

## CPU time of the benches

The oscillator runs of the band, model and pushing benches start from the operating point with a kick. The band and model runs pause every 0.1 ns from 0.8 ns and stop once the LO swing has settled (its mean rectified value over whole half-cycles of the last 0.3 ns within 0.8% of the 0.3 ns before), and the tank's swing too where the tank's DC and swing are read. The pushing runs last a fixed 1.5 ns, so no stop enters a difference. A margin sample stops at 3.1 ns if no cycle has yet reached 180 mVpp, because its t90 then exceeds 3 ns. Within one sign-off run, an oscillator run whose deck and included files match one already made is copied from it (the band bench's trim at 27 C and 1.2 V, repeated at each temperature, and the model bench's band edges), and its folder names the run it came from.

<!-- cpu: generated by scripts/results_table.py, do not edit -->
Each ngspice run is single-threaded, so a run's CPU time is taken as its wall time, summed per bench over the run named in the results table. Each planted fault's reruns count as one line.

| bench | runs | CPU minutes |
|---|---|---|
| band | 9 | 93.8 |
| bias_op | 3 | 0.0 |
| cm_stability | 9 | 2.8 |
| convergence | 1 | 2.9 |
| devices | 6 | 0.0 |
| margin | 100 | 83.6 |
| model | 4 | 9.6 |
| nominal | 1 | 4.4 |
| pushing | 3 | 8.6 |
| startup | 3 | 5.7 |
| startup_hot | 2 | 4.6 |
| startup_schematic | 3 | 5.3 |
| stress | 6 | 32.3 |
| fault msb_as_lsb | 3 | 12.8 |
| fault own_collector | 3 | 4.0 |
| all | 156 | 270.4 |
<!-- cpu: end -->
