* Cunris LO buffer
.subckt buffer tp tn vbb lop lon vdd vss
* INPUT COUPLING
* 20 fF in series with the degenerated base keeps the tank load near 10 fF
* per side while passing about two thirds of the tank swing.
xccp tn bp cap_cmim w=3.6u l=3.6u
xccn tp bn cap_cmim w=3.6u l=3.6u
xrbp vbb bp vss rppd w=0.5u l=3.6u
xrbn vbb bn vss rppd w=0.5u l=3.6u

* COMMON-EMITTER STAGE
* Nx 2 keeps 3.5 mA at one emitter's ICMAX per finger pair.
xqp lop bp ep vss npn13G2 Nx=2
xqn lon bn en vss npn13G2 Nx=2

* EMITTER DEGENERATION
* About 14 ohm sets the average current from the replica and lowers the
* input capacitance seen by the tank.
xrep ep vss vss rsil w=3u l=6u
xren en vss vss rsil w=3u l=6u

* LOADS
* Near 50 ohm, so the DC drop stays under 0.3 V at slow and 125 C and the
* base-collector junction stays reverse biased at 1.08 V.
xrlp vdd lop vss rsil w=2u l=14u
xrln vdd lon vss rsil w=2u l=14u
.ends buffer
