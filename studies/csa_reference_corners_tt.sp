vref_csa source of csa_reference at tt, 27 C, at 1.60 V and 1.80 V: level, copy, saturation margins and ripple

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.csparam vdd_second_v = 1.8
.include csa_reference_corners_circuit.sp
.end
