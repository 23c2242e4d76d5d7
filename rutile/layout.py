"""GDS writer"""

# GDS property attribute that carries a shape's net name
NET_PROPERTY = 1
