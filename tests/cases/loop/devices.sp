* Known answer for the device count by block: xchain 4 0 1, xbias 0 1 0, x3 2 0 0, xdut 0 0 1, bench 2 0 1
.include devices_blocks.spice
.lib /absent/models.lib mos_tt
vdd vdd 0 1.2
xdut a b vdd 0 top
xload b 0 vdd 0 inv
c1 b 0 10f
.control
xfake a b vdd 0 chain
.endc
.end
