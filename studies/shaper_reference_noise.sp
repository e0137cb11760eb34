shaper_reference at tt, 27 C, 1.80 V: its noise at out through an ideal shaper, as an ENC at 10 mV/fC

* the xhigh_po noise wrapper must be read before the kit's library
.include ../benches/xhigh_po_noise.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/cells/shaper_reference.spice
.temp 27

* DEVICE UNDER TEST
* the nbias diode stands for m8 of csa_amp, the same device at 2 uA
xshref vref_sh nbias vdd vss shaper_reference
xm8 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=8

* the shaper as drawn by the plan with an ideal amplifier; its own resistors are left noiseless
.param rs=250k rf=750k tau={1u/1.166}
rs csa_out cd_node {rs} noisy=0
cd cd_node vm {tau/rs}
rf vm out {rf} noisy=0
cd2 vm out {tau/rf}
eamp out vss vref_sh vm 1e6

* SOURCES
vdd vdd 0 dc 1.8
vss vss 0 0
vcsa csa_out vss 0.5
iref vdd nbias dc 2u ac 1

* ANALYSIS
.control
noise v(out) iref dec 40 1 100meg
setplot noise2
* onoise_total is the rms noise in V
let enc_e = onoise_total/(1.602176634e-19*10e-3/1e-15)
echo "enc_shaper_reference_e = $&enc_e"
.endc
.end
