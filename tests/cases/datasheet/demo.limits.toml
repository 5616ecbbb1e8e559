# Limits of the datasheet test configuration
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40

[[spec]]
name = "delay"
figure = "delay.t_ns"
max = 8
unit = "ns"
corners = ["ss_cold"]

[[spec]]
name = "bias_startup"
figure = "startup.tail_ua"
min = 10
unit = "uA"

[[spec]]
name = "model_crossing"
figure = "model.crossing_err_mv"
max = 1
unit = "mV"
corners = ["tt"]
