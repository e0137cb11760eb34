* included by the vref_sh_candidates decks, not a deck of its own

.param vdd=1.6 ibias=2u temp_c=27
.param tc1=-2.47e-3 tc2=2.7e-6 tnom_c=25
.param tcf={1 + tc1*(temp_c - tnom_c) + tc2*(temp_c - tnom_c)**2}
* ngspice gives the kit's xhigh_po body (a behavioural resistor) no temperature factor, so each body
* length is scaled by the model card's factor; the body is 7374 ohm per um of a 0.35 um segment at 2000 ohm/sq
.func body_l(r) {0.0592 + r/7374*tcf}

.param ir_r=481k
.param vgs_ratio_r1=690k vgs_ratio_r2=272k
.param vgs_ptat_r5=35k vgs_ptat_r6=160k veb_ptat_r7=123k
.param ztc_ratio_r1=860k ztc_ratio_r2=117k
.param bandgap_r1=150k bandgap_r4=1140k bandgap_r3=1044k

* DEVICE UNDER TEST
* the channel's reference diode (m8 of csa_amp); every candidate sinks a copy of it
xdiode ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=8

* (a) ir: 2 uA copy into one xhigh_po resistor
xir_sink ir_pbias ibias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=8
xir_pdiode ir_pbias ir_pbias supply_ir supply_ir sky130_fd_pr__pfet_01v8 w=20 l=4
xir_source level_ir ir_pbias supply_ir supply_ir sky130_fd_pr__pfet_01v8 w=20 l=4
xir_r level_ir 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={body_l(ir_r)}

* (b) vgs_ratio: VGS of an nfet at the m8 density times (1 + R2/R1); VGS/R1 flows on through R2
xvr_sink vr_pbias ibias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=8
xvr_pdiode vr_pbias vr_pbias supply_vgs_ratio supply_vgs_ratio sky130_fd_pr__pfet_01v8 w=20 l=4
xvr_source1 vr_drain vr_pbias supply_vgs_ratio supply_vgs_ratio sky130_fd_pr__pfet_01v8 w=20 l=4
xvr_source2 level_vgs_ratio vr_pbias supply_vgs_ratio supply_vgs_ratio sky130_fd_pr__pfet_01v8 w=20 l=4
xvr_m1 vr_drain vr_gate 0 0 sky130_fd_pr__nfet_01v8 w=5 l=8
xvr_follower 0 vr_drain level_vgs_ratio level_vgs_ratio sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5
xvr_r2 level_vgs_ratio vr_gate 0 sky130_fd_pr__res_xhigh_po_0p35 l={body_l(vgs_ratio_r2)}
xvr_r1 vr_gate 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={body_l(vgs_ratio_r1)}

* (c) vgs_ptat: VGS of m9 plus R6 times a delta-VGS current (m5 against eight m6 fingers at one copy)
xvp_sink vp_pbias ibias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=8
xvp_pdiode vp_pbias vp_pbias supply_vgs_ptat supply_vgs_ptat sky130_fd_pr__pfet_01v8 w=20 l=4
xvp_source vp_gate vp_pbias supply_vgs_ptat supply_vgs_ptat sky130_fd_pr__pfet_01v8 w=20 l=4
xvp_m5 vp_gate vp_gate 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2
xvp_m6_0 vp_fold vp_gate vp_source 0 sky130_fd_pr__nfet_01v8 w=5 l=2
xvp_m6_1 vp_fold vp_gate vp_source 0 sky130_fd_pr__nfet_01v8 w=5 l=2
xvp_m6_2 vp_fold vp_gate vp_source 0 sky130_fd_pr__nfet_01v8 w=5 l=2
xvp_m6_3 vp_fold vp_gate vp_source 0 sky130_fd_pr__nfet_01v8 w=5 l=2
xvp_m6_4 vp_fold vp_gate vp_source 0 sky130_fd_pr__nfet_01v8 w=5 l=2
xvp_m6_5 vp_fold vp_gate vp_source 0 sky130_fd_pr__nfet_01v8 w=5 l=2
xvp_m6_6 vp_fold vp_gate vp_source 0 sky130_fd_pr__nfet_01v8 w=5 l=2
xvp_m6_7 vp_fold vp_gate vp_source 0 sky130_fd_pr__nfet_01v8 w=5 l=2
xvp_r5 vp_source 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={body_l(vgs_ptat_r5)}
xvp_pdiode2 vp_fold vp_fold supply_vgs_ptat supply_vgs_ptat sky130_fd_pr__pfet_01v8 w=20 l=4
xvp_source2 level_vgs_ptat vp_fold supply_vgs_ptat supply_vgs_ptat sky130_fd_pr__pfet_01v8 w=20 l=4
xvp_r6 level_vgs_ptat vp_m9 0 sky130_fd_pr__res_xhigh_po_0p35 l={body_l(vgs_ptat_r6)}
xvp_m9 vp_m9 vp_m9 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2

* (c') veb_ptat: the kit's pnp VEB plus R7 times the same delta-VGS current, copied from vgs_ptat's core
xvb_source level_veb_ptat vp_fold supply_veb_ptat supply_veb_ptat sky130_fd_pr__pfet_01v8 w=20 l=4
xvb_r7 level_veb_ptat vb_emitter 0 sky130_fd_pr__res_xhigh_po_0p35 l={body_l(veb_ptat_r7)}
xvb_q 0 0 vb_emitter sky130_fd_pr__pnp_05v5_W3p40L3p40

* (d) ztc_ratio: as vgs_ratio with m1 at the nfet's zero-temperature-coefficient density (0.25 uA per finger)
xzr_sink zr_pbias ibias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=8
xzr_pdiode zr_pbias zr_pbias supply_ztc_ratio supply_ztc_ratio sky130_fd_pr__pfet_01v8 w=20 l=4
xzr_source1 zr_drain zr_pbias supply_ztc_ratio supply_ztc_ratio sky130_fd_pr__pfet_01v8 w=20 l=4
xzr_source2 level_ztc_ratio zr_pbias supply_ztc_ratio supply_ztc_ratio sky130_fd_pr__pfet_01v8 w=20 l=4
* w = 0.5 um: the kit's 0.42 um by 20 um nfet gives a singular matrix at VDS = 0 in ss at 100 C
xzr_m1_0 zr_drain zr_gate 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20
xzr_m1_1 zr_drain zr_gate 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20
xzr_m1_2 zr_drain zr_gate 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20
xzr_m1_3 zr_drain zr_gate 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20
xzr_m1_4 zr_drain zr_gate 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20
xzr_m1_5 zr_drain zr_gate 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20
xzr_m1_6 zr_drain zr_gate 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20
xzr_m1_7 zr_drain zr_gate 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20
xzr_follower 0 zr_drain level_ztc_ratio level_ztc_ratio sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5
xzr_r2 level_ztc_ratio zr_gate 0 sky130_fd_pr__res_xhigh_po_0p35 l={body_l(ztc_ratio_r2)}
xzr_r1 zr_gate 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={body_l(ztc_ratio_r1)}

* (e) bandgap: R3 (VEB/R4 + delta VEB/R1), self-biased, the nfet pair holding bg_emitter and bg_top equal
xbg_p1 bg_diode bg_pbias supply_bandgap supply_bandgap sky130_fd_pr__pfet_01v8_lvt w=80 l=4
xbg_p2 bg_pbias bg_pbias supply_bandgap supply_bandgap sky130_fd_pr__pfet_01v8_lvt w=80 l=4
xbg_p3 level_bandgap bg_pbias supply_bandgap supply_bandgap sky130_fd_pr__pfet_01v8_lvt w=80 l=4
xbg_n1 bg_diode bg_diode bg_emitter 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=8
xbg_n2 bg_pbias bg_diode bg_top 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=8
xbg_q1 0 0 bg_emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xbg_q2_0 0 0 bg_emitter8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xbg_q2_1 0 0 bg_emitter8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xbg_q2_2 0 0 bg_emitter8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xbg_q2_3 0 0 bg_emitter8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xbg_q2_4 0 0 bg_emitter8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xbg_q2_5 0 0 bg_emitter8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xbg_q2_6 0 0 bg_emitter8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xbg_q2_7 0 0 bg_emitter8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xbg_r1 bg_top bg_emitter8 0 sky130_fd_pr__res_xhigh_po_0p35 l={body_l(bandgap_r1)}
xbg_r4a bg_emitter 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={body_l(bandgap_r4)}
xbg_r4b bg_top 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={body_l(bandgap_r4)}
xbg_r3 level_bandgap 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={body_l(bandgap_r3)}
* start-up: pulls bg_pbias down while level_bandgap is low, from a 1/100 copy of the reference
xbg_start bg_pbias bg_kick 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1
xbg_kick_sink bg_kick_pbias ibias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
xbg_kick_pdiode bg_kick_pbias bg_kick_pbias supply_bandgap supply_bandgap sky130_fd_pr__pfet_01v8 w=20 l=4
xbg_kick_up bg_kick bg_kick_pbias supply_bandgap supply_bandgap sky130_fd_pr__pfet_01v8 w=1 l=4
xbg_kick_down bg_kick level_bandgap 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
.nodeset v(bg_pbias)=1.0 v(bg_diode)=1.3 v(bg_emitter)=0.7 v(bg_top)=0.7

* 100 kohm of xhigh_po, nominal at 25 C, to show the sheet and temperature factor in use
xprobe_r probe 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={body_l(100k)}

* SOURCES
vdd vdd 0 dc {vdd} ac 1
vsupply_ir vdd supply_ir 0
vsupply_vgs_ratio vdd supply_vgs_ratio 0
vsupply_vgs_ptat vdd supply_vgs_ptat 0
vsupply_veb_ptat vdd supply_veb_ptat 0
vsupply_ztc_ratio vdd supply_ztc_ratio 0
vsupply_bandgap vdd supply_bandgap 0
iref 0 ibias {ibias}
vprobe probe 0 0.5

* ANALYSIS
* the deck sets corner, temperatures and the window of each temperature before this block
.control
set candidates = ( ir vgs_ratio vgs_ptat veb_ptat ztc_ratio bandgap )
set window_bottom = 0.901
set window_top = 1.027
set ibias_plots = ( )

foreach t $temperatures
  alterparam temp_c = $t
  reset
  set temp = $t
  if $t < 0
    let magnitude = abs($t)
    set tag = {$corner}_minus$&magnitude
    set tag = {$tag}c
    set corner_bottom = $cold_bottom
    set corner_top = $cold_top
  else
    set tag = {$corner}_{$t}c
    set corner_bottom = $warm_bottom
    set corner_top = $warm_top
  end

  op
  let probe_kohm = -0.5/i(vprobe)/1e3
  let delta_veb_mv = (v(bg_top) - v(bg_emitter8))*1e3
  echo "xhigh_100k_{$tag}_kohm = $&probe_kohm"
  echo "bandgap_{$tag}_delta_veb_mv = $&delta_veb_mv"
  foreach name $candidates
    let idd_ua = i(vsupply_{$name})*1e6
    echo "{$name}_{$tag}_idd_ua = $&idd_ua"
  end

  * reference current -5 %, 0 and +5 %
  dc iref 1.9u 2.1u 0.1u
  set ibias_plots = ( $ibias_plots $curplot )
  foreach name $candidates
    let level = v(level_{$name})
    let low = level[0]
    let nominal = level[1]
    let high = level[2]
    echo "{$name}_{$tag}_ibias_low_v = $&low"
    echo "{$name}_{$tag}_ibias_nominal_v = $&nominal"
    echo "{$name}_{$tag}_ibias_high_v = $&high"
    let inside = (vecmin(level) ge $corner_bottom) and (vecmax(level) le $corner_top)
    echo "{$name}_{$tag}_fits_corner_window = $&inside"
  end

  * supply from 1.60 V to 1.95 V
  dc vdd 1.6 1.95 0.35
  foreach name $candidates
    let level = v(level_{$name})
    let change_mv = (level[1] - level[0])*1e3
    echo "{$name}_{$tag}_supply_change_mv = $&change_mv"
  end

  * 1 V of ripple on vdd at 100 kHz
  ac lin 1 100k 100k
  foreach name $candidates
    let ripple_db = 20*log10(mag(v(level_{$name})))
    echo "{$name}_{$tag}_ripple_db = $&ripple_db"
  end
end

* lowest and highest over this deck's conditions, against the window left by every corner
foreach name $candidates
  set lowest = 10
  set highest = -10
  foreach plot $ibias_plots
    let low = vecmin({$plot}.v(level_{$name}))
    let high = vecmax({$plot}.v(level_{$name}))
    if low < $lowest
      set lowest = "$&low"
    end
    if high > $highest
      set highest = "$&high"
    end
  end
  let fits = ($lowest ge $window_bottom) and ($highest le $window_top)
  echo "{$name}_{$corner}_lowest_v = $lowest"
  echo "{$name}_{$corner}_highest_v = $highest"
  echo "{$name}_{$corner}_fits_window = $&fits"
end
.endc
