Cunris start-up: 100 ps supply ramp, 1 mV tank imbalance, code 3, Vtune 0.6 V
.include circuits/cunris.spice
.include benches/fixture.spice

* SUPPLIES
vdd vdd 0 dc {vdd} pwl(0 0 100p {vdd})
vsoc vsoc 0 dc {vdd} pwl(0 0 100p {vdd})
xref iref vsoc 0 soc_iref

* CONTROLS
xc0 code0 vdd 0 code_bit
xc1 code1 vdd 0 code_bit
xc2 code2 0 0 code_bit
vset vset 0 dc 0.6
xtune vtune vset 0 tune_source

* DUT AND LOAD
xdut vdd 0 vtune iref code0 code1 code2 lop lon cunris
xload lop lon 0 lo_load
xkick xdut.tp xdut.tn tank_kick

* Every node starts at 0 V, with 1 mV across the tank.
.ic v(xdut.tp)=0 v(xdut.tn)=1m

.control
save v(xdut.tp) v(xdut.tn)
tran 0.25p 6n 0 0.5p uic
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(xdut.tp) v(xdut.tn)
.endc
.end
