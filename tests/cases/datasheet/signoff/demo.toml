include = "signoff/demo.limits.toml"

[[spec]]
name = "count"
figure = "mmd_ratio.count"
min = 4
about = "count of the test row"
