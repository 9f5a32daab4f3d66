# A small configuration on the bias bench whose run gave the results generator's recorded test reports:
# signoff run tests/cases/results/amelok.toml -j 1 --out build/results-record/amelok
# Its name is the real configuration's, so a run without --out would overwrite build/signoff/amelok.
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
