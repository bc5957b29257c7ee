# ---------------------------------------------------------------------------
# crossings_limits.toml  corners with uneven values, no range_high row
# ---------------------------------------------------------------------------
[[corner]]
name    = "slow"
process = "ss"
vdd     = 0.6
temp    = 100
params  = { rscale = 1.3, cscale = 1.1, cwire = 2e-16, sigma_vt = 0.02 }

[[corner]]
name    = "fast"
process = "ff"
vdd     = 0.8
temp    = 0
params  = { rscale = 0.7, cscale = 0.9, cwire = 2e-16, sigma_vt = 0.02 }

[[spec]]
name   = "range_low"
figure = "vco.fmin_ghz"
max    = 2.5
