* Device count of a deck whose include is missing
.include absent_blocks.spice
.lib /absent/models.lib mos_tt
vdd vdd 0 1.2
xdut a b vdd 0 top
xload b 0 vdd 0 inv
c1 b 0 10f
.control
xfake a b vdd 0 chain
.endc
.end
