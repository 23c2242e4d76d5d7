# rut_spacing_copy template

# The copy spacing tests draw this cell's layout by hand, so its schematic
# is never exported. The template only has to be there for its parent.
cell = "rut_spacing_copy"
schematic = "xschem/rut_spacing_copy.sch"
seed = 1

[genetic]
population = 2
generations = 1

[[device]]
name = "MN1"

[[device]]
name = "MP1"

[tree]
MN1 = { above = "MP1" }
