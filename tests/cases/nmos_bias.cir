* Kit NMOS at a fixed bias
VD d 0 0.6
VG g 0 0.5
XM1 d g 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
.control
op
echo id_ua = $&@n.xm1.nsg13_lv_nmos[ids]
echo id_source_ua = $&i(vd)
.endc
