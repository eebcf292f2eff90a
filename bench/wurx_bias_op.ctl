* Bias operating point
* Start near the running state and go straight to gmin stepping, as the currents bench does, because from rest gmin and source stepping failed at ss_cold
.nodeset v(x1.pg)=0.7 v(x1.gs)=0.9 v(x1.ga)=0.3 v(x1.su)=0 v(x1.tc)=1.2 v(x1.gn)=0.4
.options reltol=1e-6 abstol=1e-14 vntol=1e-9 noopiter
.control
op
let irep_ua = 1e6 * i(vrep)
let iload_ua = -1e6 * i(vload)
let ith_ua = -1e6 * i(vth)
let iamp1_ua = -1e6 * i(vamp1)
let iamp2_ua = -1e6 * i(vamp2)
let icomp_ua = -1e6 * i(vcomp)
let icanc_ua = -1e6 * i(vcanc)
let idd_ua = -1e6 * i(vdd)
let acq_v = v(acq)
echo irep_ua = $&irep_ua
echo iload_ua = $&iload_ua
echo ith_ua = $&ith_ua
echo iamp1_ua = $&iamp1_ua
echo iamp2_ua = $&iamp2_ua
echo icomp_ua = $&icomp_ua
echo icanc_ua = $&icanc_ua
echo idd_ua = $&idd_ua
echo acq_v = $&acq_v
.endc
