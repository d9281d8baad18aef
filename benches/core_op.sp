Cunris core operating point: supply current and centre tap before the oscillation starts
.include benches/fixture.spice

* SUPPLIES
vdd vdd 0 dc {vdd}
vsoc vsoc 0 dc {vdd}
xref irefsoc vsoc 0 soc_iref start=100u
viref irefsoc iref dc 0

* CONTROLS
xc0 code0 vdd 0 code_bit
xc1 code1 vdd 0 code_bit
xc2 code2 0 0 code_bit
vset vset 0 dc 0.6
xtune vtune vset 0 tune_source

* CORE AND COILS
xdut tp tn gp gn ct vtune iref code0 code1 code2 vbb vdd 0 core
xl tp tn ct coil_tank
xlgp tn gp coil_lg lg=20p
xlgn tp gn coil_lg lg=20p

.control
op
let i_supply_ma = -i(vdd) * 1e3
let ct_v = v(ct)
let iref_v = v(iref)
echo "i_supply_ma = $&i_supply_ma"
echo "ct_v = $&ct_v"
echo "iref_v = $&iref_v"
.endc
.end
