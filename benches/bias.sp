* Bias currents and reference against supply, and the disabled state
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../analog/bias.spice

.param vsup={vdd} enlevel=1

vsupply vddbias 0 {vsup}
ven ensrc 0 {vsup*enlevel}
ren ensrc en 1k
xbias en vpre ibvtoi ibtail ibpk ibvc vddbias 0 bias

* consumer diodes, each behind a meter
vmvtoi ibvtoi dvtoi 0
vmtail ibtail dtail 0
vmpk ibpk dpk 0
vmvc ibvc dvc 0
XMVTOI dvtoi dvtoi 0 0 sg13_lv_nmos w=2u l=1u
XMTAIL dtail dtail 0 0 sg13_lv_nmos w=2u l=1u
XMPK dpk dpk 0 0 sg13_lv_nmos w=2u l=1u
XMVC dvc dvc 0 0 sg13_lv_nmos w=2u l=1u

.options method=trap
.control
set num_threads=1

* supply sweep
foreach supply 1140 1200 1260
  let vs = $supply/1000
  alterparam vsup=$&vs
  reset
  op
  let ivtoi = i(vmvtoi)*1e6
  let itail = i(vmtail)*1e6
  let ipk = i(vmpk)*1e6
  let ivc = i(vmvc)*1e6
  let pbias = -i(vsupply)*vs*1000
  echo ib_vtoi_v{$supply}_ua = $&ivtoi
  echo ib_tail_v{$supply}_ua = $&itail
  echo ib_pk_v{$supply}_ua = $&ipk
  echo ib_vc_v{$supply}_ua = $&ivc
  echo vpre_v{$supply}_v = $&v(vpre)
  echo p_bias_v{$supply}_mw = $&pbias
end

* disabled
alterparam vsup=1.2
alterparam enlevel=0
reset
op
let ioff = -i(vsupply)*1e6
let ivtoi = i(vmvtoi)*1e6
echo i_supply_disabled_ua = $&ioff
echo ib_vtoi_disabled_ua = $&ivtoi
.endc
.end
