"""Pin antenna areas"""

from __future__ import annotations

from rutile.errors import BuildError
from rutile.layout import NET_PROPERTY

CONDUCTORS = ("gatpoly", "activ", "cont", "metal1", "via1", "metal2")

# layers that touch through a cut; "diffusion" is active outside the gates
JOINS = (("gatpoly", "cont"), ("diffusion", "cont"), ("metal1", "cont"), ("metal1", "via1"), ("metal2", "via1"))

# figures of which a pin of each direction must have at least one; an input
# may reach diffusion alone, as the input of a pass gate does
NEEDED = {"INPUT": ("gate", "diffusion"), "OUTPUT": ("diffusion",), "INOUT": ("gate", "diffusion")}


def _layers(layout, cell, tech) -> tuple[dict, dict]:
    """Every shape of each conductor, merged, and the shapes that carry each net."""
    import klayout.db as db

    everything, named = {}, {}
    for name in CONDUCTORS:
        everything[name], named[name] = db.Region(), {}
        index = layout.find_layer(*tech.layer(name))
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
        while not shapes.at_end():
            shape = shapes.shape()
            polygon = shape.polygon.transformed(shapes.trans())
            everything[name].insert(polygon)
            net = shape.property(NET_PROPERTY)
            if net is not None:
                named[name].setdefault(str(net), db.Region()).insert(polygon)
            shapes.next()
        everything[name].merge()
    everything["diffusion"] = everything["activ"] - everything["gatpoly"]
    return everything, named


def _reach(everything: dict, pad) -> dict:
    """The conductors joined to a pin pad, layer by layer."""
    import klayout.db as db

    reached = {name: db.Region() for name in everything}
    reached["metal1"] = everything["metal1"].interacting(pad)
    grown = True
    while grown:
        grown = False
        for first, second in JOINS:
            for source, target in ((first, second), (second, first)):
                found = (reached[target] + everything[target].overlapping(reached[source])).merged()
                if found.area() > reached[target].area():
                    reached[target], grown = found, True
    return reached


def pin_areas(layout, cell, tech, pads: dict) -> dict:
    """Gate and diffusion area in nm2 on the net of each pin pad.

    The areas are taken from the shapes joined to the pad through contacts and
    vias, then held against the shapes that carry the pin's net name, so a
    wiring open or a wrong nested net name stops the LEF.
    """
    everything, named = _layers(layout, cell, tech)
    areas = {}
    for pin, pad in pads.items():
        reached = _reach(everything, pad)
        gate = (reached["gatpoly"] & everything["activ"]).area()
        diffusion = reached["diffusion"].area()

        # compare with the areas named after the pin
        own = {layer: shapes.get(pin) for layer, shapes in named.items()}
        named_gate = (own["gatpoly"] & everything["activ"]).area() if own["gatpoly"] else 0
        named_diffusion = own["activ"].merged().area() if own["activ"] else 0
        if (gate, diffusion) != (named_gate, named_diffusion):
            raise BuildError(f"pin {pin} of {cell.name} reaches {_um2(gate)} um2 of gate and {_um2(diffusion)} um2 "
                             f"of diffusion through its wiring, but the shapes named {pin} hold {_um2(named_gate)} "
                             f"and {_um2(named_diffusion)} um2")
        areas[pin] = {"gate": gate, "diffusion": diffusion}
    return areas


def _um2(area: int) -> str:
    """nm2 as um2 to four decimals, rounded half up, without trailing zeros as the kit writes them."""
    steps = (area + 50) // 100
    return f"{steps // 10000}.{steps % 10000:04d}".rstrip("0").rstrip(".")


def antenna_lines(cell: str, pin: str, direction: str, areas: dict) -> list[str]:
    """The antenna statements of one signal pin, in the kit's layout."""
    figures = {kind: _um2(area) for kind, area in areas.items() if _um2(area) != "0"}
    needed = NEEDED.get(direction, ())
    if needed and not any(kind in figures for kind in needed):
        raise BuildError(f"{direction.lower()} pin {pin} of {cell} has no {' or '.join(needed)} area "
                         "on its net, so it has no antenna figure")
    lines = []
    if "diffusion" in figures:
        lines.append(f"    ANTENNADIFFAREA {figures['diffusion']} LAYER Metal1 ;")
    if "gate" in figures:
        lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {figures['gate']} LAYER Metal1 ;"]
    return lines
