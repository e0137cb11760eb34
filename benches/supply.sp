Quiescent supply current of front, reset open, no hit, trim code 0

* DEVICE UNDER TEST
xdut in csa_out out rst trim0 trim1 trim2 vref_csa vref_sh ibias vdd_front vss front

* BENCH ONLY
* DC path with no drop; without it in settles near 0.1 V, csa_out rails and the second stage turns off
ldc csa_out in 1e9
* reads the current of front's own supply pin
vfront vdd vdd_front 0

* SOURCES
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 2u
vrst rst 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0

* ANALYSIS
.nodeset v(in)=0.19 v(csa_out)=0.19 v(out)=0.962 v(ibias)=0.69 v(vref_csa)=0.19 v(vref_sh)=0.962
.nodeset v(xdut.xamp.ntail)=1.24 v(xdut.xamp.n1)=0.63 v(xdut.xamp.nd)=0.63 v(xdut.xamp.pbias)={vdd-1.13}
.nodeset v(xdut.xamp.pgate)={vdd-1.13} v(xdut.xref.level)=0.19 v(xdut.xshref.level)=0.962
.nodeset v(xdut.xfb.rmid)=0.19 v(xdut.xsh.nd)={vdd-1.0} v(xdut.xsh.n1)={vdd-1.0} v(xdut.xsh.ns)=0.32
.nodeset v(xdut.xsh.sd0)=0.19 v(xdut.xsh.sd1)=0.19 v(xdut.xsh.sd2)=0.19
.nodeset v(xdut.xsh.sf0)=0.962 v(xdut.xsh.sf1)=0.962 v(xdut.xsh.sf2)=0.962
.control
op

* iref hangs on the vdd node, so the current of vdd already holds the 2 uA into ibias, which is not added
* again
let idd = -1e6*i(vdd)
let idd_front = 1e6*i(vfront)
let ibias_current = idd - idd_front
let csa_out = v(csa_out)
let csa_out_minus_in = v(csa_out) - v(in)
let vref_csa_level = v(vref_csa)
let vref_sh_level = v(vref_sh)
echo "idd_ua = $&idd"
echo "idd_front_ua = $&idd_front"
echo "ibias_ua = $&ibias_current"
echo "csa_out = $&csa_out"
echo "csa_out_minus_in = $&csa_out_minus_in"
echo "vref_csa_v = $&vref_csa_level"
echo "vref_sh_v = $&vref_sh_level"
* the run's CPU time for the CI log
rusage time
.endc
.end
