* Bias operating point
* Settle from a supply ramp with a transient past the timer, because from rest gmin and source stepping failed at ss_cold
* Give every node 10 fF, as the start-up bench does, because with 1 fF the time step collapsed at ga at sf
.options reltol=1e-4 abstol=1e-14 vntol=1e-7 method=gear cshunt=1e-14
.control
tran 0.2u 200u 0 1u
let last = length(time) - 1
let irep_ua = 1e6 * i(vrep)[last]
let iload_ua = -1e6 * i(vload)[last]
let ith_ua = -1e6 * i(vth)[last]
let iamp1_ua = -1e6 * i(vamp1)[last]
let iamp2_ua = -1e6 * i(vamp2)[last]
let icomp_ua = -1e6 * i(vcomp)[last]
let icanc_ua = -1e6 * i(vcanc)[last]
let idd_ua = -1e6 * i(vdd)[last]
let acq_v = v(acq)[last]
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
