Cunris common-mode stability: in-phase tank admittance from 1 to 200 GHz at start-up bias, with supply and ground leads
.include circuits/cunris.spice
.include benches/fixture.spice

* SUPPLY AND GROUND LEADS
* The SoC grid is taken as an AC ground held by its own decoupling. The macro
* has no decoupling of its own, so its pins reach the grid through about
* 100 um of wide top metal each way, 100 pH and 0.1 ohm per lead.
vdd vdd 0 dc {vdd}
lvdd vdd vddl 100p
rvdd vddl vddm 0.1
lvss vssm vssl 100p
rvss vssl 0 0.1

* REFERENCE
vsoc vsoc 0 dc {vdd}
xref iref vsoc 0 soc_iref start=100u

* CONTROLS
* One rail drives all three code bits: code 7 first, then code 0.
vrail rail 0 dc {vdd}
xc0 code0 rail 0 code_bit
xc1 code1 rail 0 code_bit
xc2 code2 rail 0 code_bit
vset vset 0 dc 0
xtune vtune vset 0 tune_source

* DUT AND LOAD
xdut vddm vssm vtune iref code0 code1 code2 lop lon cunris
xload lop lon 0 lo_load

* TANK PROBE
* Unit currents into both tank nodes, returned to the macro's own ground.
* In phase they read the common-mode impedance of one side, and with the
* second one turned by 180 degrees the differential impedance, as in the
* margin bench.
iprobep vssm xdut.tp dc 0 ac 1
iprobem vssm xdut.tn dc 0 ac 1

.control
* Y_cm is the in-phase current into one side over the common-mode voltage
* against vssm. A parallel resonance is a crossing of Im(Y_cm) from below
* zero to above, and its Re(Y_cm) must stay positive, else a common-mode
* oscillation can start. The pair is at its start-up bias (no swing, detector
* idle). The sweep with the reference removed is the tank alone.
setplot const
let g_on = 0
let g_off = 0
let g_min = 1e9
let g_sweep_min = 1e9
let n_found = 0
let f_worst = 0
set worst = none
foreach code 7 0
  if $code = 0
    alter vrail dc = 0
  end
  foreach tune 0 1.2
    alter vset dc = $tune

    * DIFFERENTIAL AT 61 GHZ
    alter @iprobem[acphase] = 180
    ac lin 1 61e9 61e9
    let const.g_on = real(1 / (v(xdut.tp) - v(xdut.tn)))
    alter @i.xref.iset[dc] = 0
    ac lin 1 61e9 61e9
    let const.g_off = real(1 / (v(xdut.tp) - v(xdut.tn)))
    let rp = 1 / const.g_off
    let rneg = 1 / (const.g_on - const.g_off)
    let ratio = -rp / rneg
    echo "code $code vtune $tune: diff rp_ohm $&rp rneg_ohm $&rneg ratio $&ratio"

    * COMMON MODE, TANK ALONE
    alter @iprobem[acphase] = 0
    ac dec 500 1e9 200e9
    let y = 1 / ((v(xdut.tp) + v(xdut.tn)) / 2 - v(vssm))
    let g = real(y)
    let b = imag(y)
    let f = real(frequency)
    let n = length(b)
    let k = 1
    while k < n
      if b[k - 1] < 0
        if b[k] >= 0
          let x = b[k - 1] / (b[k - 1] - b[k])
          let f_res = (f[k - 1] + x * (f[k] - f[k - 1])) / 1e9
          let g_res = (g[k - 1] + x * (g[k] - g[k - 1])) * 1e3
          echo "code $code vtune $tune: tank alone, cm resonance $&f_res GHz re_y_ms $&g_res"
        end
      end
      let k = k + 1
    end
    alter @i.xref.iset[dc] = 100u

    * COMMON MODE, PAIR BIASED
    ac dec 500 1e9 200e9
    let y = 1 / ((v(xdut.tp) + v(xdut.tn)) / 2 - v(vssm))
    let g = real(y)
    let b = imag(y)
    let f = real(frequency)
    let n = length(b)
    let g_low = vecmin(g) * 1e3
    if g_low < const.g_sweep_min
      let const.g_sweep_min = g_low
    end
    let n_here = 0
    let k = 1
    while k < n
      if b[k - 1] < 0
        if b[k] >= 0
          let x = b[k - 1] / (b[k - 1] - b[k])
          let f_res = (f[k - 1] + x * (f[k] - f[k - 1])) / 1e9
          let g_res = (g[k - 1] + x * (g[k] - g[k - 1])) * 1e3
          echo "code $code vtune $tune: cm resonance $&f_res GHz re_y_ms $&g_res"
          let n_here = n_here + 1
          let const.n_found = const.n_found + 1
          if g_res < const.g_min
            let const.g_min = g_res
            let const.f_worst = f_res
            set worst = "code $code vtune $tune"
          end
        end
      end
      let k = k + 1
    end
    if n_here = 0
      echo "code $code vtune $tune: no cm resonance from 1 to 200 GHz, least re_y_ms $&g_low"
    else
      echo "code $code vtune $tune: least re_y_ms over the sweep $&g_low"
    end
  end
end

* FIGURE
setplot const
if n_found = 0
  echo "no common-mode resonance in any setting, figure is the least Re(Y_cm) over the sweep"
  let g_min = g_sweep_min
else
  echo "least cm conductance at a resonance: $worst at $&f_worst GHz"
end
echo "cm_g_min_ms = $&g_min"
.endc
.end
