# A small grid for the sweep's own tests.

kit = "sky130A"
devices = ["nfet_01v8", "pfet_01v8"]
width_um = 5.0
diffusion_um = 0.29

[grid]
l_um = [0.5, 2.0]
vgs_v = {start = 0.0, stop = 1.8, step = 0.1}
vds_v = {start = 0.0, stop = 1.8, step = 0.3}
vsb_v = [0.0, 0.6]

[noise]
vsb_v = [0.0]
thermal_hz = 1e7
flicker_hz = 1.0
flicker_fit_hz = 1e3

[[corner]]
name = "tt"
process = "tt"
temp_c = 27

[[corner]]
name = "ss_cold"
process = "ss"
temp_c = -40
