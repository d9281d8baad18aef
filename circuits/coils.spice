* Cunris lumped coils
* The kit has no inductor model, so both coils are lumped and passed to every
* simulation through spice.include. Series resistance follows TopMetal2 at
* 3800 ppm/K (SG13G2 process specification, section 2.13).

* TANK COIL
* 75.9 pH differential from two 29.18 pH halves with k = 0.3, centre tap to the
* regulated tank supply. Sized from transistor transients between two rows:
* code 3 at Vtune 0.6 V must stay under 62 GHz at tt once the pair has heated,
* and code 0 at Vtune 1.2 V must reach 63 GHz at slow and 125 C. With 29.12 pH
* halves a whole run read 62.018 and 63.103 GHz, so the halves grew by 0.2% to
* the middle of that 0.14% window.
* Both halves run from tp towards tn, so a differential current aids the
* coupling and a common-mode one opposes it. Each half carries 0.968 ohm at 27 C,
* so Q = w L / R = 15 at 61 GHz.
.subckt coil_tank tp tn ct
.param lhalf=29.18p kmut=0.3 rhalf=0.968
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
