kind = "models"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = -20

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 85

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 40
unit = "dB"
at = {load = [1.0e-12, 2.0e-12]}
about = "amplifier gain with two loads"

[[spec]]
name = "offset"
figure = "amp.offset_mv"
max = 1
unit = "mV"
about = "amplifier offset, whose bench prints nothing yet"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "the bench runs on RTL"
about = "self-checking bench"
