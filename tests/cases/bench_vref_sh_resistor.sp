Supply bench with vref_sh pulled through a resistor, a test input that the bench check must fail

* DEVICE UNDER TEST
xdut in csa_out out rst trim0 trim1 trim2 vref_csa vref_sh ibias vdd vss front

* BENCH ONLY
ldc csa_out in 1e9
* the resistor's second node is on a continuation line
rhold hold
+ vref_sh 10k

* SOURCES
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 2u
vhold hold 0 0.962
vrst rst 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0

* ANALYSIS
.control
op
.endc
.end
