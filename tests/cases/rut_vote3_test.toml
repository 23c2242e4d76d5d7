# rut_vote3_test template

cell = "rut_vote3_test"
schematic = "xschem/rut_vote3_test.sch"
seed = 3

[genetic]
population = 2
generations = 1

[routing]
population = 12
generations = 30

# three voters, laid out once and placed three times
[[instance]]
name = "x1"
template = "rut_maj3_1"
seed = 7
orientation = "R0"

[[instance]]
name = "x2"
template = "rut_maj3_1"
seed = 7
orientation = "R0"

[[instance]]
name = "x3"
template = "rut_maj3_1"
seed = 7
orientation = "R0"

[tree]
x1 = { right = "x2" }
x2 = { right = "x3" }

# inputs on the voters' own pads
[[pin]]
net = "A"
x = 0.04427
y = 0.46296

[[pin]]
net = "B"
x = 0.08854
y = 0.46296

[[pin]]
net = "C"
x = 0.13281
y = 0.46296

[[pin]]
net = "D"
x = 0.37760
y = 0.46296

[[pin]]
net = "E"
x = 0.42188
y = 0.46296

[[pin]]
net = "F"
x = 0.46615
y = 0.46296

[[pin]]
net = "G"
x = 0.79948
y = 0.46296

# first output up from its access bar and over the second voter, clear of its pads
[[path]]
net = "y1"
layer = "Metal2"
from = "x1.Y"
to = "x3.A"
points = [[0.29470, 0.46296], [0.29470, 0.6878], [0.71094, 0.6878], [0.71094, 0.46296]]

# second output down from its access bar and under the first, to the middle pad
[[path]]
net = "y2"
layer = "Metal2"
from = "x2.Y"
to = "x3.B"
points = [[0.62804, 0.46296], [0.62804, 0.26455], [0.75521, 0.26455], [0.75521, 0.46296]]
