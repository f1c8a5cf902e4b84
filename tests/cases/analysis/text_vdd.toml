# Corner table with the supply written as text
kit = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = "3.3"
temp    = 27
