* string_stack.sp    Mirror-unit strings of 1, 2 and 4 units at one bias
* ==============================================================================
* Run from the project's root: ngspice -b doc/studies/string_stack.sp
* Every string has its wells on VDD, as MB and the mirror reference have.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/mirror_unit.spice
.temp 27

Vdd vdd 0 0.6
Vg  g   0 0.305

* strings from VDD, each drain held at a V_SD of 0.13 V
X1  d1 g vdd vdd mirror_unit
X2a n2 g vdd vdd mirror_unit
X2b d2 g n2  vdd mirror_unit
X4a m1 g vdd vdd mirror_unit
X4b m2 g m1  vdd mirror_unit
X4c m3 g m2  vdd mirror_unit
X4d d4 g m3  vdd mirror_unit
Vd1 d1 0 0.47
Vd2 d2 0 0.47
Vd4 d4 0 0.47

.control
set num_threads=1
op
let one_over_two = i(vd1) / i(vd2)
let two_over_four = i(vd2) / i(vd4)
print one_over_two two_over_four
.endc
.end
