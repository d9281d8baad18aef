* Cunris 61 GHz LC VCO
.subckt cunris vdd vss vtune iref code0 code1 code2 lop lon
* TANK
xl tp tn ct coil_tank
xvar tp tn vtune vss varactor
xbank tp tn code0 code1 code2 ct vdd vss bank

* CROSS-COUPLED PAIR
* Each Lg runs from a collector to the coupling capacitor of the opposite base.
* At equal capacitance no Lg from 20 to 250 pH gives more negative conductance
* than the crossing wire alone at slow and 125 C (make lg-sweep), so Lg is the
* 20 pH of that wire.
xpair tp tn gp gn vbp vss pair
xlgp tn gp coil_lg lg=20p
xlgn tp gn coil_lg lg=20p

* BIAS AND TANK SUPPLY
* The regulator holds the coil centre tap at a fixed multiple of the pair's
* base bias vbp.
xbias iref vbp vbb ct vdd vss bias

* COMMON-MODE SNUBBER
* 25 ohm and 0.1 pF from the centre tap damp the common-mode resonance near
* 130 GHz that the supply and ground leads open up above the divider's series
* resonance. The centre tap is a virtual ground for the differential mode, so
* the tank does not see it. It must be wired tight to the centre tap.
xrsn ct snub vss rsil w=2u l=6u
xcsn snub vss cap_cmim w=8.2u l=8.2u

* LO BUFFER
xbuf tp tn vbb lop lon vdd vss buffer

* WIRE LOADS
* Estimated from the floorplan: 10 fF per tank side for the ring that joins
* coil, pair, varactor and bank, 3 fF per Lg end and 5 fF per LO output.
xwtp tp vss cparasitic c=10f
xwtn tn vss cparasitic c=10f
xwgp gp vss cparasitic c=3f
xwgn gn vss cparasitic c=3f
xwop lop vss cparasitic c=5f
xwon lon vss cparasitic c=5f
.ends cunris
