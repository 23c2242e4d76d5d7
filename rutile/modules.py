"""Transistor modules"""

from __future__ import annotations

from dataclasses import dataclass

from rutile.netlist import Device
from rutile.tech import Tech


@dataclass(frozen=True)
class Rules:
    """Rule values the module and frame geometry need, in nm."""

    grid: int
    margin: int            # box edge to active: half the active space, or what the pSD edge needs
    end: int               # active edge to gate edge past an end contact
    contacted: int         # gate edge to gate edge across a contact column
    plain: int             # gate edge to gate edge across a shared column without contact
    cont: int
    cont_space: int
    cont_active: int       # active enclosure of a contact
    cont_poly: int         # poly enclosure of a contact
    cont_gate: int         # contact on active to gate
    gate_cont_active: int  # contact on poly to active
    endcap: int
    poly_width: int
    poly_space: int
    poly_active: int
    m1_width: int
    m1_space: int
    m1_endcap: int
    m1_area: int           # nm2
    via1: int
    via1_space: int
    m1_via1: int           # Metal1 enclosure of Via1, and on the endcap sides
    m1_via1_end: int
    m2_width: int
    m2_space: int
    m2_via1: int           # Metal2 enclosure of Via1, and on the endcap sides
    m2_via1_end: int
    m2_area: int           # nm2

    @classmethod
    def from_tech(cls, tech: Tech) -> "Rules":
        grid = tech.nm("grid")
        half_space = tech.nm("active_space") / 2
        cont, cont_active, cont_gate = tech.nm("cont_size"), tech.nm("cont_active_enclosure"), tech.nm("active_cont_poly_space")
        return cls(
            grid=grid,
            margin=max(int(-(-half_space // grid) * grid),
                       tech.nm("psd_active_enclosure") - tech.row.psd_overhang),
            end=max(cont_active + cont + cont_gate, tech.nm("active_sd_extension")),
            contacted=2 * cont_gate + cont,
            plain=tech.nm("poly_space"),
            cont=cont,
            cont_space=tech.nm("cont_space"),
            cont_active=cont_active,
            cont_poly=tech.nm("cont_poly_enclosure"),
            cont_gate=cont_gate,
            gate_cont_active=tech.nm("poly_cont_active_space"),
            endcap=tech.nm("poly_endcap"),
            poly_width=tech.nm("poly_width"),
            poly_space=tech.nm("poly_space"),
            poly_active=tech.nm("poly_active_space"),
            m1_width=tech.nm("m1_width"),
            m1_space=tech.nm("m1_space"),
            m1_endcap=tech.nm("m1_cont_endcap"),
            m1_area=int(round(tech.um("m1_area") * 1e6)),
            via1=tech.nm("via1_size"),
            via1_space=tech.nm("via1_space"),
            m1_via1=tech.nm("m1_via1_enclosure"),
            m1_via1_end=tech.nm("m1_via1_endcap"),
            m2_width=tech.nm("m2_width"),
            m2_space=tech.nm("m2_space"),
            m2_via1=tech.nm("m2_via1_enclosure"),
            m2_via1_end=tech.nm("m2_via1_endcap"),
            m2_area=int(round(tech.um("m2_area") * 1e6)),
        )


@dataclass(frozen=True)
class Frame:
    """Vertical plan of the row, in nm."""

    height: int
    n_top: int       # NMOS actives end here, at the channel
    p_bottom: int    # PMOS actives start here
    n_floor: int     # lowest NMOS active edge
    p_ceiling: int   # highest PMOS active edge

    @classmethod
    def from_tech(cls, tech: Tech) -> "Frame":
        row = tech.row
        tie_half = row.tie_width // 2
        return cls(
            height=row.height,
            n_top=row.nwell_bottom - tech.nm("nwell_nactive_space"),
            p_bottom=max(row.nwell_bottom + tech.nm("nwell_pactive_enclosure"),
                         row.psd_band_bottom + tech.nm("psd_pgate_enclosure")),
            n_floor=max(tie_half + tech.nm("active_space"), row.psd_tie_top + tech.nm("psd_ngate_space")),
            p_ceiling=min(row.height - tie_half - tech.nm("active_space"),
                          row.psd_band_top - tech.nm("psd_pgate_enclosure")),
        )

    def band_room(self, band: str) -> int:
        return self.n_top - self.n_floor if band == "n" else self.p_ceiling - self.p_bottom

    def active_span(self, band: str, width: int, level: int = 0, anchor: str = "channel") -> tuple[int, int]:
        """Bottom and top of an active, stacked level nm away from its anchor edge."""
        if anchor == "rail":
            if band == "n":
                return self.n_floor + level, self.n_floor + level + width
            return self.p_ceiling - level - width, self.p_ceiling - level
        if band == "n":
            return self.n_top - level - width, self.n_top - level
        return self.p_bottom + level, self.p_bottom + level + width


@dataclass(frozen=True)
class Module:
    """One way to draw a device: finger count and source/drain flip.

    x values are box-relative nm; the box carries half the active space on
    each side so that two boxes side by side are legal.
    """

    device: str
    band: str
    fingers: int
    flip: bool
    width: int
    height: int                 # active height of one finger
    gate_net: str
    column_nets: tuple
    columns: tuple              # diffusion column centres
    gates: tuple                # gate centres
    gate_length: int
    anchor: str = "channel"     # active against the channel, or against the rail
    split: bool = False         # columns set back so that gate contacts stack beside them

    @property
    def left_net(self) -> str:
        return self.column_nets[0]

    @property
    def right_net(self) -> str:
        return self.column_nets[-1]

    @property
    def name(self) -> str:
        rail = ".rail" if self.anchor == "rail" else ""
        split = ".split" if self.split else ""
        return f"{self.device}.f{self.fingers}{'r' if self.flip else ''}{rail}{split}"


ANCHORS = ("channel", "rail")


def setback(rules: Rules, length: int) -> int:
    """How far a split-gate module moves its columns away from the gate.

    A column that carries its net across the channel is a Metal1 wall. A
    gate-contact pad centred on the gate must keep M1.b to it, so the
    column sits a wire half-width, M1.b and a pad half-width from the gate.
    """
    needed = rules.m1_width // 2 + rules.m1_space + rules.cont // 2 + rules.m1_endcap
    usual = length // 2 + rules.cont_gate + rules.cont // 2
    return max(0, -(-(needed - usual) // rules.grid) * rules.grid)


def build_module(rules: Rules, device: Device, fingers: int, flip: bool, anchor: str = "channel",
                 split: bool = False) -> Module:
    if fingers < 1:
        raise ValueError(f"{device.name}: a module needs at least one finger")
    if device.w % fingers:
        raise ValueError(f"{device.name}: width {device.w} nm does not split into {fingers} fingers")
    if anchor not in ANCHORS:
        raise ValueError(f"{device.name}: anchor must be one of {', '.join(ANCHORS)}, not {anchor}")
    length = device.l
    first, second = (device.d, device.s) if flip else (device.s, device.d)
    nets = tuple(first if i % 2 == 0 else second for i in range(fingers + 1))

    # columns and gates from the left box edge
    extra = setback(rules, length) if split else 0
    x0 = rules.margin
    gates, columns = [], []
    columns.append(x0 + rules.cont_active + rules.cont // 2)
    gate_left = x0 + rules.end + extra
    for i in range(fingers):
        gates.append(gate_left + length // 2)
        gate_right = gate_left + length
        columns.append(gate_right + rules.cont_gate + extra + rules.cont // 2)
        gate_left = gate_right + rules.contacted + 2 * extra
    active = 2 * (rules.end + extra) + fingers * length + (fingers - 1) * (rules.contacted + 2 * extra)
    return Module(device=device.name, band=device.kind, fingers=fingers, flip=flip,
                  width=active + 2 * rules.margin, height=device.w // fingers, gate_net=device.g,
                  column_nets=nets, columns=tuple(columns), gates=tuple(gates), gate_length=length,
                  anchor=anchor, split=split)


def modules_for(rules: Rules, device: Device, fingers=(1,), flips=(False, True), anchor="channel",
                split=False) -> list[Module]:
    return [build_module(rules, device, f, flip, anchor, split) for f in fingers for flip in flips]


def overlap(rules: Rules, left: Module, right: Module, contacted: bool = True) -> int:
    """How far the right box slides into the left one when they share a column.

    Zero unless both lie in one band against one edge and the facing
    columns carry one net.
    A shared column without a contact brings the gates to poly spacing,
    except beside a split-gate module, which keeps its contacted setback.
    """
    if left.band != right.band or left.anchor != right.anchor or left.right_net != right.left_net:
        return 0
    alone = 2 * (rules.end + rules.margin)
    if contacted or left.split or right.split:
        return alone - rules.contacted
    return alone - rules.plain
