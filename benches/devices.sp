Cunris tank devices: varactor and bank LSB unit at 61 GHz in the differential mode
.include benches/fixture.spice

* SUPPLIES
* The centre tap is held at the tank's DC, which sets both the varactor
* gates and the off-state plates of the bank.
vdd vdd 0 dc {vdd}
vct ct 0 dc 0.9

* VARACTOR AT VTUNE 0, 0.6 AND 1.2 V
vp0 tp0 0 dc 0.9 ac 1
vn0 tn0 0 dc 0.9 ac 1 180
vt0 vtune0 0 dc 0
xvar0 tp0 tn0 vtune0 0 varactor

vp1 tp1 0 dc 0.9 ac 1
vn1 tn1 0 dc 0.9 ac 1 180
vt1 vtune1 0 dc 0.6
xvar1 tp1 tn1 vtune1 0 varactor

vp2 tp2 0 dc 0.9 ac 1
vn2 tn2 0 dc 0.9 ac 1 180
vt2 vtune2 0 dc 1.2
xvar2 tp2 tn2 vtune2 0 varactor

* BANK AT CODES 0 AND 1
* The seven units are identical, so code 0 gives seven off units and code 1
* swaps one of them for an on unit.
vpc0 bp0 0 dc 0.9 ac 1
vnc0 bn0 0 dc 0.9 ac 1 180
xa0 a0 0 0 code_bit
xa1 a1 0 0 code_bit
xa2 a2 0 0 code_bit
xbank0 bp0 bn0 a0 a1 a2 ct vdd 0 bank

vpc1 bp1 0 dc 0.9 ac 1
vnc1 bn1 0 dc 0.9 ac 1 180
xb0 b0 vdd 0 code_bit
xb1 b1 0 0 code_bit
xb2 b2 0 0 code_bit
xbank1 bp1 bn1 b0 b1 b2 ct vdd 0 bank

.control
ac lin 1 61g 61g
let w = 2*pi*61e9

* VARACTOR
* Each source drives one side, so its current over its 1 V is that side's
* admittance in the differential mode.
let y = -i(vp0)
let c = imag(y)/w*1e15
let q = imag(y)/real(y)
echo "var_c_ff_v0 = $&c"
echo "var_q_v0 = $&q"

let y = -i(vp1)
let c = imag(y)/w*1e15
let q = imag(y)/real(y)
echo "var_c_ff_v0p6 = $&c"
echo "var_q_v0p6 = $&q"

let y = -i(vp2)
let c = imag(y)/w*1e15
let q = imag(y)/real(y)
echo "var_c_ff_v1p2 = $&c"
echo "var_q_v1p2 = $&q"

* LSB UNIT
let yoff = -i(vpc0)/7
let yon = -i(vpc1) - 6*yoff
let con = imag(yon)/w*1e15
let coff = imag(yoff)/w*1e15
let q = imag(yon)/real(yon)
echo "bank_con_ff = $&con"
echo "bank_q_on = $&q"
let q = imag(yoff)/real(yoff)
echo "bank_coff_ff = $&coff"
echo "bank_q_off = $&q"
let step = con - coff
echo "bank_step_ff = $&step"
.endc
.end
