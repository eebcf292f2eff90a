* Divider for the runner tests
V1 top 0 1.2
R1 top mid 30k
R2 mid 0 10k
.control
op
echo vmid = $&v(mid)
echo itop_ua = $&@r1[i]
.endc
