* Cunris 3-bit switched capacitor bank
.subckt bank tp tn code0 code1 code2 ct vdd vss
* DRIVERS
xd0 code0 off0 ct vdd vss bank_driver
xd1 code1 off1 ct vdd vss bank_driver
xd2 code2 off2 ct vdd vss bank_driver

* BINARY WEIGHTS
* Each weight is made of repeated identical plate units and the same number
* of switch units, so the ratio holds at every corner and a miscounted unit
* shows as a wrong code step. The switch units of one weight are one kit
* device with m, which simulates exactly as the separate devices do and
* costs one RF-mode instance instead of four.
xc0 tp tn p0 n0 bank_plates
xs0 p0 n0 code0 off0 vss bank_switch units=1

xc1a tp tn p1 n1 bank_plates
xc1b tp tn p1 n1 bank_plates
xs1 p1 n1 code1 off1 vss bank_switch units=2

xc2a tp tn p2 n2 bank_plates
xc2b tp tn p2 n2 bank_plates
xc2c tp tn p2 n2 bank_plates
xc2d tp tn p2 n2 bank_plates
xs2 p2 n2 code2 off2 vss bank_switch units=4
.ends bank

.subckt bank_plates tp tn sp sn
* 2.6u square is 10.6 fF, so one unit switches 4.5 fF per side at tt and
* leaves 6.0 fF when off.
xcp tp sp cap_cmim w=2.6u l=2.6u
xcn tn sn cap_cmim w=2.6u l=2.6u
.ends bank_plates

.subckt bank_switch sp sn on off vss units=1
* SWITCH
* Three 7.5u fingers per unit give the lowest Ron x Coff of the odd finger
* counts in RF mode at slow and 125 C (39 ohm x 14 fF), and 22.5u holds the
* on-state Q at 12.3 there (devices bench). An even count is slightly better but loads the
* two plates unequally when off.
xsw sp on sn vss sg13_lv_nmos w=22.5u l=0.13u ng=3 m={units} rfmode=1

* PULLS
* 5 kohm to the driver grounds both plates when on. When off they sit at the
* centre tap rather than vdd. An off plate follows about 0.4 of the tank
* swing, and from vdd its drain-gate voltage would reach the device rating
* at 1.32 V.
xrp sp off vss rppd w=0.5u l=10u
xrn sn off vss rppd w=0.5u l=10u
.ends bank_switch

.subckt bank_driver code off bias vdd vss
* INVERTER
* The high side is the centre tap. The n-well stays at vdd.
xmp off code bias vdd sg13_lv_pmos w=1u l=0.13u
xmn off code vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends bank_driver
