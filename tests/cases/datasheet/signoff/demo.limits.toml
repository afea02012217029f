# Rows of a small made-up configuration for the datasheet tests
kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "cutoff"
figure = "ac.f3db_khz"
min = 400
max = 625
unit = "kHz"
about = "-3 dB cutoff, taken from the passband"

[[spec]]
name = "stopband"
figure = "ac.atten_2mhz_db"
min = 38
unit = "dB"
about = "attenuation at 2 MHz below the passband"

[[spec]]
name = "thd"
figure = "thd.thd_db"
max = -40
unit = "dB"
about = "THD for a 100 mVpp, 50 kHz input"

[[spec]]
name = "powerdown_current"
figure = "wake.ipd_na"
max = 200
unit = "nA"
about = "analog supply current in power-down"
corners = ["fast_hot"]

[[spec]]
name = "noise"
figure = "noise.vn_uvrms"
max = 250
unit = "uVrms"
about = "output noise from 1 kHz to 1 MHz"
stretch = true
corners = ["tt"]

[[spec]]
name = "model_agreement"
figure = "model.fc_err_pct"
max = 3
unit = "%"
about = "cutoff of the model against the transistors"
