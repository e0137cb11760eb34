shaper_reference at ss (ss devices at 100 C), res and cap nominal: level, filtered output, ripple and step

.control
set corner = ss
set supplies = ( 1.6 1.8 )
.endc

.param temp_c=100
.temp 100
.include shaper_reference_circuit.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.end
