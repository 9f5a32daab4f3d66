* Known-answer clocks for the measurement tests (divider 25 ps behind the reference)
Vref ref 0 PULSE(0 1.2 1n 50p 50p 4.95n 10n)
Vdiv ckdiv 0 PULSE(0 1.2 1.025n 50p 50p 4.95n 10n)
.control
set wr_singlescale
set wr_vecnames
tran 100p 500n 0 5n
wrdata clocks.txt v(ref) v(ckdiv)
.endc
.end
