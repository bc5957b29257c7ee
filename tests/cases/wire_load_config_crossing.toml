[[bench]]
name    = "vco"
command = "python3 benches/vco.py"

[[bench]]
name       = "logic"
command    = "python3 benches/logic.py"
no_corners = "no analog corner reaches the logic"

[[spec]]
name    = "range_high_slow_cold"
figure  = "vco.fmax_ghz"
min     = 6.0
unit    = "GHz"
corners = ["slow"]
at      = { temp = -40 }
