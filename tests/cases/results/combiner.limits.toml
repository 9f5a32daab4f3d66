kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "recorded test input of the results generator"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.26
temp = -40
res = "bcs"
cap = "bcs"

[[spec]]
name = "vpre_swing"
figure = "bias.vpre_v1200_v"
min = 0.5
unit = "V"
at = { temp = [-40, 125] }
about = "transistors: preset voltage at both temperature ends, every corner"
