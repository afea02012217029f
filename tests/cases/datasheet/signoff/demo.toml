include = "signoff/demo.limits.toml"

[[spec]]
name = "shape"
figure = "ac.shape_db"
max = 1.0
unit = "dB"
about = "largest deviation from the ideal response, with mismatch"
samples = 3

[[spec]]
name = "duty_gain"
figure = "ac.gain_db"
min = -1.0
max = 1.0
unit = "dB"
about = "gain at 10 kHz, clock high for 40% of its period"
at = {duty = 0.4}
