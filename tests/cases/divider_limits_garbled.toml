# Corners with a missing supply, for the divider check's tests
[[corner]]
name = "tt"
process = "tt"
temp = 25
params = { rscale = 1.0, cscale = 1.0, cwire = 1.5e-16 }
