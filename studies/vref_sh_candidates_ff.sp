vref_sh candidates, ff at -40 C and 100 C, 1.60 V, res and cap nominal

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff

* the window of each temperature, from the vref_sh table of the Design plan of the CSA (Shaper)
.control
set corner = ff
set temperatures = ( -40 100 )
set warm_bottom = 0.901
set warm_top = 1.137
set cold_bottom = 0.821
set cold_top = 1.027
.endc

.include vref_sh_candidates_circuit.sp
.end
