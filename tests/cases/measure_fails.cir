* Measurement that finds no crossing
V1 top 0 pwl 0 0 1u 1.2
R1 top 0 1k
.control
tran 10n 1u
meas tran tcross when v(top)=2.0
echo tcross = $&tcross
.endc
