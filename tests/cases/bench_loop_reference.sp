Loop bench with its reference cell alone on vref_csa, a test input that the bench check must pass

* DEVICE UNDER TEST
xamp in vref_csa amp_out ibias vdd vss csa_amp
xfb in csa_out rst vss csa_fb
xref vref_csa ibias vdd vss csa_reference

* BENCH ONLY
ldc csa_out in 1e9

* SOURCES
vdd vdd 0 {vdd}
iref vdd ibias 2u
vrst rst 0 0

* ANALYSIS
.control
* the control block may read the pin
let held = v(vref_csa)
echo "vref_csa_v = $&held"
.endc
.end
