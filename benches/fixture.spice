* Cunris testbench fixtures

* SOC REFERENCE
* The SoC sources iref from its own copy of the ramped supply through a
* PMOS mirror, so the pin sees a real output resistance and headroom. Only
* the 100 uA set current inside the SoC is ideal. It ramps up with the
* supply from start (0 A). Runs that begin at the operating point set
* start=100u, because a ramp from zero would drop the reference at the
* start of the transient and stall the bias. Their source then has its only
* breakpoint at 1 s, beyond every run, because a breakpoint at 100 ps stopped
* an oscillator run there with 'timestep too small' in the pair.
.subckt soc_iref iref vsoc vss start=0
iset gate vss dc 100u pwl(0 {start} {start < 100u ? 100p : 1} 100u)
xmd gate gate vsoc vsoc sg13_lv_pmos w=10u l=1u ng=2
xmo iref gate vsoc vsoc sg13_lv_pmos w=10u l=1u ng=2
.ends soc_iref

* CODE DRIVER
* A static trim register bit, 1 kohm of output resistance to its rail.
.subckt code_bit pin rail vss
xr rail pin vss rppd w=0.5u l=1.8u
.ends code_bit

* LOOP FILTER OUTPUT
* Vtune arrives through the loop filter's 1 kohm series arm.
.subckt tune_source vtune vset vss
xr vset vtune vss rppd w=0.5u l=1.8u
.ends tune_source

* MIXER LO PORT
* 200 ohm differential with 30 fF per side.
.subckt lo_load lop lon vss
xr lop lon vss rsil w=1u l=28u
xcp lop vss cap_cmim w=4.47u l=4.47u
xcn lon vss cap_cmim w=4.47u l=4.47u
.ends lo_load

* TANK IMBALANCE
* The 1 mV start-up imbalance is held as a current through the coil until the
* pair's bias is up, and released at 0.8 ns. A free imbalance set at zero
* time decays to numerical residue while the pair is still unbiased, so the
* start would then depend on the timestep. 37 uA released into the tank's
* 27 ohm characteristic impedance rings up a 1 mV swing. A seeded trrandom
* noise source was tried first and stalled the HBT model in saturation.
.subckt tank_kick p n
ihold p n dc 0 pwl(0 0 100p 37u 800p 37u 810p 0)
.ends tank_kick

* START-UP DRIVE
* The 100 ps supply ramp, the SoC reference from zero, code 3 (or code 7 with
* msb=1), Vtune 0.6 V unless set and the LO load, as the start-up benches see
* them.
.subckt startup_drive vdd vtune iref code0 code1 code2 lop lon vss msb=0 tune=0.6
vdd vdd vss dc {vdd} pwl(0 0 100p {vdd})
vsoc vsoc vss dc {vdd} pwl(0 0 100p {vdd})
xref iref vsoc vss soc_iref
xc0 code0 vdd vss code_bit
xc1 code1 vdd vss code_bit
vmsb rail2 vss dc {msb*vdd} pwl(0 0 100p {msb*vdd})
xc2 code2 rail2 vss code_bit
vset vset vss dc {tune}
xtune vtune vset vss tune_source
xload lop lon vss lo_load
.ends startup_drive
