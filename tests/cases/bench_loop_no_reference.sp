Loop bench with csa_amp and no reference cell on vref_csa, a test input that the bench check must fail

* DEVICE UNDER TEST
xamp in vref_csa amp_out ibias vdd vss csa_amp
xfb in csa_out rst vss csa_fb

* SOURCES
vdd vdd 0 {vdd}
iref vdd ibias 2u
vrst rst 0 0

* ANALYSIS
.control
op
.endc
.end
