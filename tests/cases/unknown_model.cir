* Instance of a subcircuit that does not exist
V1 top 0 1.2
X1 top 0 no_such_device w=1u l=1u
.control
op
echo vtop = $&v(top)
.endc
