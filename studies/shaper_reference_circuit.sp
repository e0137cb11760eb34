* included by the shaper_reference decks, not a deck of its own

* ngspice gives the kit's xhigh_po body (a behavioural resistor) no temperature factor, so this wrapper,
* read before the kit's library, scales each body by the model card's factor from 25 C at the deck's temp_c
.param tc1=-2.47e-3 tc2=2.7e-6 tnom_c=25
.param tcf={1 + tc1*(temp_c - tnom_c) + tc2*(temp_c - tnom_c)**2}
.subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l={0.0592 + (l - 0.0592)*tcf} w=0.35 mult=mult
.ends sky130_fd_pr__res_xhigh_po_0p35

.include ../build/cells/shaper_reference.spice

* DEVICE UNDER TEST
* the nbias diode stands for m8 of csa_amp, the same device at 2 uA
xshref vref_sh nbias vdd vss shaper_reference
xm8 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=8

* SOURCES
vdd vdd 0 dc 1.6 ac 1
vss vss 0 0
* a 5 % step of the reference current at 20 us for the transient
iref vdd nbias dc 2u pulse(2u 2.1u 20u 10n 10n 1 2)

* ANALYSIS
* the deck sets corner and supplies before this block
.control
foreach supply $supplies
  alter vdd dc = $supply
  op
  let level_v = v(xshref.level)
  let vref_sh_v = v(vref_sh)
  let idd_ua = -i(vdd)*1e6 - 2
  echo "{$corner}_{$supply}v_level_v = $&level_v"
  echo "{$corner}_{$supply}v_vref_sh_v = $&vref_sh_v"
  echo "{$corner}_{$supply}v_idd_ua = $&idd_ua"

  * reference current -5 % and +5 %
  dc iref 1.9u 2.1u 0.2u
  let low = v(xshref.level)[0]
  let high = v(xshref.level)[1]
  echo "{$corner}_{$supply}v_ibias_low_level_v = $&low"
  echo "{$corner}_{$supply}v_ibias_high_level_v = $&high"

  * 1 V of ripple on vdd at 100 kHz
  ac lin 1 100k 100k
  let before_db = db(v(xshref.level))
  let after_db = db(v(vref_sh))
  echo "{$corner}_{$supply}v_ripple_level_db = $&before_db"
  echo "{$corner}_{$supply}v_ripple_vref_sh_db = $&after_db"
end

* the level's settling after a step of the reference current, for the multiplier's stability
alter vdd dc = 1.6
tran 10n 40u
meas tran before find v(xshref.level) at=19u
meas tran peak max v(xshref.level) from=20u to=40u
meas tran settled find v(xshref.level) at=39u
let step_mv = (settled - before)*1e3
let overshoot_mv = (peak - settled)*1e3
echo "{$corner}_step_mv = $&step_mv"
echo "{$corner}_overshoot_mv = $&overshoot_mv"
.endc
