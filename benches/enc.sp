CSA noise bench, reset open, with a noiseless CR-RC weighting at tau = 1 us

* vref_csa at the design plan's nominal (estimates.vref_csa_v in design/sizes.json)
.param cdet=2p vref_csa=0.19 qinj=2f
.csparam qinj={qinj}

* DEVICE UNDER TEST
xamp in vref_csa csa_out ibias vdd vss csa_amp
xfb in csa_out rst vss csa_fb

* BENCH ONLY
cdet in 0 {cdet}
* DC path with no drop and no noise
ldc csa_out in 1e9
* negative charge qinj at 1 us, a 2 ns trapezoid
iinj in 0 dc 0 pulse(0 {qinj/2n} 1u 1n 1n 1n)
* noiseless CR-RC, gain s tau / (1 + s tau)^2, peak 1/e of a step
ecr cr_in 0 csa_out 0 1
ccr cr_in cr_out 1n
rcr cr_out 0 1k noisy=0
erc rc_in 0 cr_out 0 1
rrc rc_in shaped 1k noisy=0
crc shaped 0 1n

* SOURCES
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 2u
vref vref_csa 0 {vref_csa} ac 1
vrst rst 0 0

* ANALYSIS
.nodeset v(in)={vref_csa} v(csa_out)={vref_csa} v(xfb.rmid)={vref_csa}
.nodeset v(xamp.ntail)={vref_csa+1.0} v(xamp.n1)=0.75 v(xamp.nd)=0.75 v(xamp.pbias)={vdd-1.1} v(ibias)=0.75
.control
set filetype=binary
op
let csa_out = v(csa_out)
echo "csa_out = $&csa_out"

noise v(shaped) vref dec 20 10 1g 1
setplot noise1
write enc_noise.raw
setplot noise2
let noise_rms = onoise_total
echo "noise_rms_v = $&noise_rms"
set noise_rms_v = $&noise_rms

tran 5n 6u
meas tran baseline find v(shaped) at=0.99u
meas tran top max v(shaped) from=1u to=6u
let height = top - baseline
let enc = $noise_rms_v / height * qinj / 1.602176634e-19
echo "peak_v = $&height"
echo "charge_c = $&qinj"
echo "enc_e = $&enc"
.endc
.end
