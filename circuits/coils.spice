* Cunris lumped coils
* The kit has no inductor model, so both coils are lumped and passed to every
* simulation through spice.include. Series resistance follows TopMetal2 at
* 3800 ppm/K (SG13G2 process specification, section 2.13).

* TANK COIL
* 65.6 pH differential from two 25.22 pH halves with k = 0.3, centre tap to the
* regulated tank supply. Sized on the extracted core from transistor
* transients so that code 3 at Vtune 0.6 V reads 61.7 GHz at tt once the pair
* has heated, under the 62 GHz limit of the main function row.
* Both halves run from tp towards tn, so a differential current aids the
* coupling and a common-mode one opposes it. Each half carries 0.837 ohm at 27 C,
* so Q = w L / R = 15 at 61 GHz.
.subckt coil_tank tp tn ct
.param lhalf=25.22p kmut=0.3 rhalf=0.837
lp tp xp {lhalf}
rp xp ct {rhalf} tc1=3.8e-3
rn ct xn {rhalf} tc1=3.8e-3
ln xn tn {lhalf}
kt lp ln {kmut}
.ends coil_tank

* DIVIDER COIL
* One Lg from a collector towards the opposite base, Q = 15 at 61 GHz.
.subckt coil_lg a b
.param lg=250p
lg a x {lg}
rg x b {2*3.14159265*61e9*lg/15} tc1=3.8e-3
.ends coil_lg
