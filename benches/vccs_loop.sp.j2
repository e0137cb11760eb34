{{ title }}
.param vdd={{ vdd_v }}

* DEVICE UNDER TEST
* the high-level model of the two-stage amplifier, rendered by `make calibrate` from benches/vccs_loop.sp.j2
.subckt csa_amp in vref_csa out ibias vdd vss

* FIRST STAGE
g1 vss n1 in vref_csa {{ gm1_s }}
r1 n1 vss {{ r1_ohm }}
c1 n1 vss {{ c1_f }}

* SECOND STAGE
g2 out vss n1 vss {{ gm2_s }}
r2 out vss {{ r2_ohm }}
c2 out vss {{ c2_f }}

* COMPENSATION
cc n1 out {{ cc_f }}

* INPUT
cin in vss {{ cin_f }}

* BIAS
rbias ibias vss 100k
.ends csa_amp

.subckt csa_fb in out rst vss

* FEEDBACK CAPACITOR
cf in out {{ cf_f }}

* RESET PATH
* conductance {{ grst }} S per volt on rst, so the reset is open at 0 V
brst in out i = {{ grst }} * v(rst, vss) * v(in, out)
.ends csa_fb

* BENCH
{{ loop_bench }}
