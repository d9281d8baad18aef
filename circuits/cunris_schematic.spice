* Cunris with the core on its schematic
* The extracted core takes the name core at the top level. The files are
* included inside this subcircuit, so its cunris sees the schematic core
* first and the top-level netlist is not copied.
.subckt cunris_schematic vdd vss vtune iref code0 code1 code2 lop lon
.include coils.spice
.include core.spice
.include cunris.spice
xtop vdd vss vtune iref code0 code1 code2 lop lon cunris
.ends cunris_schematic
