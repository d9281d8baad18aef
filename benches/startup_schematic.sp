Cunris start-up with the core on its schematic, as the startup bench
.include benches/fixture.spice

xdrive vdd vtune iref code0 code1 code2 lop lon 0 startup_drive
xdut vdd 0 vtune iref code0 code1 code2 lop lon cunris_schematic
xkick xdut.xtop.tp xdut.xtop.tn tank_kick
.ic v(xdut.xtop.tp)=0 v(xdut.xtop.tn)=1m

.control
save v(xdut.xtop.tp) v(xdut.xtop.tn)
tran 0.1p 6n 0 0.1p uic
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(xdut.xtop.tp) v(xdut.xtop.tn)
.endc
.end
