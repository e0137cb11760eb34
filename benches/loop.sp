CSA feedback loop, Tian probe at the joint between csa_amp and csa_fb

.param cdet=2p

* DEVICE UNDER TEST
xamp in vref_csa amp_out ibias vdd vss csa_amp
xfb in csa_out rst vss csa_fb
xref vref_csa ibias vdd vss csa_reference

* PROBE
vprobe amp_out csa_out dc 0 ac 1
iprobe 0 amp_out dc 0 ac 0

* BENCH ONLY
cdet in 0 {cdet}
* DC path with no drop and no noise; resonates with Cf near 16 Hz
ldc csa_out in 1e9

* SOURCES
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 2u
vrst rst 0 0

* ANALYSIS
* A start near the solution lets Newton converge without gmin stepping, whose excursions overflow the
* xhigh_po body expression in some mismatch samples with the reset closed.
.nodeset v(in)=0.19 v(csa_out)=0.19 v(amp_out)=0.19 v(xfb.rmid)=0.19
.nodeset v(xamp.ntail)=1.19 v(xamp.n1)=0.75 v(xamp.nd)=0.75 v(xamp.pbias)={vdd-1.1} v(ibias)=0.75
.nodeset v(xamp.pgate)={vdd-1.1} v(vref_csa)=0.19 v(xref.level)=0.19
.control
* reset open
op
let csa_out = v(csa_out)
let csa_out_minus_in = v(csa_out) - v(in)
let supply = v(vdd)
echo "csa_out = $&csa_out"
echo "csa_out_minus_in = $&csa_out_minus_in"
set supply_v = $&supply

ac dec 40 100 1g
set voltage_run = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 100 1g
let v1 = {$voltage_run}.v(amp_out)
let i1 = {$voltage_run}.i(vprobe)
let t = -1/(1 - 1/(2*(i1*v(amp_out) - v1*i(vprobe)) + v1 + i(vprobe)))
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc when tmag=1 fall=last
meas ac phase_at_fc find tph at=fc
let pm = 180 + phase_at_fc
echo "loop_bandwidth_hz = $&fc"
echo "pm_deg = $&pm"

* reset closed
alter vrst dc = $supply_v
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
op
let csa_out_reset = v(csa_out)
echo "csa_out_reset = $&csa_out_reset"
ac dec 40 100 1g
set voltage_run = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 100 1g
let v1 = {$voltage_run}.v(amp_out)
let i1 = {$voltage_run}.i(vprobe)
let t = -1/(1 - 1/(2*(i1*v(amp_out) - v1*i(vprobe)) + v1 + i(vprobe)))
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc_reset when tmag=1 fall=last
meas ac phase_at_fc_reset find tph at=fc_reset
let pm_reset = 180 + phase_at_fc_reset
echo "loop_bandwidth_reset_hz = $&fc_reset"
echo "pm_reset_deg = $&pm_reset"
* the run's CPU time for the CI log
rusage time
.endc
.end
