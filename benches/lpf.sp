* lpf: impedance, element values, zero and pole
iin 0 vctrl dc 0 ac 1
xdut vctrl 0 lpf

.control
ac dec 20 10 200meg
meas ac zr_hf find vr(vctrl) at=100meg
meas ac zi_hf find vi(vctrl) at=100meg
meas ac zr_lf find vr(vctrl) at=10
meas ac zi_lf find vi(vctrl) at=10
meas ac z_180k find vm(vctrl) at=180k
meas ac z_1m45 find vm(vctrl) at=1.45meg
meas ac z_7m3 find vm(vctrl) at=7.3meg

* R and C2 at 100 MHz, where C1 is a short, then C1 + C2 at 10 Hz
let m_hf = zr_hf^2 + zi_hf^2
let r_kohm = m_hf/zr_hf/1e3
let c2_pf = -zi_hf/m_hf/(2*pi*1e8)*1e12
let m_lf = zr_lf^2 + zi_lf^2
let c1_pf = -zi_lf/m_lf/(2*pi*10)*1e12 - c2_pf
let ratio = c1_pf/c2_pf
let fz_khz = 1/(2*pi*r_kohm*1e3*c1_pf*1e-12)/1e3
let fp_mhz = (c1_pf + c2_pf)/(2*pi*r_kohm*1e3*c1_pf*c2_pf*1e-12)/1e6
let z1 = z_180k/1e3
let z2 = z_1m45/1e3
let z3 = z_7m3/1e3
echo "r_kohm = $&r_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "c1_c2_ratio = $&ratio"
echo "zero_khz = $&fz_khz"
echo "pole_mhz = $&fp_mhz"
echo "z_kohm_180khz = $&z1"
echo "z_kohm_1450khz = $&z2"
echo "z_kohm_7300khz = $&z3"
.endc
.end
