[[spec]]
name = "gain"
figure = "integrator.gain_db"
min = 60
unit = "dB"

[[spec]]
name = "residual"
figure = "updown.residual_mv"
max = 0.2
samples = 4
unit = "mV"

[[spec]]
name = "step"
figure = "staircase.unit_step_mv"
min = 97
max = 103
corners = ["typical"]
unit = "mV"
