# Corner that names an HBT section the kit does not have
kit = "ihp-sg13g2"

[[corner]]
name    = "odd"
process = "tt"
hbt     = "nokit"
vdd     = 3.3
temp    = 27
