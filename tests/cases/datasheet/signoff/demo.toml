include = "signoff/demo.limits.toml"

[[spec]]
name = "count"
figure = "mmd_ratio.count"
min = 4
about = "count of the test row"

[[spec]]
name = "cold"
figure = "mmd_ratio.errors"
max = 0
corners = ["slow"]
at = {temp = [125, -40]}
reason = "the test row's crossing"
about = "errors of the test row at slow and two temperatures"
