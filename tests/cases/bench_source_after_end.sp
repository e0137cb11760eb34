Pulse bench with a source after its .end, a test input that the bench check must pass

* DEVICE UNDER TEST
xdut in csa_out out rst trim0 trim1 trim2 vref_csa vref_sh ibias vdd vss front

* SOURCES
vdd vdd 0 {vdd}
iref vdd ibias 2u
.end
vrefcsa vref_csa 0 0.19
