* Operating point without the end of its control block
.control
op
let vd_v = v(vd)
echo vd_v = $&vd_v
