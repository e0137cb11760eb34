vref_csa source of csa_reference at ff, -40 C, at 1.60 V and 1.95 V: level, copy, saturation margins and ripple

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp -40
.csparam vdd_second_v = 1.95
.include csa_reference_corners_circuit.sp
.end
