Cunris nominal: code 3, Vtune 0.6 V, frequency and power
.include circuits/cunris.spice
.include benches/fixture.spice

* SUPPLIES
vdd vdd 0 dc {vdd} pwl(0 0 100p {vdd})
vsoc vsoc 0 dc {vdd} pwl(0 0 100p {vdd})
xref irefsoc vsoc 0 soc_iref
viref irefsoc iref dc 0

* CONTROLS
xc0 code0 vdd 0 code_bit
xc1 code1 vdd 0 code_bit
xc2 code2 0 0 code_bit
vset vset 0 dc 0.6
xtune vtune vset 0 tune_source

* DUT AND LOAD
xdut vdd 0 vtune iref code0 code1 code2 lop lon cunris
xload lop lon 0 lo_load

* A 1 mV tank imbalance starts the oscillation deterministically.
.ic v(xdut.tp)=0 v(xdut.tn)=1m

.control
save v(lop) v(lon) i(vdd) i(viref) v(vdd)
tran 0.1p 10n 0 0.1p
let pdd = -i(vdd)*v(vdd) + i(viref)*v(vdd)
meas tran pavg avg pdd from=9n to=10n
let p_mw = pavg*1000
echo "p_mw = $&p_mw"
set wr_singlescale
set wr_vecnames
wrdata nominal.txt v(lop) v(lon)
.endc
.end
