Cunris start-up: 100 ps supply ramp, 1 mV tank imbalance, code 3, Vtune 0.6 V
.include circuits/cunris.spice
.include benches/fixture.spice

xdrive vdd vtune iref code0 code1 code2 lop lon 0 startup_drive
xdut vdd 0 vtune iref code0 code1 code2 lop lon cunris
xkick xdut.tp xdut.tn tank_kick

* Every node starts at 0 V, with 1 mV across the tank.
.ic v(xdut.tp)=0 v(xdut.tn)=1m

.control
save v(xdut.tp) v(xdut.tn)
tran 0.1p 6n 0 0.1p uic
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(xdut.tp) v(xdut.tn)
.endc
.end
