shaper_reference at tt (tt devices at 27 C), res and cap nominal: level, filtered output, ripple and step

.control
set corner = tt
set supplies = ( 1.6 1.8 )
.endc

.param temp_c=27
.temp 27
.include shaper_reference_circuit.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.end
