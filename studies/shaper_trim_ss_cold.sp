Shaper trim codes 0 and 7 at ss, -40 C, 1.60 V: 10 fC gain and peaking time of front against the drawn Cd ratio

* The kit's ss section has nominal res and cap.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vdd=1.6
.include shaper_trim_circuit.sp
.end
