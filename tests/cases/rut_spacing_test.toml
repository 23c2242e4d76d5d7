# rut_spacing_test template

cell = "rut_spacing_test"
schematic = "xschem/rut_spacing_test.sch"
seed = 5

[genetic]
population = 4
generations = 3

# two copies of the flip-flop stand-in, output edges apart
[[instance]]
name = "x1"
template = "rut_spacing_copy"
seed = 1
copy = 1
orientation = "R0"

[[instance]]
name = "x2"
template = "rut_spacing_copy"
seed = 1
copy = 2
orientation = "R0"

[tree]
x1 = { right = "x2" }
