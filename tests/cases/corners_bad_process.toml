# Corner with a process the kit does not have
[[corner]]
name = "slow"
process = "sss"
vdd = 1.2
temp = 27
