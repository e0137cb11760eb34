vref_sh candidates, ss at 100 C and -40 C, 1.60 V, res and cap nominal

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss

* the window of each temperature, from the vref_sh table of the Design plan of the CSA (Shaper)
.control
set corner = ss
set temperatures = ( 100 -40 )
set warm_bottom = 0.896
set warm_top = 1.162
set cold_bottom = 0.843
set cold_top = 1.035
.endc

.include vref_sh_candidates_circuit.sp
.end
