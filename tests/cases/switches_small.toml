# A small sweep for the switch tests: one corner and few lengths.

kit = "sky130A"
width_um = 5.0
diffusion_um = 0.29
supply_v = [1.60, 1.80]
signal_v = {start = 0.0, stop = 1.95, step = 0.05}

[device.nfet_01v8_lvt]
l_um = [0.15, 0.5]

[device.pfet_01v8_lvt]
l_um = [0.35]

[[corner]]
name = "tt"
process = "tt"
temp_c = 27
