# Limits file of a kit that is not on this machine
kit = "nokit"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27
