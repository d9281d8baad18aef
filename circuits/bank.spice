* Cunris 3-bit switched capacitor bank
.subckt bank tp tn code0 code1 code2 vdd vss
* DRIVERS
xd0 code0 off0 vdd vss bank_driver
xd1 code1 off1 vdd vss bank_driver
xd2 code2 off2 vdd vss bank_driver

* BINARY UNITS
* Each weight is made of repeated identical units, so the ratio holds at
* every corner and a miscounted unit shows as a wrong code step.
xu0 tp tn code0 off0 vss bank_unit
xu1a tp tn code1 off1 vss bank_unit
xu1b tp tn code1 off1 vss bank_unit
xu2a tp tn code2 off2 vss bank_unit
xu2b tp tn code2 off2 vss bank_unit
xu2c tp tn code2 off2 vss bank_unit
xu2d tp tn code2 off2 vss bank_unit
.ends bank

.subckt bank_unit tp tn on off vss
* CAPACITORS
* 1.95u square is 5.7 fF, so one unit switches 3.2 fF per side at tt, about
* 1 GHz of the tank.
xcp tp sp cap_cmim w=1.95u l=1.95u
xcn tn sn cap_cmim w=1.95u l=1.95u

* SWITCH
* 8u gives an on-state Q of 10 at tt. A wider switch raises Q but adds
* off-state junction capacitance, which narrows the code step.
xsw sp on sn vss sg13_lv_nmos w=8u l=0.13u ng=8

* PULLS
* 5 kohm to the inverted code grounds both plates when on and lifts them to
* vdd when off, which reverse biases the junctions and lowers Coff.
xrp sp off vss rppd w=0.5u l=10u
xrn sn off vss rppd w=0.5u l=10u
.ends bank_unit

.subckt bank_driver code off vdd vss
* INVERTER
xmp off code vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn off code vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends bank_driver
