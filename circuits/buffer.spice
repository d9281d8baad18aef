* Cunris LO buffer
.subckt buffer tp tn vbb lop lon vdd vss
* INPUT COUPLING
* 27 fF in series with the base loads the tank with about 10 fF per side and
* passes over half of the tank swing to the base. At 20 fF the extracted core
* left 296 mVpp at the LO port at slow, 125 C, code 7 and Vtune 0.
xccp tn bp cap_cmim w=4.2u l=4.2u
xccn tp bn cap_cmim w=4.2u l=4.2u

* BASE FEED
* Keep this near 2 kohm. The rectified base current drops across it, so a
* larger feed lowers the bias under drive and costs output.
xrbp vbb bp vss rppd w=0.5u l=3.6u
xrbn vbb bn vss rppd w=0.5u l=3.6u

* COMMON-EMITTER STAGE
* Nx 2 keeps the 4.2 mA average at fast, -40 C and full swing near 2 mA per
* emitter. Nx 3 gives more output but adds about 3 fF at the tank.
xqp lop bp ep vss npn13G2 Nx=2
xqn lon bn en vss npn13G2 Nx=2

* EMITTER DEGENERATION
* About 8 ohm. The replica sets the average current through vbb, so the
* degeneration is kept light for gain.
xrep ep vss vss rsil w=3u l=2u
xren en vss vss rsil w=3u l=2u

* LOADS
* About 89 ohm, rising to 130 ohm at slow and 125 C, where the drop under
* drive is 0.21 to 0.26 V. A longer load gains little because the 35 fF at
* each output already sets most of the impedance at 61 GHz.
xrlp vdd lop vss rsil w=2u l=24u
xrln vdd lon vss rsil w=2u l=24u
.ends buffer
