* Cunris bias and tank supply regulator
.subckt bias iref vbp vbb ct vdd vss
* REFERENCE INPUT
* A wide NMOS diode holds the iref pin at 0.45 V at tt and at most 0.53 V at
* slow and -40 C, which leaves the SoC's source over 0.5 V at 1.08 V.
xmn0 iref iref vss vss sg13_lv_nmos w=10u l=0.25u ng=2

* CURRENT MULTIPLIER
* Four copies of the input diode sink 0.4 mA from the PMOS diode. Short gates
* keep the charge on iref and pg small, so the bias follows iref within 1 ns.
xmn1 pg iref vss vss sg13_lv_nmos w=40u l=0.25u ng=8
xmp0 pg pg vdd vdd sg13_lv_pmos w=40u l=0.25u ng=8

* START-UP REFERENCE
* The SoC's reference can settle well after the supply ramp (about 1.5 ns at
* slow and 125 C from a 1 um mirror). For about 2 ns after power-up the
* multiplier takes the larger of iref and a resistor current: xmn5 copies
* iref and sinks it from su, and only the excess enters xmn6 and its 4x copy
* into pg. In the start-up transient the resistor current is about 43 uA at
* slow, 1.08 V and 125 C, 60 uA at tt and 87 uA at fast and 1.32 V, under the
* 100 uA of iref at every corner, so it never sets the settled bias. porb
* opens the switch afterwards, which leaves no static current, and at any
* operating point the switch is open.
* 0.2 pF into 15 kohm holds porb low for about 2 ns. The inverter's PMOS is
* 1u because the layout's 0.5u PMOS cell left its source and drain open.
xcpor vdd por cap_cmim w=11.5u l=11.5u
xrpor por vss vss rppd w=0.5u l=26u
xpi porb por vdd vdd sg13_lv_pmos w=1u l=0.13u
xni porb por vss vss sg13_lv_nmos w=0.5u l=0.13u
* 9.8 kohm at slow sets the currents above. The 1u switch drops about 0.14 V.
xsw sw porb vdd vdd sg13_lv_pmos w=1u l=0.13u
xrsu sw su vss rppd w=0.5u l=17u
* xmn5 is xmn0's size, so the comparison is 1:1, and xmn6 with xmn7 repeats
* the 1:4 of xmn0 and xmn1.
xmn5 su iref vss vss sg13_lv_nmos w=10u l=0.25u ng=2
xmn6 su su vss vss sg13_lv_nmos w=2.5u l=0.25u
xmn7 pg su vss vss sg13_lv_nmos w=10u l=0.25u ng=2

* PAIR REPLICA
* The replica collector sits near 0.4 V, so its source keeps 0.6 V of VDS at
* 1.08 V where a diode-connected replica at 0.95 V would leave only 0.13 V.
* A PMOS follower closes the loop from the collector to vbp. Every PMOS mirror
* copy uses the 5u finger of the diode, because a wider finger mirrors low.
* 115u gives the Nx 1 replica 1.03 mA at slow, and each pair emitter 1.08 mA.
xmp1 xp pg vdd vdd sg13_lv_pmos w=115u l=0.25u ng=23
xqr xp br vss vss npn13G2 Nx=1
* Three times the 2 kohm pair feed, because the replica carries a third of
* one side's base current. The pair current then holds its density over beta.
xrbr vbp br vss rppd w=0.5u l=10.8u
* 80u with its n-well tied to vbp keeps the level shift, and so the replica's
* forward VBC, near 0.47 V at tt (0.51 V at slow). At 40u it was 0.52 V, and a
* transient from the operating point stalled in its first step at tt, 125 C.
xmfp vss xp vbp vbp sg13_lv_pmos w=80u l=0.13u ng=8
* 800 ohm pulls 150 uA into vbp at slow, more than the pair's base current
* in saturation, so the follower never turns off. With the follower off, vbp
* would follow vdd through this resistor and push the frequency.
xrfp vdd vbp vss rppd w=1u l=2.8u
* 0.3 pF sets the replica loop's dominant pole at the collector.
xcxp xp vss cap_cmim w=14u l=14u

* BUFFER REPLICA
* 0.2 mA into Nx 1 lifted by about 350 ohm sets the density that gives each
* buffer side 1.85 mA at tt through its 8 ohm degeneration and 2 kohm feed.
xmp2 xb pg vdd vdd sg13_lv_pmos w=19u l=0.25u ng=4
xqb xb vbb eb vss npn13G2 Nx=1
* Half rppd and half rsil. rppd alone left the buffer at 1.1 mA at slow and
* 125 C, rsil alone at 1.2 mA at slow and -40 C. Mixed, it stays above 1.3 mA.
xreb eb em vss rppd w=1u l=0.5u
xresb em vss vss rsil w=0.5u l=12u
* The follower and its 3 kohm pull-up work as in the pair replica. The buffer
* bases draw less, so 45 uA at slow is enough.
xmfb vss xb vbb vbb sg13_lv_pmos w=40u l=0.13u ng=4
xrfb vdd vbb vss rppd w=1u l=11.7u
* 0.15 pF is the smaller replica's dominant pole.
xcxb xb vss cap_cmim w=10u l=10u
* 0.15 pF holds vbb against the tank swing that the buffer bases couple back
* through their feeds. Without it a transient from the operating point stalled
* on a timestep in the replica transistor.
xcvb vbb vss cap_cmim w=10u l=10u

* TANK SUPPLY REFERENCE
* The centre tap is held at 1.04 times vbp less the load line below. The tap
* and the base bias then rise together at power-up, so the swing grows while
* vbp settles instead of falling. Both dividers have the same 4 kohm source
* resistance, so the tail's charge kick at power-up reaches both amplifier
* inputs equally.
xrv1 vbp ref vss rppd w=0.5u l=34.5u
xrv2 ref vss vss rppd w=0.5u l=10.1u

* ERROR AMPLIFIER
* 580 ohm and the input gates filter the 122 GHz ripple of the centre tap, which
* the input pair would otherwise rectify into an offset.
xrg1 ref refg vss rppd w=1u l=2u
xrg2 fb fbg vss rppd w=1u l=2u
* The resistor tail runs the amplifier during the supply ramp, before iref is
* up. The mirrored 0.1 mA tail is added once the multiplier settles.
xrt vdd tl vss rppd w=1u l=17u
xmpt tl pg vdd vdd sg13_lv_pmos w=10u l=0.25u ng=2
* Wide PMOS inputs near 0.21 V leave 0.27 V of VDS on the tail source at
* 1.08 V. The 4u diodes sit near 0.45 V, so the inputs keep 0.3 V of VDS.
xm1 na refg tl vdd sg13_lv_pmos w=40u l=0.25u ng=8
xm2 nb fbg tl vdd sg13_lv_pmos w=40u l=0.25u ng=8
xn1 na na vss vss sg13_lv_nmos w=4u l=0.25u
xn2 nb nb vss vss sg13_lv_nmos w=4u l=0.25u

* OUTPUT MIRRORS
* Both sides are copied four times onto the pass gate, so the gate slews at
* four times the tail current in either direction.
xn3 vgp nb vss vss sg13_lv_nmos w=16u l=0.25u ng=4
xn4 pm na vss vss sg13_lv_nmos w=16u l=0.25u ng=4
xp3 pm pm vdd vdd sg13_lv_pmos w=32u l=0.25u ng=4
xp4 vgp pm vdd vdd sg13_lv_pmos w=32u l=0.25u ng=4

* PASS DEVICE
* 300u passes the 8 to 9 mA of the oscillating pair at slow with 0.3 V of
* drop while its gate stays above 0.25 V, so the output mirror stays saturated.
xpass ct vgp vdd vdd sg13_lv_pmos w=300u l=0.13u ng=30
* 0.3 pF from the gate to the centre tap makes the pass gate the dominant pole
* and lowers the supply's impedance above the loop bandwidth. 2.1 kohm puts
* its zero near the loop's crossover, for a phase margin of 65 to 75 degrees.
xcm vgp cmz cap_cmim w=14u l=14u
xrm cmz ct vss rppd w=1u l=8u

* FEEDBACK DIVIDER
* The divider also bleeds 35 uA, so the pass stays in regulation without load.
xrd1 ct fb vss rppd w=0.5u l=35.9u
xrd2 fb vss vss rppd w=0.5u l=10u
* A 1/2000 copy of the pass current into the divider gives the tap a load
* line of about 20 ohm, near the supply's impedance at 1 GHz. The load step
* when the oscillation starts then settles at once instead of being pulled
* back by the loop, which would overshoot the swing.
xms fb vgp vdd vdd sg13_lv_pmos w=0.15u l=0.13u
.ends bias
