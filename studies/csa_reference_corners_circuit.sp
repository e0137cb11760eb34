* csa_reference corners circuit, included by the csa_reference_corners decks and not run by itself

* DEVICE UNDER TEST
* the nbias diode stands for m8 of csa_amp, the same device at 2 uA
.include ../build/cells/csa_reference.spice
xref vref_csa nbias vdd vss csa_reference
xm8 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=8

* SOURCES
vdd vdd 0 dc 1.6 ac 1
vss vss 0 0
iref vdd nbias 2u

* ANALYSIS
.control
let supplies = vector(2)
let supplies[0] = 1.6
let supplies[1] = vdd_second_v
let index = 0
while index < 2
  let supply = supplies[index]
  alter vdd dc = $&supply
  op
  let level_v = v(xref.level)
  let vref_csa_v = v(vref_csa)
  let copy_ratio = @m.xref.xmr3.msky130_fd_pr__pfet_01v8[id] / @m.xm8.msky130_fd_pr__nfet_01v8[id]
  let mr1_margin_v = v(xref.cascode) - @m.xref.xmr1.msky130_fd_pr__nfet_01v8[vdsat]
  let mr1c_margin_v = v(xref.pd) - v(xref.cascode) - @m.xref.xmr1c_0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let mr3_margin_v = v(vdd) - v(xref.level) - @m.xref.xmr3.msky130_fd_pr__pfet_01v8[vdsat]
  let m8_gm_id = @m.xm8.msky130_fd_pr__nfet_01v8[gm] / @m.xm8.msky130_fd_pr__nfet_01v8[id]
  let mr2_gm_id = @m.xref.xmr2.msky130_fd_pr__pfet_01v8[gm] / @m.xref.xmr2.msky130_fd_pr__pfet_01v8[id]
  echo "vdd_v = $&supply"
  echo "level_v = $&level_v"
  echo "vref_csa_v = $&vref_csa_v"
  echo "copy_ratio = $&copy_ratio"
  echo "mr1_margin_v = $&mr1_margin_v"
  echo "mr1c_margin_v = $&mr1c_margin_v"
  echo "mr3_margin_v = $&mr3_margin_v"
  echo "m8_gm_id = $&m8_gm_id"
  echo "mr2_gm_id = $&mr2_gm_id"
  ac lin 1 100k 100k
  let ripple_level_db = db(v(xref.level))
  let ripple_vref_csa_db = db(v(vref_csa))
  echo "ripple_level_db = $&ripple_level_db"
  echo "ripple_vref_csa_db = $&ripple_vref_csa_db"
  let index = index + 1
end
.endc
