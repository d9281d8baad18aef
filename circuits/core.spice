* Cunris drawn core: pair, varactor, bank, bias and the centre-tap snubber
.subckt core tp tn gp gn ct vtune iref code0 code1 code2 vbb vdd vss
* TANK DEVICES
xvar tp tn vtune vss varactor
xbank tp tn code0 code1 code2 ct vdd vss bank

* CROSS-COUPLED PAIR
xpair tp tn gp gn vbp vss pair

* BIAS AND TANK SUPPLY
xbias iref vbp vbb ct vdd vss bias

* COMMON-MODE SNUBBER
* 25 ohm and 0.1 pF from the centre tap damp the common-mode resonance near
* 130 GHz that the supply and ground leads open up above the divider's series
* resonance. It must be wired tight to the centre tap.
xrsn ct snub vss rsil w=2u l=6u
xcsn snub vss cap_cmim w=8.2u l=8.2u
.ends core
