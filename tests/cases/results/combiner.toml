# A small configuration on the bias bench whose run gave the results generator's recorded test reports:
# signoff run tests/cases/results/combiner.toml -j 1 --out build/results-record/combiner
# Its name is the real configuration's, so a run without --out would overwrite build/signoff/combiner.
include = "tests/cases/results/combiner.limits.toml"
name = "combiner"

[library]
cells = ["bias"]
schematic = "analog/{cell}.spice"

[spice]
options = "method=trap"

[[bench]]
name = "bias"
deck = "benches/bias.sp"
