Cunris device stress: codes 0 and 7, Vtune 0 and 1.2 V, from the supply ramp on
.include circuits/cunris.spice
.include benches/fixture.spice

* SUPPLIES
vdd vdd 0 dc {vdd} pwl(0 0 100p {vdd})
vsoc vsoc 0 dc {vdd} pwl(0 0 100p {vdd})
xref iref vsoc 0 soc_iref

* CONTROLS
* One rail drives all three code bits: code 7 first, then code 0.
vrail rail 0 dc {vdd}
xc0 code0 rail 0 code_bit
xc1 code1 rail 0 code_bit
xc2 code2 rail 0 code_bit
vset vset 0 dc 0
xtune vtune vset 0 tune_source

* DUT AND LOAD
xdut vdd 0 vtune iref code0 code1 code2 lop lon cunris
xload lop lon 0 lo_load

.ic v(xdut.tp)=0 v(xdut.tn)=1m

.control
* Inner nets of the extracted core carry Magic's flattened names (xpair/b1
* becomes xpair_b1), so this bench runs on the extracted core only.
save v(xdut.tp) v(xdut.tn) v(vtune) v(lop) v(lon) v(xdut.gp) v(xdut.gn) v(xdut.xcore.xpair_b1) v(xdut.xcore.xpair_b2) v(xdut.xbuf.bp) v(xdut.xbuf.bn) v(xdut.xbuf.ep) v(xdut.xbuf.en)
save v(code0) v(code1) v(code2) v(xdut.xcore.xbank_p0) v(xdut.xcore.xbank_n0) v(xdut.xcore.xbank_p1) v(xdut.xcore.xbank_n1) v(xdut.xcore.xbank_p2) v(xdut.xcore.xbank_n2)
* Running maxima live in the const plot, so each run's plot can be dropped.
setplot const
let vce_worst = 0
let vbc_pair_worst = -10
let vbc_settled_worst = -10
let vbc_buffer_worst = -10
let vgs_varactor_worst = 0
let mos_worst = 0
foreach code 7 0
  if $code = 0
    alter vrail dc = 0
  end
  foreach tune 0 1.2
    alter vset dc = $tune
    tran 0.1p 4n 0 0.1p uic
    let vce = vecmax(v(xdut.tp))
    let vce = (vce + vecmax(v(xdut.tn)) + mag(vce - vecmax(v(xdut.tn)))) / 2
    let vce_buffer = vecmax(v(lop) - v(xdut.xbuf.ep))
    let vce = (vce + vce_buffer + mag(vce - vce_buffer)) / 2
    let vbc_pair = vecmax(v(xdut.xcore.xpair_b1) - v(xdut.tp))
    * Settled depth of both pair transistors over the last 0.5 ns, after the
    * start-up has settled at every corner.
    let late = time ge 3.5e-9
    let vbc_settled = vecmax((v(xdut.xcore.xpair_b1) - v(xdut.tp)) * late - 10 * (1 - late))
    let vbc_other = vecmax((v(xdut.xcore.xpair_b2) - v(xdut.tn)) * late - 10 * (1 - late))
    let vbc_settled = (vbc_settled + vbc_other + mag(vbc_settled - vbc_other)) / 2
    let vbc_buffer = vecmax(v(xdut.xbuf.bp) - v(lop))
    let vgs = vecmax(v(xdut.tp) - v(vtune))
    * Largest voltage across any terminal pair of a MOS in the 61 GHz path:
    * the varactor's gate to channel and to substrate, and each bank switch's
    * plates to gate, to each other and to substrate.
    let mos = vecmax(abs(v(xdut.tp) - v(vtune)))
    let mos = (mos + vecmax(abs(v(xdut.tn) - v(vtune))) + mag(mos - vecmax(abs(v(xdut.tn) - v(vtune))))) / 2
    let mos = (mos + vecmax(abs(v(xdut.tp))) + mag(mos - vecmax(abs(v(xdut.tp))))) / 2
    let mos = (mos + vecmax(abs(v(xdut.tn))) + mag(mos - vecmax(abs(v(xdut.tn))))) / 2
    foreach bit 0 1 2
      let plate_p = v(xdut.xcore.xbank_p$bit)
      let plate_n = v(xdut.xcore.xbank_n$bit)
      let gate = v(code$bit)
      let pair = vecmax(abs(plate_p - gate))
      let mos = (mos + pair + mag(mos - pair)) / 2
      let pair = vecmax(abs(plate_n - gate))
      let mos = (mos + pair + mag(mos - pair)) / 2
      let pair = vecmax(abs(plate_p - plate_n))
      let mos = (mos + pair + mag(mos - pair)) / 2
      let pair = vecmax(abs(plate_p))
      let mos = (mos + pair + mag(mos - pair)) / 2
      let pair = vecmax(abs(plate_n))
      let mos = (mos + pair + mag(mos - pair)) / 2
    end
    echo "code $code vtune $tune: vce $&vce vbc_pair $&vbc_pair vbc_settled $&vbc_settled vbc_buffer $&vbc_buffer vgs $&vgs mos $&mos"
    let const.mos_worst = (const.mos_worst + mos + mag(const.mos_worst - mos)) / 2
    let const.vce_worst = (const.vce_worst + vce + mag(const.vce_worst - vce)) / 2
    let const.vbc_pair_worst = (const.vbc_pair_worst + vbc_pair + mag(const.vbc_pair_worst - vbc_pair)) / 2
    let const.vbc_settled_worst = (const.vbc_settled_worst + vbc_settled + mag(const.vbc_settled_worst - vbc_settled)) / 2
    let const.vbc_buffer_worst = (const.vbc_buffer_worst + vbc_buffer + mag(const.vbc_buffer_worst - vbc_buffer)) / 2
    let const.vgs_varactor_worst = (const.vgs_varactor_worst + vgs + mag(const.vgs_varactor_worst - vgs)) / 2
    destroy tran1
  end
end
setplot const
echo "vce_peak_v = $&vce_worst"
echo "vbc_pair_peak_v = $&vbc_pair_worst"
echo "vbc_pair_settled_v = $&vbc_settled_worst"
echo "vbc_buffer_peak_v = $&vbc_buffer_worst"
echo "vgs_varactor_peak_v = $&vgs_varactor_worst"
echo "mos_terminal_peak_v = $&mos_worst"
.endc
.end
