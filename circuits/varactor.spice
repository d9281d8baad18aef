* Cunris tuning varactors
.subckt varactor tp tn vtune vss
* INVERSION-MODE NMOS
* Gates sit at the tank DC from the coil centre tap, so the channel empties
* as vtune rises and frequency rises with vtune. A single 1.25u x 0.13u
* finger has the best RF-mode Q at vtune 0, where the loss is highest (5.7 at
* slow and 125 C). Longer or wider fingers lose Q there, and a multi-finger
* device loses most of it (Q near 1 at 25 fingers), so each side is 25
* separate single-finger devices: 80 fF at vtune 0 and 40 fF at 1.2 V (tt).
* They are one kit device with m, which simulates exactly as 25 instances
* do at a fifth of the CPU time. Note that the copies then share one
* mismatch draw, which overstates the varactor's share of the mismatch.
xmp vtune tp vtune vss sg13_lv_nmos w=1.25u l=0.13u ng=1 m=25 rfmode=1
xmn vtune tn vtune vss sg13_lv_nmos w=1.25u l=0.13u ng=1 m=25 rfmode=1
.ends varactor
