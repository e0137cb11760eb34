vref_sh candidates, tt at 27 C, 1.60 V, res and cap nominal

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* the window of each temperature, from the vref_sh table of the Design plan of the CSA (Shaper)
.control
set corner = tt
set temperatures = ( 27 )
set warm_bottom = 0.856
set warm_top = 1.109
.endc

.include vref_sh_candidates_circuit.sp
.end
