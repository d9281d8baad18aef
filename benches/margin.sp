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
* From 2 ns the run pauses every 0.2 ns. It stops once the tank swing has
* settled above the 200 mVpp that counts as running: the mean rectified swing
* over whole half-cycles in the last 0.3 ns within 0.8% of the 0.3 ns before.
* It also stops from 3.1 ns if no cycle yet has reached 180 mVpp, 90% of the
* least settled swing, because t90 then exceeds the 3 ns start-up limit.
stop when time > 2n
tran 0.1p 4n 0 0.1p uic
let check = 0
while check lt 10
  let n = length(time) - 1
  let tnow = time[n]
  let tank = v(xdut.tp) - v(xdut.tn)
  let reached = vecmax(tank) - vecmin(tank)
  * Windows start and end on zero crossings, found to the nearest time point.
  * meas crashed ngspice 45 in this loop.
  let positive = tank gt 0
  let crossing = time[1,$&n] * ((positive[1,$&n] - positive[0,$&n - 1]) ne 0)
  let tend = vecmax(crossing)
  let tfrom = tend - 0.3n
  let tstart = vecmin(crossing * (crossing ge tfrom) + (crossing lt tfrom))
  let tfrom = tstart - 0.3n
  let tfirst = vecmin(crossing * (crossing ge tfrom) + (crossing lt tfrom))
  if (tfirst gt 0) * (tstart gt tfirst) * (tend gt tstart)
    let last = (time gt tstart) * (time le tend)
    let before = (time gt tfirst) * (time le tstart)
    let swing = vecmax(tank * last - 10 * (1 - last)) - vecmin(tank * last + 10 * (1 - last))
    let area = integ(abs(tank) * last)
    let span = integ(last)
    let level = area[n] / span[n]
    let area = integ(abs(tank) * before)
    let span = integ(before)
    let level_before = area[n] / span[n]
    if swing ge 0.2
      if abs(level - level_before) le 0.008 * level
        echo "start-up run stopped at $&tnow s: swing settled at $&swing V pp"
        break
      end
    end
  end
  if tnow ge 3.1e-9
    if reached lt 0.18
      echo "start-up run stopped at $&tnow s: no cycle has reached 0.18 V pp, so t90 exceeds 3 ns"
      break
    end
  end
  delete all
  if check lt 9
    let tnext = tnow + 0.2n
    stop when time > $&tnext
  end
  resume
  let check = check + 1
end
set wr_singlescale
set wr_vecnames
wrdata margin.txt v(xdut.tp) v(xdut.tn)
.endc
.end
