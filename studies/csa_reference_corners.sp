vref_csa source of csa_reference at tt, 27 C, 1.60 V: level, filtered output and ripple before and after the filter

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../build/cells/csa_reference.spice
.param vdd=1.6

* DEVICE UNDER TEST
* the nbias diode stands for m8 of csa_amp, the same device at 2 uA
xref vref_csa nbias vdd vss csa_reference
xm8 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=8

* SOURCES
vdd vdd 0 dc {vdd} ac 1
vss vss 0 0
iref vdd nbias 2u

* ANALYSIS
.control
op
let level_v = v(xref.level)
let vref_v = v(vref_csa)
echo "level_v = $&level_v"
echo "vref_csa_v = $&vref_v"
ac lin 1 100k 100k
let before_db = db(v(xref.level))
let after_db = db(v(vref_csa))
echo "ripple_level_db = $&before_db"
echo "ripple_vref_csa_db = $&after_db"
.endc
.end
