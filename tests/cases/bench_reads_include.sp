Pulse bench that reads its sources from another file, a test input that the bench check must fail

* DEVICE UNDER TEST
xdut in csa_out out rst trim0 trim1 trim2 vref_csa vref_sh ibias vdd vss front

* SOURCES
.include sources.spice
.end
