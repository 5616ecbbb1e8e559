include = "demo.limits.toml"

[library]
cells = ["midlos_core", "midlos_string", "midlos_phase"]
schematic = "ip/{cell}.spice"

[[cell]]
name = "midlos_core"
layout = "build/gds/midlos_core.gds"

[[spec]]
name = "tap_error"
figure = "string_dc.err_max_mv"
max = 0.5
unit = "mV"

[[spec]]
name = "phase_equalize_width"
figure = "phase.phi_e_ns"
min = 2
max = 4.5
unit = "ns"
