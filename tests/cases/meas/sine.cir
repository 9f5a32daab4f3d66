* Known-answer waveforms for the measurement tests (1 GHz, 1.2 mW)
Va a 0 SIN(0.6 0.5 1G)
Vb b 0 SIN(0.6 0.5 1G 0 0 180)
Vdd vdd 0 1.2
Rload vdd 0 1.2k
.control
set wr_singlescale
set wr_vecnames
tran 20p 5n 0 20p
wrdata sine.txt v(a) v(b) i(vdd)
.endc
.end
