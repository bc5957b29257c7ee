[[bench]]
name    = "vco"
command = "python3 benches/vco.py"

[[bench]]
name       = "logic"
command    = "python3 benches/logic.py"
no_corners = "no analog corner reaches the logic"
