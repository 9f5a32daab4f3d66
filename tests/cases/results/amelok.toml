# A small configuration on the bias bench whose run gives the results generator's recorded test reports
include = "tests/cases/results/amelok.limits.toml"
name = "amelok"

[library]
cells = ["bias"]
schematic = "analog/{cell}.spice"

[spice]
options = "method=trap"

[[bench]]
name = "bias"
deck = "benches/bias.sp"
