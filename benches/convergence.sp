Cunris time-step convergence: code 3, Vtune 0.6 V at a 0.1 and a 0.02 ps maximum step
.include circuits/cunris.spice
.include benches/fixture.spice

* SUPPLIES
vdd vdd 0 dc {vdd}
vsoc vsoc 0 dc {vdd}
xref iref vsoc 0 soc_iref start=100u

* CONTROLS
xc0 code0 vdd 0 code_bit
xc1 code1 vdd 0 code_bit
xc2 code2 0 0 code_bit
vset vset 0 dc 0.6
xtune vtune vset 0 tune_source

* DUT AND LOAD
xdut vdd 0 vtune iref code0 code1 code2 lop lon cunris
xload lop lon 0 lo_load

* Both runs start from the same operating point with the band runs' kick, so
* their difference is the time step's alone.
iprobe xdut.tp xdut.tn dc 0 pwl(0 0 1p 10m 5p 10m 6p 0)

.control
save v(lop) v(lon)
set wr_singlescale
set wr_vecnames
tran 0.1p 1.2n 0 0.1p
wrdata coarse.txt v(lop) v(lon)
* Without a reset the second run stops at its first time point in the pair.
reset
tran 0.02p 1.2n 0 0.02p
wrdata fine.txt v(lop) v(lon)
.endc
.end
