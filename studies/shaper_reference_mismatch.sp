shaper_reference at tt, 27 C, 1.60 V over 40 mismatch samples with a fixed seed: the level of each sample

.control
set supplies = ( 1.6 )
setseed 20261225
let levels = vector(40)
let index = 0
while index < 40
  reset
  op
  let levels[index] = v(xshref.level)
  let index = index + 1
end
let mean_v = mean(levels)
let sigma_mv = sqrt(mean((levels - mean_v)^2))*1e3
let lowest_v = vecmin(levels)
let highest_v = vecmax(levels)
let three_sigma_mv = 3*sigma_mv
echo "tt_mismatch_mean_v = $&mean_v"
echo "tt_mismatch_sigma_mv = $&sigma_mv"
echo "tt_mismatch_three_sigma_mv = $&three_sigma_mv"
echo "tt_mismatch_lowest_v = $&lowest_v"
echo "tt_mismatch_highest_v = $&highest_v"
quit
.endc

.param temp_c=27
.temp 27
.include shaper_reference_circuit.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.end
