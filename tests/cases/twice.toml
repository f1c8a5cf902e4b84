# Cell table naming one cell twice
[[cell]]
name      = "pair"
primitive = "hbt_pair"
nx        = 2

[[cell]]
name      = "pair"
primitive = "quad"
nx        = 2
