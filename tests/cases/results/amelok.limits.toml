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
hbt = "bcs"

[[spec]]
name = "bias_power"
figure = "bias.p_bias_v1200_mw"
max = 1
unit = "mW"
about = "transistors: bias power at 1.2 V"

[[spec]]
name = "tail_current"
figure = "bias.ib_tail_v1200_ua"
min = 1
max = 100
unit = "uA"
corners = ["tt"]
reason = "typical only"
about = "transistors: tail bias current at 1.2 V"

[[spec]]
name = "vpre_ends"
figure = "bias.vpre_v1200_v"
min = 0.5
unit = "V"
corners = ["slow"]
reason = "slow corner only"
at = { temp = [-40, 125] }
about = "transistors: preset voltage at both temperature ends"

[[spec]]
name = "vpre_low_samples"
figure = "bias.vpre_v1200_v"
min = 0.5
unit = "V"
corners = ["tt"]
reason = "typical only"
samples = 3
about = "transistors: preset voltage under mismatch, lower bound"

[[spec]]
name = "vpre_high_samples"
figure = "bias.vpre_v1200_v"
max = 0.7
unit = "V"
corners = ["tt"]
reason = "typical only"
samples = 3
about = "transistors: preset voltage under mismatch, upper bound"

[[spec]]
name = "disabled_current"
figure = "bias.i_supply_disabled_ua"
max = 0.001
unit = "uA"
stretch = true
about = "transistors: supply current while disabled"
