Shaper amplifier noise at out and the 10 fC pulse, tt, 27 C, 1.80 V, trim code 4, ideal csa_out

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../build/cells/shaper.spice
.param vdd=1.8 vref_sh=0.962 level=0.2 step=0.1

* DEVICE UNDER TEST
xsh csa_out out rst t0 t1 t2 vref_sh nbias vdd 0 shaper

* SOURCES
vdd vdd 0 {vdd}
vref vref_sh 0 {vref_sh}
vrst rst 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 {vdd}
* csa_out steps by 10 fC over Cf (0.1 V) with a 10 ns edge
vin csa_out 0 dc {level} ac 1 pwl(0 {level} 2u {level} 2.01u {level + step} 20u {level + step})
ib vdd nbias 2u
xm8 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=8

* BENCH ONLY
* the discriminator's input as the plan assumes it
ccomp out 0 0.1p

* ANALYSIS
* ngspice gives the xhigh_po body no noise, so onoise holds the amplifier, the m8 diode and the switches
.control
tran 2n 12u
meas tran baseline_v find v(out) at=1.9u
meas tran low_v min v(out) from=2u to=12u
meas tran after_v max v(out) from=4u to=12u
let peak_v = baseline_v - low_v
let ring_mv = (after_v - baseline_v) * 1000
noise v(out) vin dec 20 1 100meg 1
setplot noise2
let onoise_v = onoise_total
let enc_amplifier_e = onoise_v / (tran1.peak_v / 62415.09)
echo "baseline_v = $&tran1.baseline_v"
echo "onoise_v = $&onoise_v"
echo "peak_10fc_v = $&tran1.peak_v"
echo "enc_amplifier_e = $&enc_amplifier_e"
echo "ring_mv = $&tran1.ring_mv"
.endc
.end
