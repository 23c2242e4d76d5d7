# rut_sep_test template

cell = "rut_sep_test"
schematic = "xschem/rut_sep_test.sch"
seed = 2

[genetic]
population = 2
generations = 1

[routing]
population = 12
generations = 40

# every device against its rail, for a wide channel
[[device]]
name = "MP1"
anchor = "rail"
flip = [false]

[[device]]
name = "MP4"
anchor = "rail"
flip = [false]

[[device]]
name = "MN3"
anchor = "rail"
flip = [false]

[[device]]
name = "MN2"
anchor = "rail"
flip = [true]

# gate loads stacked in the middle, drivers at the ends
[tree]
MP1 = { right = "MP4" }
MP4 = { above = "MN3" }
MN3 = { right = "MN2" }

[[net]]
name = "n1"
class = "sensitive"
critical = true
copy = 1

[[net]]
name = "n2"
class = "sensitive"
critical = true
copy = 2

# input pads beside the gates, clear of the drain wires
[[pin]]
net = "a1"
x = 0.10863
y = 0.55026

[[pin]]
net = "a2"
x = 0.81101
y = 0.39153

[[path]]
net = "a1"
layer = "Metal1"
from = "MP1.g"
to = "pin"
points = [[0.10863, 0.55026], [0.10863, 0.55026]]

[[path]]
net = "a2"
layer = "Metal1"
from = "MN2.g"
to = "pin"
points = [[0.81101, 0.39153], [0.81101, 0.39153]]

# copy nets meet at the stacked gate contacts
# The pads start 0.30 um apart. Wire length pulls n1 up and n2 down, and the
# poly of the two gates keeps them in order, so only the separation cost
# holds them at 0.36 um.
[[path]]
net = "n1"
layer = "Metal1"
from = "MP1.d"
to = "MN3.g"
points = [[0.22917, 0.80159], [0.22917, 0.41402], [0.45982, 0.41402]]

[[path]]
net = "n2"
layer = "Metal1"
from = "MN2.d"
to = "MP4.g"
points = [[0.69048, 0.19841], [0.69048, 0.58598], [0.45982, 0.58598]]
