# rut_split_test template

# Written by tools/flop_templates.py from its points in nm; edit them there.

cell = "rut_split_test"
schematic = "xschem/rut_split_test.sch"
seed = 1

[genetic]
population = 2
generations = 1

[routing]
population = 12
generations = 30

# two split columns against the rails, gates on opposite enables
[[device]]
name = "MN1"
anchor = "rail"
flip = [false]
split = true

[[device]]
name = "MN2"
anchor = "rail"
flip = [false]
split = true

[[device]]
name = "MP1"
anchor = "rail"
flip = [false]
split = true

[[device]]
name = "MP2"
anchor = "rail"
flip = [false]
split = true

[tree]
MN1 = { above = "MP1", right = "MN2" }
MP1 = { right = "MP2" }

[[pin]]
net = "en"
x = 0.27083
y = 0.31349

[[pin]]
net = "enb"
x = 0.27083
y = 0.64815

# en jogs in poly from the first NMOS gate to the second PMOS gate
[[path]]
net = "en"
layer = "GatPoly"
from = "MN1.g"
to = "MP2.g"
points = [[0.27083, 0.26455], [0.27083, 0.43915], [0.59583, 0.43915], [0.59583, 0.68783]]

# diffusion columns join their bands
[[path]]
net = "a"
layer = "Metal1"
from = "MN1.s"
to = "MP1.s"
points = [[0.10833, 0.18519], [0.10833, 0.76720]]

[[path]]
net = "b"
layer = "Metal1"
from = "MN1.d"
to = "MP1.d"
points = [[0.43333, 0.18519], [0.43333, 0.76720]]

[[path]]
net = "c"
layer = "Metal1"
from = "MN2.d"
to = "MP2.d"
points = [[0.75833, 0.18519], [0.75833, 0.76720]]

# contacts stacked in each split column
[[path]]
net = "en"
layer = "Metal1"
from = "MN1.g"
to = "pin"
points = [[0.27083, 0.31349], [0.27083, 0.31349]]

[[path]]
net = "enb"
layer = "Metal1"
from = "MP1.g"
to = "pin"
points = [[0.27083, 0.55423], [0.27083, 0.64815]]

# enb crosses the middle wall in Metal2
[[path]]
net = "enb"
layer = "Metal2"
from = "MP1.g"
to = "MN2.g"
points = [[0.27083, 0.55423], [0.27083, 0.42593], [0.59583, 0.42593], [0.59583, 0.31349]]

