# Corner without a temperature
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
