Cunris tank supply regulator: centre tap against a 0 to 14 mA load, output resistance and loop gain
.include benches/fixture.spice

* CENTRE TAP LOAD
* The pair's collector current is replaced by the swept sink, so its
* collectors go to vdd, while its bases still load vbp and the tank, snubber
* and buffer still load the centre tap as in the macro. Code 3, Vtune 0.6 V.
.subckt tap_load ct vbp vbb vdd vss
xl tp tn ct coil_tank
xvar tp tn vtune vss varactor
xbank tp tn vdd vdd vss ct vdd vss bank
xpair vdd vdd vdd vdd vbp vss pair
xrsn ct snub vss rsil w=2u l=6u
xcsn snub vss cap_cmim w=8.2u l=8.2u
xbuf tp tn vbb lop lon vdd vss buffer
xlo lop lon vss lo_load
xtune vtune vset vss tune_source
vset vset vss dc 0.6
.ends tap_load

* SUPPLIES
vdd vdd 0 dc {vdd}
vsoc vsoc 0 dc {vdd}
xref1 iref1 vsoc 0 soc_iref start=100u
xref2 iref2 vsoc 0 soc_iref start=100u

* CLOSED LOOP
xb1 iref1 vbp1 vbb1 ct1 vdd 0 bias
xt1 ct1 vbp1 vbb1 vdd 0 tap_load
iload1 ct1 0 dc 0

* OPEN LOOP
* The second copy has its feedback gate held by vpin at the first copy's
* value. Both copies see the same supply step, and the ratio of their centre
* tap steps is one plus the loop gain.
xb2 iref2 vbp2 vbb2 ct2 vdd 0 bias
xt2 ct2 vbp2 vbb2 vdd 0 tap_load
iload2 ct2 0 dc 0
vpin xb2.fbg 0 dc 0.2

* IMPEDANCE PROBE
iprobe 0 ct1 dc 0 ac 1

.control
* LOAD SWEEP
dc iload1 0 14m 0.25m
let ct = v(ct1)
meas dc ct_0ma_v find ct at=0
meas dc ct_7ma_v find ct at=7m
meas dc ct_14ma_v find ct at=14m
meas dc ct_6ma find ct at=6m
meas dc ct_8ma find ct at=8m
let load_reg_mv = (ct_0ma_v - ct_14ma_v) * 1e3
let rout_ohm = (ct_6ma - ct_8ma) / 2m
echo "load_reg_mv = $&load_reg_mv"
echo "rout_ohm = $&rout_ohm"

* LOOP GAIN AND OUTPUT IMPEDANCE
foreach load 1 7 14
  let amps = $load * 1e-3
  alter iload1 dc = $&amps
  alter iload2 dc = $&amps
  op
  let vgate = v(xb1.fbg)
  let vnom = v(vdd)
  let vlow = vnom - 10m
  let vhigh = vnom + 10m
  set supply = "$&vnom"
  alter vpin dc = $&vgate
  dc vdd $&vlow $&vhigh 10m
  let closed = v(ct1)[2] - v(ct1)[0]
  let open = v(ct2)[2] - v(ct2)[0]
  let gain = db(open / closed - 1)
  let ct_per_vdd = closed / 20m * 1e3
  echo "loop_gain_{$load}ma_db = $&gain"
  echo "ct_per_vdd_{$load}ma_mv_per_v = $&ct_per_vdd"
  alter vdd dc = $supply
  ac dec 20 1e6 1e11
  let z = mag(v(ct1))
  meas ac zpeak max z
  meas ac zdc find z at=1e6
  echo "zout_peak_{$load}ma_ohm = $&zpeak"
  echo "zout_dc_{$load}ma_ohm = $&zdc"
end
.endc
.end
