kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "s11"
figure = "rx205.s11_db"
max = -10
unit = "dB"

[[spec]]
name = "power"
figure = "rx205.power_mw"
max = 28
corners = ["tt"]
reason = "the power is stated at tt"

[[spec]]
name = "clock_duty"
figure = "lo_phase.duty_pct"
min = 47
max = 53

[[spec]]
name = "startup"
figure = "lo_startup.pulses"
min = 1
max = 1

[[spec]]
name = "hot_only"
figure = "rx205.gain_db"
min = 20
at = {vdd = 1.62, temp = 85}

[[spec]]
name = "nf"
figure = "model.nf_db"
max = 10
stretch = true

[[spec]]
name = "loop"
figure = "amp_loop.pm_dm_deg"
min = 55
