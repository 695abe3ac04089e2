[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40

[[bench]]
name = "amp"
command = "true"
cell = ["cp_core"]

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 0
unit = "dB"
about = "gain"

[[spec]]
name = "spread"
figure = "amp.duty_pct"
min = 45
max = 55
samples = 30
statistic = "3sigma"
corners = ["tt"]
reason = "one corner"
about = "duty"

[[bench]]
name = "loop"
command = "true --whole-at tt,ss"
cell = ["cp_core"]

[[spec]]
name = "acquire"
figure = "loop.acquire_us"
max = 15
unit = "us"
about = "acquisition"

[[spec]]
name = "locked"
figure = "loop.lock_err_ps"
max = 100
unit = "ps"
about = "phase error in lock"
