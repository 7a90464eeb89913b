[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 110

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -20

[[spec]]
name = "band_low"
figure = "osc.fmin_ghz"
max = 3.3
unit = "GHz"

[[spec]]
name = "band_high"
figure = "osc.fmax_ghz"
min = 4.7
unit = "GHz"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 4
unit = "ps rms"

[[spec]]
name = "reference_spur"
figure = "loop.spur_dbc"
max = -35
unit = "dBc"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 20
corners = ["tt"]
reason = "the specification gives the power at the typical corner"
unit = "mW"

[[spec]]
name = "pushing_untrimmed"
figure = "push.untrimmed_ghz_v"
stretch = true
unit = "GHz/V"

[[spec]]
name = "pushing_step_stretch"
figure = "push.step_ghz_v"
max = 0.4
stretch = true
unit = "GHz/V"
