Pulse bench with a controlled source that reads vref_sh, a test input that the bench check must fail

* DEVICE UNDER TEST
xdut in csa_out out rst trim0 trim1 trim2 vref_csa vref_sh ibias vdd vss front

* BENCH ONLY
ecopy copy 0 vref_sh 0 1
rcopy copy 0 1meg

* SOURCES
vdd vdd 0 {vdd}
iref vdd ibias 2u
vrst rst 0 0

* ANALYSIS
.control
op
.endc
.end
