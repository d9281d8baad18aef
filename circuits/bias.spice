* Cunris bias and tank supply regulator
.subckt bias iref tp tn vbp vbb ct vdd vss
* REFERENCE INPUT
* A wide NMOS diode holds the iref pin at 0.45 V at tt and at most 0.53 V at
* slow and -40 C, which leaves the SoC's source over 0.5 V at 1.08 V.
xmn0 iref iref vss vss sg13_lv_nmos w=10u l=0.25u ng=2

* CURRENT MULTIPLIER
* Four copies of the input diode sink 0.4 mA from the PMOS diode. Short gates
* keep the mirror's charge small, so the bias follows iref within 1 ns.
xmn1 pg iref vss vss sg13_lv_nmos w=40u l=0.25u ng=8
xmp0 pg pg vdd vdd sg13_lv_pmos w=20u l=0.25u ng=4

* PAIR REPLICA
* Nx 1 at 0.8 mA is the pair's density at 1.6 mA per side on Nx 2.
xmp1 vbp pg vdd vdd sg13_lv_pmos w=40u l=0.25u ng=8
xqr vbp vbp vss vss npn13G2 Nx=1

* CENTRE TAP REFERENCE
* One quarter of the multiplier, 0.1 mA into 10.8 kohm, sets vr near 0.93 V.
* That holds the collector peak near 1.5 V at 1.32 V and centres code 3 at
* 61.7 GHz with Vtune 0.6 V.
xprm vr pg vdd vdd sg13_lv_pmos w=5u l=0.25u
xrr vr vss vss rppd w=0.5u l=20.8u

* STARTUP REFERENCE
* 0.74 of vdd, up within the supply ramp. The amplifier follows the higher of vs
* and vr, so it regulates before iref arrives and vr takes over once it does.
xrvs1 vdd vs vss rppd w=0.5u l=26u
xrvs2 vs vss vss rppd w=0.5u l=74u

* ERROR AMPLIFIER
* ct is compared with the higher of vr and vs. Both output mirrors scale by
* four, so the gate slews at four times the 0.2 mA tail.
xtail tl iref vss vss sg13_lv_nmos w=20u l=0.25u ng=4
* Self-biased share of the tail (twice the xrnb current), so the amplifier is
* alive during the ramp while iref still needs 1 to 2 ns. The main tail is
* two input diodes wide, 0.2 mA.
xtails tl nb vss vss sg13_lv_nmos w=4u l=0.25u
xnb nb nb vss vss sg13_lv_nmos w=2u l=0.25u
xrnb vdd nb vss rppd w=0.5u l=10u

* INPUT PAIR AND MIRRORS
* vr and vs share one side, so that side follows the higher of the two. The
* 4u PMOS diodes copy 1:4 into p4 (16u) and, through the 2u NMOS diode n3,
* into n4 (8u), so both pass-gate drivers carry the same x4 current.
xm1 a1 vr tl vss sg13_lv_nmos w=8u l=0.25u ng=2
xm1s a1 vs tl vss sg13_lv_nmos w=8u l=0.25u ng=2
xm2 a2 ct tl vss sg13_lv_nmos w=8u l=0.25u ng=2
xp1 a1 a1 vdd vdd sg13_lv_pmos w=4u l=0.25u
xp2 a2 a2 vdd vdd sg13_lv_pmos w=4u l=0.25u
xp3 n3 a1 vdd vdd sg13_lv_pmos w=4u l=0.25u
xn3 n3 n3 vss vss sg13_lv_nmos w=2u l=0.25u
xn4 vgp n3 vss vss sg13_lv_nmos w=8u l=0.25u
xp4 vgp a2 vdd vdd sg13_lv_pmos w=16u l=0.25u

* GATE COMPENSATION
* 0.3 pF to vdd through 500 ohm. The capacitor keeps the pass off during the
* ramp and the resistor adds the zero that the two integrating nodes (gate
* and centre tap at light load) need. 0.5 pF held the gate up for 1 ns at
* slow and -40 C and pushed t90 past 3 ns.
xrz vgp gz vss rppd w=2u l=3.6u
xcz gz vdd cap_cmim w=14u l=14u

* TANK SUPPLY
* 200u passes 12 mA with about 0.2 V drop at tt, and stays fully on at
* 1.08 V, where the regulator drops out.
xpass ct vgp vdd vdd sg13_lv_pmos w=200u l=0.13u ng=40

* PEAK DETECTOR
* Class-C at 20 uA each. Its mirrored current lifts the pass gate directly
* when the swing jumps faster than the amplifier follows. 6 fF per side
* also sets part of the tank capacitance, so removing it moves the band up.
xcdp tp dp cap_cmim w=2u l=2u
xcdn tn dn cap_cmim w=2u l=2u
xqdp det dp edp vss npn13G2 Nx=1
xqdn det dn edn vss npn13G2 Nx=1
xredp edp vss vss rppd w=0.5u l=1.5u
xredn edn vss vss rppd w=0.5u l=1.5u
xrdp vd dp vss rppd w=0.5u l=10u
xrdn vd dn vss rppd w=0.5u l=10u
* The 1:1 mirror puts the detector current straight onto the pass gate.
xmpd det det vdd vdd sg13_lv_pmos w=2u l=0.25u
xmpm vgp det vdd vdd sg13_lv_pmos w=2u l=0.25u

* DETECTOR BIAS
* One twentieth of the multiplier current sets the class-C bias of both
* detector devices through the 10 um rppd base feeds.
xmp3 vd pg vdd vdd sg13_lv_pmos w=1u l=0.25u
xqd vd vd ed vss npn13G2 Nx=1
xred ed vss vss rppd w=0.5u l=1.5u

* BUFFER REPLICA
* The 121 ohm emitter resistor lifts vbb, so each buffer side idles near
* 1.85 mA with its light 8 ohm degeneration.
xmp2 vbb pg vdd vdd sg13_lv_pmos w=20u l=0.25u ng=4
xqb vbb vbb eb vss npn13G2 Nx=1
xreb eb vss vss rsil w=0.75u l=12u
.ends bias
