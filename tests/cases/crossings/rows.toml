# Made-up rows for tests/crossings.test: two benches, one two-sided row, one
# row specified at 27 C and one stretch row
[[bench]]
name = "cellx"
deck = "bench/cellx.spice"

[[spec]]
name   = "delay"
figure = "cellx.tpd_ps"
max    = 380
unit   = "ps"

[[spec]]
name   = "ratio"
figure = "cellx.ratio"   # sensitive over nominal
min    = 1.5
max    = 2.5
unit   = "ratio"

[[spec]]
name   = "leak"
figure = "cellx.leak_na"
max    = 10
unit   = "nA"
at     = {temp = 27}

[[spec]]
name    = "close"
figure  = "celly.margin_pct"
max     = 10
unit    = "%"
stretch = true

[[fault]]
name  = "swapped"
fails = "spec:delay"
