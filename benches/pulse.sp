Charge pulse response of front: gain, peaking time and nonlinearity with the trim code of a production test

.param cdet=2p
.param cinj=10f t_release=0.1u t_inject=0.2u

* DEVICE UNDER TEST
xdut in csa_out out rst trim0 trim1 trim2 vref_csa vref_sh ibias vdd vss front

* BENCH ONLY
cdet in 0 {cdet}
* charge step, altered for each charge; a falling step draws charge out of in
cinj step in {cinj}
vinj step 0 pulse(0 0 {t_inject} 10n 10n 1 2)

* SOURCES
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 2u
vrst rst 0 pulse({vdd} 0 {t_release} 10n 10n 1 2)
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0

* ANALYSIS
* Gear integration: the trapezoidal rule rings at out, sample to sample, after the shaper reset opens.
.option method=gear noinit
* A start near the solution keeps Newton out of the excursions that overflow the xhigh_po body expression
* (one ss and one ff sample with fewer start values) and spares the gmin stepping, about 0.5 s an operating
* point. The trim segments start at their switched-on levels, also for codes that leave them open.
* Inner nets are named as in the schematic; ngspice stops with a syntax error on a start value given as an
* expression for a net that does not exist.
.nodeset v(in)=0.19 v(csa_out)=0.19 v(out)=0.962 v(ibias)=0.69 v(vref_csa)=0.19 v(vref_sh)=0.962
.nodeset v(xdut.xamp.ntail)=1.24 v(xdut.xamp.n1)=0.63 v(xdut.xamp.nd)=0.63 v(xdut.xamp.pbias)={vdd-1.13}
.nodeset v(xdut.xamp.pgate)={vdd-1.13} v(xdut.xref.level)=0.19 v(xdut.xshref.level)=0.962
.nodeset v(xdut.xfb.rmid)=0.19 v(xdut.xsh.nd)={vdd-1.0} v(xdut.xsh.n1)={vdd-1.0} v(xdut.xsh.ns)=0.32
.nodeset v(xdut.xsh.sd0)=0.19 v(xdut.xsh.sd1)=0.19 v(xdut.xsh.sd2)=0.19
.nodeset v(xdut.xsh.sf0)=0.962 v(xdut.xsh.sf1)=0.962 v(xdut.xsh.sf2)=0.962
.control
save out csa_out vref_csa vref_sh
set corner_temp = $temp
let supply = @vdd[dc]
let charge_step = @cinj[capacitance]
let t_inject = @vinj[pulse][2]
let t_edge = @vinj[pulse][3]
let t_middle = t_inject + t_edge/2
let target = 1u
* With a 40 ns step Newton settled at ff on a state with out above vdd during the CSA's overshoot at 50 fC.
let step_time = 20n
let search_stop = t_inject + 1.4u
let measure_stop = 2u

* TRIM SEARCH
* Successive approximation at 27 C keeps the highest code whose peak comes at or before the target.
* The code above it is then always the last one rejected, so both neighbours are measured.
option temp=27
let drive = -10f/charge_step
set code = 0
set weight = 4
set below = -1
set above = -1
set searching = 1
while $searching > 0
  let trial = $code + $weight
  let bit2 = floor(trial/4)
  let bit1 = floor((trial - 4*bit2)/2)
  let bit0 = trial - 4*bit2 - 2*bit1
  let level = bit0*supply
  alter vtrim0 dc = level
  let level = bit1*supply
  alter vtrim1 dc = level
  let level = bit2*supply
  alter vtrim2 dc = level
  set trial = "$&trial"

  * Each code gets its own run without charge: on the extracted front the release of the reset leaves
  * out moving by about 2 mV/us at the peak, which moved the peaking time by 20 ns.
  alter @vinj[pulse] = [ 0 0 $&t_inject $&t_edge $&t_edge 1 2 ]
  tran $&step_time $&search_stop
  set search_baseline = $curplot
  alter @vinj[pulse] = [ 0 $&drive $&t_inject $&t_edge $&t_edge 1 2 ]
  tran $&step_time $&search_stop

  * peak: least sample of the difference after the injection, then the vertex of a parabola through it and
  * its neighbours
  let excursion = (v(out) - interpolate({$search_baseline}.v(out))) * (time gt t_inject)
  let points = length(excursion)
  let least = vecmin(excursion)
  let at_least = excursion eq least
  let index = floor(mean(at_least*vector(points))/mean(at_least) + 0.5)
  * a peak past the window's end counts as at its end
  let peak_time = time[points-1]
  if index < points - 1
    let t0 = time[index-1]
    let t1 = time[index]
    let t2 = time[index+1]
    let y0 = excursion[index-1]
    let y1 = excursion[index]
    let y2 = excursion[index+1]
    let slope01 = (y1 - y0)/(t1 - t0)
    let curvature = ((y2 - y1)/(t2 - t1) - slope01)/(t2 - t0)
    let peak_time = (t0 + t1)/2 - slope01/(2*curvature)
  end
  let peaking = peak_time - t_middle
  if peaking <= target
    set code = $trial
    set below = "$&peaking"
  else
    set above = "$&peaking"
  end
  destroy $curplot
  destroy $search_baseline

  if $weight >= 1
    let weight = floor($weight/2)
    set weight = "$&weight"
  end
  if $weight < 1
    * every trial rejected: code 0 itself is tried once
    set searching = 0
    if $below < 0
      if $trial > 0
        set code = 0
        set searching = 1
      end
    end
  end
end
set chosen = $below
if $below < 0
  set code = 0
  set chosen = $above
else
  if $above > 0
    let above_distance = $above - target
    let below_distance = target - $below
    if above_distance < below_distance
      let code = $code + 1
      set code = "$&code"
      set chosen = $above
    end
  end
end
let at_end = ($code eq 0) or ($code eq 7)
let trim_peaking = 1e6*$chosen
echo "trim_code = $code"
echo "trim_at_end = $&at_end"
echo "trim_peaking_us = $&trim_peaking"

* MEASUREMENT
option temp=$corner_temp
let bit2 = floor($code/4)
let bit1 = floor(($code - 4*bit2)/2)
let bit0 = $code - 4*bit2 - 2*bit1
let level = bit0*supply
alter vtrim0 dc = level
let level = bit1*supply
alter vtrim1 dc = level
let level = bit2*supply
alter vtrim2 dc = level

* no charge
alter @vinj[pulse] = [ 0 0 $&t_inject $&t_edge $&t_edge 1 2 ]
tran $&step_time $&measure_stop
set baseline = $curplot
let inject_index = floor(mean(time le t_inject)*length(time) - 0.5)
let baseline_v = v(out)[inject_index]
let csa_out_reset = v(csa_out)[inject_index]
let drift = (v(out) - baseline_v) * (time ge t_inject)
let drift_high = vecmax(drift)
let drift_low = vecmin(drift)
let baseline_drift_mv = 1000*drift_high
if drift_high < -drift_low
  let baseline_drift_mv = 1000*drift_low
end
let low = vecmin(v(csa_out))
let high = vecmax(v(csa_out))
set csa_out_low = "$&low"
set csa_out_high = "$&high"
echo "baseline_v = $&baseline_v"
echo "baseline_drift_mv = $&baseline_drift_mv"
echo "csa_out_after_reset_v = $&csa_out_reset"
let vref_csa_level = v(vref_csa)[inject_index]
let vref_sh_level = v(vref_sh)[inject_index]
echo "vref_csa_v = $&vref_csa_level"
echo "vref_sh_v = $&vref_sh_level"

* charges
foreach charge 5 10 20 30 40 50
  let drive = -$charge*1f/charge_step
  alter @vinj[pulse] = [ 0 $&drive $&t_inject $&t_edge $&t_edge 1 2 ]
  tran $&step_time $&measure_stop
  let low = vecmin(v(csa_out))
  let high = vecmax(v(csa_out))
  if low < $csa_out_low
    set csa_out_low = "$&low"
  end
  if high > $csa_out_high
    set csa_out_high = "$&high"
  end

  * peak as in the search, on the difference from the run without charge
  let excursion = (v(out) - interpolate({$baseline}.v(out))) * (time gt t_inject)
  let points = length(excursion)
  let least = vecmin(excursion)
  let at_least = excursion eq least
  let index = floor(mean(at_least*vector(points))/mean(at_least) + 0.5)
  let t0 = time[index-1]
  let t1 = time[index]
  let t2 = time[index+1]
  let y0 = excursion[index-1]
  let y1 = excursion[index]
  let y2 = excursion[index+1]
  let slope01 = (y1 - y0)/(t1 - t0)
  let curvature = ((y2 - y1)/(t2 - t1) - slope01)/(t2 - t0)
  let peak_time = (t0 + t1)/2 - slope01/(2*curvature)
  let peak = y0 + slope01*(peak_time - t0) + curvature*(peak_time - t0)*(peak_time - t1)
  let peak_mv = -1000*peak
  echo "peak_{$charge}fc_mv = $&peak_mv"

  * the difference at 50 fC, for the post script's ringing figure
  if $charge = 50
    set wr_singlescale
    set wr_vecnames
    wrdata pulse_50fc.txt excursion
  end

  if $charge = 10
    let gain = peak_mv/10
    let peaking = 1e6*(peak_time - t_middle)
    set gain_mv_fc = "$&gain"
    set peaking_us = "$&peaking"
  end
  destroy $curplot
end
echo "gain_mv_fc = $gain_mv_fc"
echo "peaking_us = $peaking_us"
echo "csa_out_min_v = $csa_out_low"
echo "csa_out_max_v = $csa_out_high"
* the run's CPU time for the CI log
rusage time
.endc
.end
