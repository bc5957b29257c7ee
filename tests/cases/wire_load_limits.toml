kind = "models"
kit  = "asap7"

[[corner]]
name   = "typical"
params = { cwire = 1.5e-16 }

[[corner]]
name   = "slow"
params = { cwire = 1.5e-16 }

[[spec]]
name   = "range_low"
figure = "vco.fmin_ghz"
max    = 3.0
unit   = "GHz"

[[spec]]
name   = "range_high"
figure = "vco.fmax_ghz"
min    = 6.0
unit   = "GHz"

[[spec]]
name    = "logic_failed"
figure  = "logic.failed"
max     = 0
corners = ["typical"]
