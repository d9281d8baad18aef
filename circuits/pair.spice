* Cunris cross-coupled pair
.subckt pair c1 c2 g1 g2 vb vss
* SWITCHING PAIR
* Nx 3 gives the most negative conductance within the 60 fF per side that the
* tank leaves the pair at slow and 125 C (make lg-sweep). From the bias's
* operating point (bias_op bench) each side starts at 3.9 mA at tt and
* 3.2 mA at slow and -40 C.
xq1 c1 b1 vss vss npn13G2 Nx=3
xq2 c2 b2 vss vss npn13G2 Nx=3

* DIVIDER COUPLING
* 58.7 fF with Lg near zero fills that share at 347 uS of negative conductance
* per fF at slow and 125 C, more than any larger Lg at the same capacitance
* (make lg-sweep). A larger Lg raises the base swing but also lags it, so the
* capacitance grows faster than the negative conductance. The series resonance
* with the base lies near 275 GHz, above every common-mode resonance.
xcc1 g1 b1 cap_cmim w=6.2u l=6.2u
xcc2 g2 b2 cap_cmim w=6.2u l=6.2u

* BASE FEEDS
* At equal pair current, 1 to 4 kohm change the negative conductance per fF by
* about 1% (make lg-sweep), so 2 kohm is kept for its lower noise current.
* Its base-current drop is part of the start current quoted above.
xrb1 vb b1 vss rppd w=0.5u l=3.6u
xrb2 vb b2 vss rppd w=0.5u l=3.6u
.ends pair
