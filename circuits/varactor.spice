* Cunris tuning varactors
.subckt varactor tp tn vtune vss
* INVERSION-MODE NMOS
* Gates sit at vdd through the coil centre tap, so the channel empties as
* vtune rises and frequency rises with vtune. 4u x 0.5u gives 25.6 fF to
* 5.4 fF per side at tt. L = 0.5u trades a little inversion Q (15.5, set by
* the gate stack, not by L) for a 4.7:1 ratio.
xmp vtune tp vtune vss sg13_lv_nmos w=4u l=0.5u ng=8
xmn vtune tn vtune vss sg13_lv_nmos w=4u l=0.5u ng=8
.ends varactor
