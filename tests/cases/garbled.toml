# Cell table that is not TOML
[[cell]
name = "pair"
nx = = 2
