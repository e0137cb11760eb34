Pulse bench with a second csa_reference outside front on vref_csa, a test input that the bench check must fail

* DEVICE UNDER TEST
xdut in csa_out out rst trim0 trim1 trim2 vref_csa vref_sh ibias vdd vss front
xref vref_csa ibias vdd vss csa_reference

* SOURCES
vdd vdd 0 {vdd}
iref vdd ibias 2u
vrst rst 0 0

* ANALYSIS
.control
op
.endc
.end
