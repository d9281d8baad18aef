* Cunris 61 GHz LC VCO
.subckt cunris vdd vss vtune iref code0 code1 code2 lop lon
* TANK COIL
xl tp tn ct coil_tank

* DRAWN CORE
* Varactor, bank, pair, bias and the centre-tap snubber (core.spice).
xcore tp tn gp gn ct vtune iref code0 code1 code2 vbb vdd vss core

* DIVIDER
* Each Lg runs from a collector to the coupling capacitor of the opposite base.
* At equal capacitance no Lg from 20 to 250 pH gives more negative conductance
* than the crossing wire alone at slow and 125 C (make lg-sweep), so Lg is the
* 20 pH of that wire.
xlgp tn gp coil_lg lg=20p
xlgn tp gn coil_lg lg=20p

* LO BUFFER
xbuf tp tn vbb lop lon vdd vss buffer

* WIRE LOADS
* Outside the core only. 3 fF per tank side for the coil leads and the buffer
* taps at the core's top edge, 3 fF per Lg end and 5 fF per LO output.
xwtp tp vss cparasitic c=3f
xwtn tn vss cparasitic c=3f
xwgp gp vss cparasitic c=3f
xwgn gn vss cparasitic c=3f
xwop lop vss cparasitic c=5f
xwon lon vss cparasitic c=5f
.ends cunris
