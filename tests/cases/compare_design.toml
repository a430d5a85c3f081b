# Design input of the predicted-versus-simulated tests
kit = "sky130"
limits = "../../signoff/hbridge_sky130.limits.toml"
