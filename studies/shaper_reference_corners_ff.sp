shaper_reference at ff (ff devices at -40 C), res and cap nominal: level, filtered output, ripple and step

.control
set corner = ff
set supplies = ( 1.6 1.95 )
.endc

.param temp_c=-40
.temp -40
.include shaper_reference_circuit.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.end
