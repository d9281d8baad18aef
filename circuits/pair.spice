* Cunris cross-coupled pair
.subckt pair c1 c2 g1 g2 vb vss
* SWITCHING PAIR
* Nx 2 keeps re and rb low enough for real transadmittance at slow and 125 C,
* and keeps 1.5 mA per side under the 3.5 mA ICMAX of one emitter.
xq1 c1 b1 vss vss npn13G2 Nx=2
xq2 c2 b2 vss vss npn13G2 Nx=2

* DIVIDER COUPLING
* 60 fF in series with Lg and the base capacitance sets the divider's series
* resonance above 61 GHz, so the base swing is raised, not inverted.
xcc1 g1 b1 cap_cmim w=6.3u l=6.3u
xcc2 g2 b2 cap_cmim w=6.3u l=6.3u

* BASE FEEDS
* 2 kohm against about 90 ohm of base reactance at 61 GHz loads the divider
* by under 5%, and drops only a few mV of base current.
xrb1 vb b1 vss rppd w=0.5u l=3.6u
xrb2 vb b2 vss rppd w=0.5u l=3.6u
.ends pair
