kind = "analog"

[[corner]]
name    = "tt_room"
process = "tt"
vdd     = 1.2
temp    = 25

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.2
temp    = -40
res     = "high"
cap     = "high"
