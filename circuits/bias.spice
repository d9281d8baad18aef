* Cunris bias and amplitude loop
.subckt bias iref tp tn vbp vbb ct vdd vss
* REFERENCE INPUT
* A wide NMOS diode holds the iref pin near 0.65 V, which leaves the
* source in the SoC over 0.3 V of headroom at 1.08 V and -40 C.
xmn0 iref iref vss vss sg13_lv_nmos w=10u l=0.25u ng=2

* CURRENT MULTIPLIER
* Four copies of the input diode sink 0.4 mA from the PMOS diode. Short
* gates keep the mirror's charge small, so the bias settles within 1 ns of
* the supply ramp.
xmn1 pg iref vss vss sg13_lv_nmos w=40u l=0.25u ng=8
xmp0 pg pg vdd vdd sg13_lv_pmos w=20u l=0.25u ng=4

* PAIR REPLICA
* Nx 1 at 0.8 mA is the pair's density at 1.6 mA per side on Nx 2.
xmp1 vbp pg vdd vdd sg13_lv_pmos w=40u l=0.25u ng=8
xqr vbp vbp vss vss npn13G2 Nx=1

* PEAK DETECTOR
* Class-C at 20 uA each, set by the detector bias diode below. 6 fF couples
* about half the tank swing onto each base. The emitter resistors keep the
* detector current finite, so the loop cannot starve the tank supply.
xcdp tp dp cap_cmim w=2u l=2u
xcdn tn dn cap_cmim w=2u l=2u
xqdp det dp edp vss npn13G2 Nx=1
xqdn det dn edn vss npn13G2 Nx=1
xredp edp vss vss rppd w=0.5u l=1.5u
xredn edn vss vss rppd w=0.5u l=1.5u
xrdp vd dp vss rppd w=0.5u l=10u
xrdn vd dn vss rppd w=0.5u l=10u

* TANK SUPPLY
* The pair has no tail, so with a fixed base bias its large-signal
* transconductance grows with swing and the swing runs into saturation.
* This PMOS feeds the centre tap and drops its voltage as the detector
* current rises, which limits the pair current and the swing. 200u passes
* 12 mA with about 0.2 V drop at tt.
xpass ct vgp vdd vdd sg13_lv_pmos w=200u l=0.13u ng=40

* PASS GATE DRIVE
* The detector current, mirrored into 2 kohm, lifts the pass gate. The gate
* capacitance of the pass device is the loop's dominant pole.
xmpd det det vdd vdd sg13_lv_pmos w=2u l=0.25u
xmpm vgp det vdd vdd sg13_lv_pmos w=2u l=0.25u
xrg vgp vss vss rppd w=0.5u l=3.6u

* DETECTOR BIAS
* One twentieth of the multiplier current.
xmp3 vd pg vdd vdd sg13_lv_pmos w=1u l=0.25u
xqd vd vd ed vss npn13G2 Nx=1
xred ed vss vss rppd w=0.5u l=1.5u

* BUFFER REPLICA
* Nx 1 at 0.4 mA with about four times the buffer's emitter resistance
* sets 3 mA per buffer side.
xmp2 vbb pg vdd vdd sg13_lv_pmos w=20u l=0.25u ng=4
xqb vbb vbb eb vss npn13G2 Nx=1
xreb eb vss vss rsil w=0.75u l=6u
.ends bias
