"""LEF macro writer"""

from __future__ import annotations

import re
from collections.abc import Mapping
from pathlib import Path

from rutile.antenna import antenna_lines, pin_areas
from rutile.errors import BuildError
from rutile.layout import NET_PROPERTY

DIRECTIONS = {"INPUT", "OUTPUT", "INOUT", "FEEDTHRU"}
USES = {"SIGNAL", "POWER", "GROUND", "CLOCK", "ANALOG", "TIEOFF", "SCAN"}
ABUTMENT_USES = {"POWER", "GROUND"}

# generator layer name -> LEF layer name
ROUTING_LAYERS = {"metal1": "Metal1", "metal2": "Metal2"}


def _fail(message: str):
    raise BuildError(message)


def _port_list(ports) -> list[tuple[str, str, str]]:
    if isinstance(ports, Mapping):
        entries = [(name, *value) for name, value in ports.items()]
    else:
        entries = [tuple(entry) for entry in ports]
    result, seen = [], set()
    for entry in entries:
        if len(entry) != 3:
            _fail(f"port entry {entry!r} must be (name, direction, use)")
        name, direction, use = (str(value) for value in entry)
        if name in seen:
            _fail(f"port {name} is listed twice")
        if direction.upper() not in DIRECTIONS:
            _fail(f"port {name} has unknown direction '{direction}'")
        if use.upper() not in USES:
            _fail(f"port {name} has unknown use '{use}'")
        seen.add(name)
        result.append((name, direction.upper(), use.upper()))
    return result


def _read_cell(gds_path: Path, cell_name: str):
    import klayout.db as db

    if not gds_path.is_file():
        _fail(f"missing GDS {gds_path}")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        _fail(f"can't read GDS {gds_path}: {error}")
    if abs(layout.dbu - 0.001) > 1e-9:
        _fail(f"{gds_path} has a database unit of {layout.dbu} um, expected 0.001 um")
    cell = layout.cell(cell_name)
    if cell is None:
        _fail(f"{gds_path} has no cell '{cell_name}'")
    return layout, cell


def _boundary(layout, cell, tech, gds_path: Path) -> tuple[int, int]:
    import klayout.db as db

    index = layout.find_layer(*tech.layer("boundary"))
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        _fail(f"cell {cell.name} in {gds_path} has no prBoundary")
    box = region.bbox()
    if box.left != 0 or box.bottom != 0:
        _fail(f"prBoundary of {cell.name} starts at ({box.left}, {box.bottom}) nm, not at the origin")
    return box.width(), box.height()


def _nets_on(layout, cell, layer: tuple[int, int], layer_name: str) -> dict:
    """Polygons of one layer, merged by net name"""
    import klayout.db as db

    nets: dict[str, db.Region] = {}
    index = layout.find_layer(*layer)
    if index is None:
        return nets
    shapes = cell.begin_shapes_rec(index)
    shapes.shape_flags = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
    while not shapes.at_end():
        shape = shapes.shape()
        net = shape.property(NET_PROPERTY)
        if net is None or str(net) == "":
            _fail(f"{layer_name} {shape} in {cell.name} has no net property")
        nets.setdefault(str(net), db.Region()).insert(shape.polygon.transformed(shapes.trans()))
        shapes.next()
    return {net: region.merged() for net, region in nets.items()}


def _rectangles(region, what: str) -> list[tuple[int, int, int, int]]:
    import klayout.db as db

    rectangles = []
    for polygon in region.merged().each():
        for part in polygon.decompose_convex(db.Polygon.PO_any):
            if not part.is_box():
                _fail(f"{what} is not Manhattan at {part}")
            box = part.bbox()
            rectangles.append((box.left, box.bottom, box.right, box.top))
    return sorted(rectangles)


def _um(value: int) -> str:
    sign = "-" if value < 0 else ""
    whole, fraction = divmod(abs(value), 1000)
    if fraction == 0:
        return f"{sign}{whole}"
    return f"{sign}{whole}.{fraction:03d}".rstrip("0")


def _rect_lines(rectangles, indent: str) -> list[str]:
    return [f"{indent}RECT {' '.join(_um(value) for value in rectangle)} ;" for rectangle in rectangles]


def _source_name(gds_path: Path) -> str:
    cwd = Path.cwd()
    if gds_path.is_absolute() and gds_path.is_relative_to(cwd):
        return gds_path.relative_to(cwd).as_posix()
    return gds_path.as_posix()


def macro_size(text: str, name: str) -> tuple[float, float] | None:
    """Width and height in um of one MACRO of a LEF text, or None where it has no SIZE."""
    macro = re.search(rf"MACRO\s+{re.escape(name)}\s(.*?)END\s+{re.escape(name)}\b", text, re.S)
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", macro.group(1)) if macro else None
    return (float(size.group(1)), float(size.group(2))) if size else None


def landing_centres(pad, wiring, tech):
    """Where a Via1 of any orientation can be centred on a pin, at a Metal2 space from the cell's Metal2."""
    import klayout.db as db

    half = tech.nm("via1_size") // 2
    landing = (half + tech.nm("m1_via1_enclosure"), half + tech.nm("m1_via1_endcap"))
    metal2_pad = (half + tech.nm("m2_via1_enclosure"), half + tech.nm("m2_via1_endcap"))
    space = tech.nm("m2_space")

    # a landing that fits the pad exactly leaves a 2 nm square of centres, not an empty one
    centres = db.Region()
    for m1_x, m1_y in (landing, landing[::-1]):
        for m2_x, m2_y in (metal2_pad, metal2_pad[::-1]):
            centres += pad.sized(1 - m1_x, 1 - m1_y, 2) - wiring.sized(space + m2_x, space + m2_y, 2)
    return centres.merged()


def _check_access(cell: str, name: str, pad, wiring, tech) -> None:
    """Stop where no Via1 can be centred on a pin at a Metal2 space from the cell's Metal2.

    The router's landing may overhang a narrow pin, so only the cut's centre
    must lie on the pin here; the pin-access run judges the rest.
    """
    half = tech.nm("via1_size") // 2
    across, along = half + tech.nm("m2_via1_enclosure"), half + tech.nm("m2_via1_endcap")
    space = tech.nm("m2_space")
    for grow in ((space + across, space + along), (space + along, space + across)):
        if not (pad - wiring.sized(*grow, 2)).is_empty():
            return
    _fail(f"Metal2 leaves the access pad of {name} in {cell} no room for a Via1")


def close_gaps(obstruction, pins, tech):
    """Metal1 OBS with the gaps too narrow for a Metal1 wire filled.

    The router's pin access checks every candidate via against each OBS
    rectangle of the cell, and a flip-flop's few hundred rectangles made it
    take about a minute for each placement. No Metal1 wire with its spacing
    fits in such a gap, so filling it blocks nothing. The fill keeps a Metal1
    space plus half a Via1 landing from every pin, so that landings that
    overhang a pin see the cell's own metal only.
    """
    import klayout.db as db

    half_gap = (tech.nm("m1_width") + 2 * tech.nm("m1_space")) // 2
    keep = tech.nm("m1_space") + tech.nm("via1_size") // 2 + tech.nm("m1_via1_endcap")
    pin_region = db.Region()
    for region in pins:
        pin_region += region
    filled = obstruction.sized(half_gap).sized(-half_gap) - pin_region.sized(keep)
    return (filled + obstruction).merged()


def write_lef(gds_path, cell, ports, out_path, tech=None) -> Path:
    """Write the LEF macro of one generated cell"""
    import klayout.db as db

    if tech is None:
        from rutile.tech import load

        tech = load()
    gds_path, out_path = Path(gds_path), Path(out_path)
    port_list = _port_list(ports)

    # read the cell and its frame
    layout, top = _read_cell(gds_path, cell)
    width, height = _boundary(layout, top, tech, gds_path)

    # collect routing metal by net, and each port's access pad from the pin shapes
    metal = {name: _nets_on(layout, top, tech.layer(name), lef_name)
             for name, lef_name in ROUTING_LAYERS.items()}
    pads = _nets_on(layout, top, tech.layer("metal1_pin"), "Metal1 pin")
    for name, _, _ in port_list:
        if name not in metal["metal1"] or metal["metal1"][name].is_empty():
            _fail(f"port {name} of {cell} has no Metal1 shape; give it a [[pin]] in the template, or a Metal1 path")
        if name not in pads or pads[name].is_empty():
            _fail(f"port {name} of {cell} has no Metal1 pin shape")
    wiring = db.Region()
    for region in metal["metal2"].values():
        wiring += region
    for name, _, use in port_list:
        if use not in ABUTMENT_USES:
            _check_access(cell, name, pads[name], wiring, tech)

    # gate and diffusion on each signal net
    signals = {name: pads[name] for name, _, use in port_list if use not in ABUTMENT_USES}
    antenna = pin_areas(layout, top, tech, signals)

    # macro header
    lines = [
        f"# Generated by rutile.lef from {_source_name(gds_path)}; do not edit",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {_um(width)} BY {_um(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {tech.row.site_name} ;",
    ]

    # pins in port order
    for name, direction, use in port_list:
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in ABUTMENT_USES:
            lines.append("    SHAPE ABUTMENT ;")
        else:
            lines += antenna_lines(cell, name, direction, antenna[name])
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += _rect_lines(_rectangles(pads[name], f"Metal1 pin of net {name}"), "        ")
        lines += ["    END", f"  END {name}"]

    # obstructions from all other Metal1 and every Metal2
    inner = db.Region()
    for region in metal["metal1"].values():
        inner += region
    for name, _, _ in port_list:
        inner -= pads[name]
    inner = close_gaps(inner, [pads[name] for name, _, _ in port_list], tech)
    obstructions = []
    for lef_name, region in (("Metal1", inner), ("Metal2", wiring)):
        if not region.is_empty():
            obstructions.append(f"    LAYER {lef_name} ;")
            obstructions += _rect_lines(_rectangles(region, f"{lef_name} obstruction"), "      ")
    if obstructions:
        lines += ["  OBS", *obstructions, "  END"]

    lines += [f"END {cell}", "", "END LIBRARY", ""]

    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text("\n".join(lines))
    return out_path
