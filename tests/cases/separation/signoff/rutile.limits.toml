# separation case limit
[[spec]]
name = "spacing_rut_sep_test"
figure = "spacing.rut_sep_test_min_um"
min = 0.30
unit = "um"
about = "least edge-to-edge distance between n1 (copy 1) and n2 (copy 2). The separation cost holds their gate pads 0.36 um apart, and without it they close to the Metal1 space of 0.18 um"
