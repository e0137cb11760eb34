csa_reference copy and level over 40 fixed-seed mismatch samples at tt, 27 C, 1.60 V with the kit's tt_mm section

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27

* DEVICE UNDER TEST
* the nbias diode stands for m8 of csa_amp, the same device at 2 uA
.include ../build/cells/csa_reference.spice
xref vref_csa nbias vdd vss csa_reference
xm8 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=8

* SOURCES
vdd vdd 0 1.6
vss vss 0 0
iref vdd nbias 2u

* ANALYSIS
* mc_source reads the deck again, so that each seed draws new AGAUSS values
.control
let samples = 40
let ratios = vector(40)
let levels = vector(40)
let index = 0
while index < samples
  let seed = 1000 + index
  setseed $&seed
  mc_source
  op
  let ratios[index] = @m.xref.xmr3.msky130_fd_pr__pfet_01v8[id] / @m.xm8.msky130_fd_pr__nfet_01v8[id]
  let levels[index] = v(xref.level)
  let index = index + 1
end
let mean_ratio = mean(ratios)
let sigma_pct = 100 * sqrt(mean((ratios - mean_ratio) ^ 2) * samples / (samples - 1)) / mean_ratio
let low_pct = 100 * (vecmin(ratios) / mean_ratio - 1)
let high_pct = 100 * (vecmax(ratios) / mean_ratio - 1)
echo "samples = $&samples"
echo "mean_copy_ratio = $&mean_ratio"
echo "copy_sigma_pct = $&sigma_pct"
echo "copy_low_pct = $&low_pct"
echo "copy_high_pct = $&high_pct"

* level, with the level resistor's own mismatch
let mean_level = mean(levels)
let level_sigma_pct = 100 * sqrt(mean((levels - mean_level) ^ 2) * samples / (samples - 1)) / mean_level
let level_low_pct = 100 * (vecmin(levels) / mean_level - 1)
let level_high_pct = 100 * (vecmax(levels) / mean_level - 1)
echo "mean_level_v = $&mean_level"
echo "level_sigma_pct = $&level_sigma_pct"
echo "level_low_pct = $&level_low_pct"
echo "level_high_pct = $&level_high_pct"
.endc
.end
