# Corner with an unquoted word as a value
[[corner]]
name = "tt"
process = tt
vdd = 1.2
temp = 27
