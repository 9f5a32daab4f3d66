* coil testbench: series-branch L and Q at 1.6 GHz, at 27 C and 125 C
.include ../analog/coil.spice
.options method=trap

* drive n1, hold n2 at ac ground and read the series branch from the current into n2
xcoil n1 n2 0 coil
vin n1 0 dc 0 ac 1
vret n2 0 dc 0

.control
set num_threads=1
let w = 2*pi*1.6e9

option temp=27
ac lin 1 1.6g 1.6g
let z = 1/i(vret)
let coil_l_nh = abs(imag(z))/w*1e9
let coil_q_27c = abs(imag(z)/real(z))
let coil_r_27c = abs(real(z))
print coil_l_nh coil_q_27c coil_r_27c

option temp=125
ac lin 1 1.6g 1.6g
let z = 1/i(vret)
let coil_q_125c = abs(imag(z)/real(z))
let coil_r_125c = abs(real(z))
let coil_rp_diff_125c = abs(imag(z))*coil_q_125c
print coil_q_125c coil_r_125c coil_rp_diff_125c
.endc
.end
