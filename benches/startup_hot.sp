Cunris start-up at 125 C: code 3 at Vtune 0.6 V, or code 7 at Vtune 0
.include circuits/cunris.spice
.include benches/fixture.spice

* Code 7 at Vtune 0 is the tank's lowest Rp, code 3 at Vtune 0.6 V the
* startup bench's own setting. The row sets the code.

xdrive vdd vtune iref code0 code1 code2 lop lon 0 startup_drive msb={code == 7 ? 1 : 0} tune={code == 7 ? 0 : 0.6}
xdut vdd 0 vtune iref code0 code1 code2 lop lon cunris
xkick xdut.tp xdut.tn tank_kick
.ic v(xdut.tp)=0 v(xdut.tn)=1m

.control
save v(xdut.tp) v(xdut.tn)
tran 0.1p 8n 0 0.1p uic
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(xdut.tp) v(xdut.tn)
.endc
.end
