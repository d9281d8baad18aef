Cunris start margin: tank Rp over pair |Rneg| at 61 GHz, then start-up at the worst setting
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
xkick xdut.tp xdut.tn tank_kick

* TANK PROBE
* A unit differential current into the tank reads its differential impedance.
iprobep 0 xdut.tp dc 0 ac 1
iprobem 0 xdut.tn dc 0 ac 1 180

.ic v(xdut.tp)=0 v(xdut.tn)=1m

.control
* The pair is taken at its start-up bias (no swing, detector off) and with
* the reference removed. The difference of the two admittances is the
* pair's, and the unbiased admittance is the tank's.
setplot const
let ratio_worst = 1e9
let vsup = 0
let g_on = 0
let g_off = 0
set worst_code = 7
set worst_tune = 0
foreach code 7 0
  if $code = 0
    alter vrail dc = 0
  end
  foreach tune 0 1.2
    alter vset dc = $tune
    op
    let const.vsup = (const.vsup + v(rail) + mag(const.vsup - v(rail))) / 2
    ac lin 1 61e9 61e9
    let const.g_on = real(1 / (v(xdut.tp) - v(xdut.tn)))
    alter @i.xref.iset[dc] = 0
    ac lin 1 61e9 61e9
    let const.g_off = real(1 / (v(xdut.tp) - v(xdut.tn)))
    alter @i.xref.iset[dc] = 100u
    let rp = 1 / const.g_off
    let rneg = 1 / (const.g_on - const.g_off)
    let ratio = -rp / rneg
    echo "code $code vtune $tune: rp_ohm $&rp rneg_ohm $&rneg ratio $&ratio"
    if ratio lt const.ratio_worst
      let const.ratio_worst = ratio
      set worst_code = $code
      set worst_tune = $tune
    end
  end
end
setplot const
echo "rp_over_rneg = $&ratio_worst"
echo "worst setting: code $worst_code vtune $worst_tune"

* START-UP AT THE WORST SETTING
if $worst_code = 7
  alter vrail dc = $&vsup
else
  alter vrail dc = 0
end
alter vset dc = $worst_tune
save v(xdut.tp) v(xdut.tn)
* The run pauses once, at 3.1 ns. If no cycle has reached 180 mVpp by then,
* 90% of the least settled swing that counts as running, t90 exceeds the 3 ns
* start-up limit whatever follows, so the run stops there. Checks at every
* 0.2 ns crashed ngspice 45 in about one run of a hundred.
stop when time > 3.1n
tran 0.1p 4n 0 0.1p uic
let tank = v(xdut.tp) - v(xdut.tn)
let reached = vecmax(tank) - vecmin(tank)
if reached lt 0.18
  echo "start-up run stopped at 3.1 ns: no cycle has reached 0.18 V pp, so t90 exceeds 3 ns"
else
  unlet tank
  delete all
  resume
end
set wr_singlescale
set wr_vecnames
wrdata margin.txt v(xdut.tp) v(xdut.tn)
.endc
.end
