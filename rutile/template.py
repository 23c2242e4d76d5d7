"""Template reader"""

from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from rutile.errors import RutileError
from rutile.netlist import NetlistError, Subckt, read_subckt

SECTIONS = {"cell", "schematic", "seed", "genetic", "routing", "device", "tree",
            "group", "pin", "net", "path", "instance", "left_sites"}
LAYERS = {"Metal1", "GatPoly", "Metal2"}
NET_CLASSES = {"sensitive", "immune", "generating"}
GROUP_KINDS = {"symmetry", "matching"}
ORIENTATIONS = {"R0", "MY"}


class TemplateError(RutileError):
    """A template can't be read or disagrees with its schematic."""


@dataclass
class DeviceSpec:
    name: str
    fingers: list
    flips: list
    anchor: str = "channel"
    split: bool = False


@dataclass
class PinSpec:
    net: str
    x: float
    y: float
    size: tuple = ()            # (width, height) of the access pad in um, where the template gives one


@dataclass
class NetSpec:
    name: str
    kind: str = "immune"
    copy: int | None = None
    critical: bool = False


@dataclass
class PathSpec:
    net: str
    layer: str
    points: list
    start: str | None = None
    end: str | None = None
    width: float | None = None


@dataclass
class GroupSpec:
    kind: str
    devices: list


@dataclass
class InstanceSpec:
    name: str
    template: str
    seed: int
    orientation: str = "R0"
    copy: int | None = None


@dataclass
class Template:
    path: Path
    cell: str
    schematic: str
    seed: int
    genetic: dict
    routing: dict
    devices: dict
    tree: dict                  # node -> {"above": name | None, "right": name | None}
    root: str
    groups: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    nets: dict = field(default_factory=dict)
    paths: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    netlist: Subckt | None = None
    left_sites: int = 0         # free sites at the left edge, for access pins

    def net_class(self, net: str) -> str:
        spec = self.nets.get(net)
        return spec.kind if spec else "immune"

    @property
    def critical(self) -> set:
        """Nets marked critical, or given a copy of their own."""
        return {name for name, spec in self.nets.items() if spec.critical or spec.copy is not None}


def is_seed(value) -> bool:
    """A seed is a whole number of 0 or more; the random generator takes -1 and True as 1."""
    return isinstance(value, int) and not isinstance(value, bool) and value >= 0


def _fail(path, message):
    raise TemplateError(f"{path}: {message}")


def _counts(path, table, name):
    if not isinstance(table, dict):
        _fail(path, f"[{name}] must be a table")
    for key, number in table.items():
        if not isinstance(number, int) or isinstance(number, bool) or number < 1:
            _fail(path, f"[{name}] {key} must be a whole count of 1 or more, not {number!r}")
    return dict(table)


def _fraction(path, where, number):
    if not isinstance(number, (int, float)) or not 0.0 <= number <= 1.0:
        _fail(path, f"{where}: {number!r} is not a fraction of the cell")
    return float(number)


def _cycle(parents: dict, start: str) -> str:
    """The loop of parents that a node without a way to the root sits on, as text."""
    seen, node = [], start
    while node not in seen:
        seen.append(node)
        node = parents[node][0]
    loop = seen[seen.index(node):]
    return " names ".join(loop[::-1] + [loop[-1]]) if len(loop) > 1 else f"{node} names itself"


def template_path(project: Path, cell: str) -> Path:
    return Path(project) / "templates" / f"{cell}.toml"


def nesting(path: str | Path, trail: tuple = ()) -> list:
    """Templates that a template nests, deepest first, each once.

    A template that nests itself, directly or through others, stops here.
    """
    path = Path(path).resolve()
    data = _load(path)
    cell = data.get("cell", path.stem)
    trail = trail + (cell,)
    found = []
    for entry in data.get("instance", []):
        name = entry.get("template") if isinstance(entry, dict) else None
        if not isinstance(name, str):
            _fail(path, "an [[instance]] needs a template")
        if name in trail:
            loop = " nests ".join(trail[trail.index(name):] + (name,))
            _fail(path, f"template {name} nests itself: {loop}")
        nested = template_path(path.parent.parent, name)
        if not nested.is_file():
            _fail(path, f"[[instance]] {entry.get('name', '?')} names the unknown template {name} "
                        f"(no {nested})")
        for deeper in nesting(nested, trail) + [nested]:
            if deeper not in found:
                found.append(deeper)
    return found


def default_netlist(template_path: Path, cell: str) -> Path:
    root = template_path.resolve().parent.parent
    return root / "build" / "schem" / f"{cell}.spice"


def _load(path: Path) -> dict:
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TemplateError(f"missing template {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: garbled TOML: {error}") from None


def _key(path: str | Path, key: str) -> str:
    path = Path(path)
    value = _load(path).get(key)
    if not isinstance(value, str) or not value:
        _fail(path, f"missing '{key}'")
    return value


def schematic_of(path: str | Path) -> str:
    """The schematic that a template names, relative to the project."""
    return _key(path, "schematic")


def cell_of(path: str | Path) -> str:
    """The cell that a template draws, which must match its file name."""
    cell = _key(path, "cell")
    _check_name(Path(path), cell)
    return cell


def _check_name(path: Path, cell) -> None:
    if cell != path.stem:
        _fail(path, f"the template names the cell {cell!r}, but its file is named for {path.stem}; "
                    f"rename one so that both are {path.stem} or both are {cell}")


def read(path: str | Path, netlist: Subckt | str | Path | None = None) -> Template:
    """Read a template and hold it against the schematic's netlist."""
    path = Path(path)
    data = _load(path)

    unknown = sorted(set(data) - SECTIONS)
    if unknown:
        _fail(path, f"unknown section {', '.join(unknown)}")
    for key in ("cell", "schematic", "seed", "tree"):
        if key not in data:
            _fail(path, f"missing '{key}'")
    if "device" not in data and "instance" not in data:
        _fail(path, "missing 'device' (a template needs devices or instances)")
    cell = data["cell"]
    _check_name(path, cell)
    if not is_seed(data["seed"]):
        _fail(path, f"seed must be a whole number of 0 or more, not {data['seed']!r}")
    left_sites = data.get("left_sites", 0)
    if not is_seed(left_sites):
        _fail(path, f"left_sites must be a whole number of 0 or more, not {left_sites!r}")

    # schematic netlist
    if netlist is None:
        netlist = default_netlist(path, cell)
    if not isinstance(netlist, Subckt):
        try:
            netlist = read_subckt(netlist, cell)
        except NetlistError as error:
            raise TemplateError(f"{path}: {error} (run 'rutile schem {cell}' first)") from None

    # devices
    devices = {}
    for entry in data.get("device", []):
        name = entry.get("name")
        if name is None:
            _fail(path, "a [[device]] has no name")
        if name in devices:
            _fail(path, f"device {name} is listed twice")
        if name not in netlist.devices:
            _fail(path, f"device {name} is not in the schematic of {cell}")
        fingers = entry.get("fingers", [1])
        flips = entry.get("flip", [False, True])
        if not fingers or any(not isinstance(f, int) or f < 1 for f in fingers):
            _fail(path, f"device {name}: fingers must be a list of counts")
        if not flips or any(not isinstance(f, bool) for f in flips):
            _fail(path, f"device {name}: flip must be a list of true and false")
        anchor = entry.get("anchor", "channel")
        if anchor not in ("channel", "rail"):
            _fail(path, f"device {name}: anchor must be channel or rail, not {anchor}")
        split = entry.get("split", False)
        if not isinstance(split, bool):
            _fail(path, f"device {name}: split must be true or false")
        extra = set(entry) - {"name", "fingers", "flip", "anchor", "split"}
        if extra:
            _fail(path, f"device {name}: unknown key {', '.join(sorted(extra))}")
        devices[name] = DeviceSpec(name, list(fingers), list(flips), anchor, split)
    missing = sorted(set(netlist.devices) - set(devices))
    if missing:
        _fail(path, f"schematic device {', '.join(missing)} is not in the template")

    # nested templates
    instances = []
    for entry in data.get("instance", []):
        name = entry.get("name")
        if not name or "template" not in entry:
            _fail(path, "an [[instance]] needs a name and a template")
        extra = set(entry) - {"name", "template", "seed", "orientation", "copy"}
        if extra:
            _fail(path, f"instance {name}: unknown key {', '.join(sorted(extra))}")
        if "seed" not in entry:
            _fail(path, f"instance {name} has no seed")
        if not is_seed(entry["seed"]):
            _fail(path, f"instance {name}: seed must be a whole number of 0 or more, not {entry['seed']!r}")
        orientation = entry.get("orientation")
        if orientation not in ORIENTATIONS:
            _fail(path, f"instance {name}: orientation must be one of {', '.join(sorted(ORIENTATIONS))}, "
                        f"not {orientation!r}")
        copy = entry.get("copy")
        if copy is not None and (not isinstance(copy, int) or isinstance(copy, bool) or copy < 1):
            _fail(path, f"instance {name}: copy must be a count of 1 or more")
        if entry["template"] == cell:
            _fail(path, f"instance {name}: template {cell} nests itself")
        if not template_path(path.resolve().parent.parent, entry["template"]).is_file():
            _fail(path, f"instance {name} names the unknown template {entry['template']}")
        if name in devices or any(i.name == name for i in instances):
            _fail(path, f"instance {name} is listed twice or shares a device's name")
        placed = netlist.instances.get(name)
        if placed is None:
            _fail(path, f"instance {name} is not in the schematic of {cell}")
        if placed[0] != entry["template"]:
            _fail(path, f"instance {name} is a {placed[0]} in the schematic, not a {entry['template']}")
        instances.append(InstanceSpec(name, entry["template"], entry["seed"], orientation, copy))
    unplaced = sorted(set(netlist.instances) - {i.name for i in instances})
    if unplaced:
        _fail(path, f"schematic instance {', '.join(unplaced)} is not in the template")
    nodes = set(devices) | {i.name for i in instances}

    # tree
    tree_data = dict(data["tree"])
    root = tree_data.pop("root", None)
    tree = {}
    for node, links in tree_data.items():
        if node not in nodes:
            _fail(path, f"tree node {node} is neither a device nor an instance")
        if not isinstance(links, dict) or set(links) - {"above", "right"}:
            _fail(path, f"tree node {node} takes only 'above' and 'right'")
        for side, child in links.items():
            if child not in nodes:
                _fail(path, f"tree node {node}: {side} names unknown node {child}")
        tree[node] = {"above": links.get("above"), "right": links.get("right")}
    parents = {}
    for node, links in tree.items():
        for child in links.values():
            if child:
                parents.setdefault(child, []).append(node)
    for child, named_by in sorted(parents.items()):
        if len(named_by) > 1:
            _fail(path, f"tree node {child} has two parents, {' and '.join(sorted(named_by))}")
    tops = sorted(nodes - set(parents))
    if root is None:
        if not tops:
            _fail(path, f"the tree has no root, because every node is a child: {_cycle(parents, sorted(nodes)[0])}")
        if len(tops) != 1:
            _fail(path, f"the tree needs one root, found {', '.join(tops)}")
        root = tops[0]
    elif root not in nodes:
        _fail(path, f"tree root {root} is neither a device nor an instance")
    elif root in parents:
        _fail(path, f"tree root {root} is the child of {parents[root][0]}")
    elif tops != [root]:
        _fail(path, f"tree root {root} does not reach {', '.join(t for t in tops if t != root)}, which no node names")
    for node in nodes:
        tree.setdefault(node, {"above": None, "right": None})

    # every node must hang from the root; a node left over sits on a cycle
    reached, stack = set(), [root]
    while stack:
        node = stack.pop()
        if node not in reached:
            reached.add(node)
            stack += [child for child in tree[node].values() if child]
    lost = sorted(nodes - reached)
    if lost:
        _fail(path, f"tree nodes {', '.join(lost)} do not hang from the root {root}: {_cycle(parents, lost[0])}")

    # groups, pins, nets, paths
    groups = []
    for entry in data.get("group", []):
        kind = entry.get("kind")
        if kind not in GROUP_KINDS:
            _fail(path, f"group kind {kind!r} is not one of {', '.join(sorted(GROUP_KINDS))}")
        members = entry.get("devices", [])
        for member in members:
            if member not in devices:
                _fail(path, f"group names unknown device {member}")
        groups.append(GroupSpec(kind, list(members)))

    nets = netlist.nets
    pins = []
    for entry in data.get("pin", []):
        net = entry.get("net")
        if net not in netlist.ports:
            _fail(path, f"pin {net!r} is not a port of {cell}")
        if net in {pin.net for pin in pins}:
            _fail(path, f"port {net} has two [[pin]] entries")
        extra = set(entry) - {"net", "x", "y", "width", "height"}
        if extra:
            _fail(path, f"pin {net}: unknown key {', '.join(sorted(extra))}")
        size = ()
        if "width" in entry or "height" in entry:
            size = tuple(entry.get(key) for key in ("width", "height"))
            if any(isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0 for value in size):
                _fail(path, f"pin {net}: width and height must both be lengths in um above 0, not {size!r}")
        pins.append(PinSpec(net, _fraction(path, f"pin {net} x", entry.get("x")),
                            _fraction(path, f"pin {net} y", entry.get("y")), size))

    net_specs = {}
    for entry in data.get("net", []):
        name = entry.get("name")
        if name not in nets:
            _fail(path, f"net {name!r} is not in the schematic")
        kind = entry.get("class", "immune")
        if kind not in NET_CLASSES:
            _fail(path, f"net {name}: class {kind!r} is not one of {', '.join(sorted(NET_CLASSES))}")
        critical = entry.get("critical", False)
        if not isinstance(critical, bool):
            _fail(path, f"net {name}: critical must be true or false")
        copy = entry.get("copy")
        if copy is not None and (not isinstance(copy, int) or isinstance(copy, bool) or copy < 1):
            _fail(path, f"net {name}: copy must be a count of 1 or more")
        net_specs[name] = NetSpec(name, kind, copy, critical)

    paths = []
    for number, entry in enumerate(data.get("path", []), 1):
        net, layer = entry.get("net"), entry.get("layer")
        if net not in nets:
            _fail(path, f"path {number}: net {net!r} is not in the schematic")
        if layer not in LAYERS:
            _fail(path, f"path {number}: layer {layer!r} is not one of {', '.join(sorted(LAYERS))}")
        points = entry.get("points", [])
        if len(points) < 2:
            _fail(path, f"path {number}: needs two points or more")
        points = [(_fraction(path, f"path {number}", p[0]), _fraction(path, f"path {number}", p[1])) for p in points]
        ends = [entry.get("from"), entry.get("to")]
        if "pin" in ends and net not in {pin.net for pin in pins}:
            _fail(path, f"path {number} ends on the pin of port {net}, but the template has no [[pin]] for {net}")
        paths.append(PathSpec(net, layer, points, *ends, entry.get("width")))

    return Template(path=path, cell=cell, schematic=data["schematic"], seed=data["seed"],
                    genetic=_counts(path, data.get("genetic", {}), "genetic"),
                    routing=_counts(path, data.get("routing", {}), "routing"),
                    devices=devices, tree=tree, root=root, groups=groups, pins=pins,
                    nets=net_specs, paths=paths, instances=instances, netlist=netlist, left_sites=left_sites)
