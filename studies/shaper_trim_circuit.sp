* front, its bench elements and the analysis shared by the shaper trim decks; not run by itself
.include ../build/cells/csa_amp.spice
.include ../build/cells/csa_fb.spice
.include ../build/cells/shaper.spice
.include ../build/cells/front.spice
* vref_csa and vref_sh at the design plan's nominal (estimates.vref_csa_v and estimates.vref_sh_v in
* design/sizes.json)
.param cdet=2p vref_csa=0.19 vref_sh=0.962 cinj=10f
* c_f of capacitors cd_fixed, cd_0, cd_1 and cd_2 in design/sizes.json, each the total of its part
.param cd_fixed=2.504p cd_0=0.2645p cd_1=0.52943p cd_2=1.0589p
.param cd_ratio_drawn={(cd_fixed + cd_0 + cd_1 + cd_2)/cd_fixed}
.csparam cd_ratio_drawn={cd_ratio_drawn}

* DEVICE UNDER TEST
xdut in csa_out out rst trim0 trim1 trim2 vref_csa vref_sh ibias vdd vss front

* BENCH ONLY
cdet in 0 {cdet}
* a falling step draws charge out of in
cinj step in {cinj}
vinj step 0 pulse(0 0 0.2u 10n 10n 1 2)

* SOURCES
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 2u
vrefcsa vref_csa 0 {vref_csa}
vrefsh vref_sh 0 {vref_sh}
vrst rst 0 pulse({vdd} 0 0.1u 10n 10n 1 2)
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0

* ANALYSIS
* Gear integration and start values as in the pulse bench of front.
.option method=gear noinit
.nodeset v(in)={vref_csa} v(csa_out)={vref_csa} v(out)={vref_sh} v(ibias)=0.69
.nodeset v(xdut.xamp.ntail)={vref_csa+1.05} v(xdut.xamp.n1)=0.63 v(xdut.xamp.nd)=0.63 v(xdut.xamp.pbias)={vdd-1.13}
.nodeset v(xdut.xfb.rmid)={vref_csa} v(xdut.xsh.nd)={vdd-1.0} v(xdut.xsh.n1)={vdd-1.0} v(xdut.xsh.ns)=0.32
.nodeset v(xdut.xsh.sd0)={vref_csa} v(xdut.xsh.sd1)={vref_csa} v(xdut.xsh.sd2)={vref_csa}
.nodeset v(xdut.xsh.sf0)={vref_sh} v(xdut.xsh.sf1)={vref_sh} v(xdut.xsh.sf2)={vref_sh}
.control
save out
let supply = @vdd[dc]
let t_inject = @vinj[pulse][2]
let t_edge = @vinj[pulse][3]
let t_middle = t_inject + t_edge/2
let drive = -10f/@cinj[capacitance]
let step_time = 20n
let stop_time = 3u

foreach code 0 7
  let level = floor($code/7)*supply
  alter vtrim0 dc = level
  alter vtrim1 dc = level
  alter vtrim2 dc = level

  * no charge, then 10 fC
  alter @vinj[pulse] = [ 0 0 $&t_inject $&t_edge $&t_edge 1 2 ]
  tran $&step_time $&stop_time
  set baseline = $curplot
  alter @vinj[pulse] = [ 0 $&drive $&t_inject $&t_edge $&t_edge 1 2 ]
  tran $&step_time $&stop_time

  * peak: least sample of the difference after the injection, then the vertex of a parabola through it and
  * its neighbours
  let excursion = (v(out) - interpolate({$baseline}.v(out))) * (time gt t_inject)
  let points = length(excursion)
  let least = vecmin(excursion)
  let at_least = excursion eq least
  let index = floor(mean(at_least*vector(points))/mean(at_least) + 0.5)
  if index >= points - 1
    echo "error: the peak of code $code lies at the end of the window"
    quit 1
  end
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
  let gain = -1000*peak/10
  let peaking = 1e6*(peak_time - t_middle)
  echo "gain_code{$code}_mv_fc = $&gain"
  echo "peaking_code{$code}_us = $&peaking"
  set peaking_code{$code} = "$&peaking"
  destroy $curplot
  destroy $baseline
end

let peaking_ratio = $peaking_code7/$peaking_code0
echo "peaking_ratio_7_to_0 = $&peaking_ratio"
echo "cd_ratio_drawn = $&const.cd_ratio_drawn"
.endc
