# H-bridge output stage, SKY130

kit = "sky130"
limits = "design_limits_sky130.toml"

[output]
power_mw = 100
load_ohm = 32
carrier_khz = 250
filter_fc_khz = 25
efficiency_target_pct = 93

[rails]
pvdd_v = 3.3
logic_v = 1.8

[temperature]
min_c = -40
max_c = 125

[switch]
l_um = 0.5
tap_distance_um = 15
# Gap from a finger's end to the tap diffusion of the ring around its instance
ring_clearance_um = 1.0
nf = 36
# A finger's distributed gate RC may reach this fraction of the fastest FO4 delay
gate_rc_fo4 = 1.0

[taper]
cin1_ff = 15
