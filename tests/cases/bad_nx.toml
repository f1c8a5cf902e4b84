# Cell table with Nx past the model's range
[[cell]]
name      = "pair_good"
primitive = "hbt_pair"
nx        = 2

[[cell]]
name      = "pair_bad"
primitive = "hbt_pair"
nx        = 11
