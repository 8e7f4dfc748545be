kind = "models"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
