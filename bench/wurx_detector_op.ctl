* Detector operating point
.control
op
let idet_ua = 1e6 * @n.x1.xmdet.nsg13_lv_nmos[ids]
let iload_ua = 1e6 * @n.x1.xmload1.nsg13_lv_pmos[ids]
let irep_ua = 1e6 * @n.x1.xmrep1.nsg13_lv_nmos[ids]
let idd_ua = -1e6 * i(vdd)
let vgate_v = v(rf)
let vrep_v = v(irep)
let vd_v = v(vd)
echo idet_ua = $&idet_ua
echo iload_ua = $&iload_ua
echo irep_ua = $&irep_ua
echo idd_ua = $&idd_ua
echo vgate_v = $&vgate_v
echo vrep_v = $&vrep_v
echo vd_v = $&vd_v
.endc
