Shaper trim codes 0 and 7 at tt, 27 C, 1.80 V: 10 fC gain and peaking time of front against the drawn Cd ratio

* The kit's tt section has nominal res and cap.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include shaper_trim_circuit.sp
.end
