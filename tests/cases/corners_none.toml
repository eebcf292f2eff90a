# Limits without any corner
kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 20
