#!/usr/bin/env python3
"""Flip-flop template writer"""

# The copy, flip-flop and split-test templates hold their paths as fractions of the
# cell. This script keeps the same points in nm, where the plan can be read, and
# writes the three TOML files from them. Run it from the project root after you
# change a point, then build the cells.

import argparse
import sys
from pathlib import Path

HEIGHT = 3780

# copy: gate and column centres, nm, as the placer puts them (19 sites)
COPY_WIDTH = 9120
GATE = {1: 515, 2: 1160, 3: 2325, 4: 2970, 5: 3750, 6: 4395, 7: 4905, 8: 5550, 9: 6330, 10: 6975, 11: 7485,
        12: 8515}
COLUMN = {"cn": 260, "cp": 1550, "db": 2580, "m1": 3360, "m2": 5160, "s1": 5940, "s2": 7740, "Z": 8770}

# copy: heights, nm
N_PADS, MIDDLE, P_PADS = 1185, 1660, 2095
CN_LANE, CP_LANE, N_COLUMN = 700, 1610, 700
CLK_VIA, CLK_GATE = (250, 1660), (530, 1660)

# flip-flop: the parent's lanes and turns, nm
# Two free sites at the left edge hold the CLK access bar, whose free Metal1 must span one Metal2 pitch plus
# a Via1 landing along x, at a Metal2 space plus half a Via1 pad from the CLK via.
LEFT_SITES = 2
LEFT = LEFT_SITES * 480
FLOP_WIDTH, VOTER = LEFT + 3 * COPY_WIDTH + 3840, LEFT + 3 * COPY_WIDTH
CLK_PIN, CLK_BAR = 265, 350
D_LANE, Z1_LANE, Z2_LANE = 2505, 3325, 2915
D_LOW, D_CLIMB, D_DROP, CLK_DROP, VOTER_PADS = 1120, 900, 6850, 8000, 1750

# The z1 and z2 vias sit between two contacts of MP12, where their landing overlaps both pads. Next to one
# pad alone it would leave an M1.b notch.
Z_VIA = 2380

# CLK takes the top lane over the first copy, clear of D, and must pass under z1 over the second
CLK_LANE = {1: 3325, 2: 2915}

# D dips between the copy's two cp vias where CLK runs on the next lane up
D_DIP = {2: (3425, 5875, 2020)}


def header(cell: str, schematic: str, seed: int, genetic: tuple, routing: tuple) -> list:
    return [f"# {cell} template", "", "# Written by tools/flop_templates.py from its points in nm; edit them there.", "",
            f'cell = "{cell}"', f'schematic = "{schematic}"', f"seed = {seed}", "",
            "[genetic]", f"population = {genetic[0]}", f"generations = {genetic[1]}", "",
            "[routing]", f"population = {routing[0]}", f"generations = {routing[1]}", ""]


def path(width: int, comment: str, net: str, layer: str, start: str, end: str, points: list,
         wire: int | None = None) -> list:
    lines = [f"# {comment}"] if comment else []
    lines += ["[[path]]", f'net = "{net}"', f'layer = "{layer}"', f'from = "{start}"', f'to = "{end}"',
              "points = [" + ", ".join(f"[{x / width:.5f}, {y / HEIGHT:.5f}]" for x, y in points) + "]"]
    if wire is not None:
        lines.append(f"width = {wire / 1000}")
    return lines + [""]


def pin(width: int, net: str, x: int, y: int) -> list:
    return ["[[pin]]", f'net = "{net}"', f"x = {x / width:.5f}", f"y = {y / HEIGHT:.5f}", ""]


def copy_template() -> str:
    order = [1, 2, 3, 4, 6, 5, 7, 8, 10, 9, 11, 12]
    flips = {1: True, 2: False, 3: False, 4: False, 6: True, 5: True, 7: False, 8: False, 10: True, 9: True,
             11: False, 12: False}
    split = {2, 4, 6, 8, 10}
    lines = header("rut_tmrdff_copy", "xschem/rut_tmrdff_copy.sch", 1, (4, 2), (12, 60))

    # devices against their rails, split-gate modules where a column's gates differ or a wall is near
    lines.append("# every device against its rail; split columns take split-gate modules")
    for band in "NP":
        for number in order:
            lines += ["[[device]]", f'name = "M{band}{number}"', 'anchor = "rail"',
                      f"flip = [{str(flips[number]).lower()}]"]
            if number in split:
                lines.append("split = true")
        lines.append("")

    # tree: NMOS on the root's right spine, PMOS above
    nmos, pmos = [f"MN{n}" for n in order], [f"MP{n}" for n in order]
    lines += ["[tree]", f'{nmos[0]} = {{ above = "{pmos[0]}", right = "{nmos[1]}" }}']
    lines += [f'{left} = {{ right = "{right}" }}' for left, right in zip(nmos[1:], nmos[2:])]
    lines += [f'{left} = {{ right = "{right}" }}' for left, right in zip(pmos, pmos[1:])]
    lines.append("")

    # storage nodes and input pads
    for net in ("m1", "m2", "s1", "s2"):
        lines += ["[[net]]", f'name = "{net}"', 'class = "sensitive"', "critical = true", ""]
    lines += pin(COPY_WIDTH, "CLK", *CLK_VIA)
    lines += pin(COPY_WIDTH, "D", GATE[3] - 135, P_PADS)

    def add(*args):
        lines.extend(path(COPY_WIDTH, *args))

    # gate columns whose two gates share a net
    first = True
    for device, gate, net in (("1", 1, "CLK"), ("2", 2, "cn"), ("3", 3, "D"), ("5", 6, "m2"), ("7", 7, "m1"),
                              ("9", 10, "s2"), ("11", 11, "s1"), ("12", 12, "s2")):
        add("gate columns across the channel" if first else "", net, "GatPoly", f"MN{device}.g", f"MP{device}.g",
            [(GATE[gate], 1000), (GATE[gate], 2600)])
        first = False

    # cn jogs between the two contact rows
    add("clock jogs: cn from the master gate's NMOS to the feedback PMOS", "cn", "GatPoly", "MN4.g", "MP6.g",
        [(GATE[4], 1000), (GATE[4], MIDDLE), (GATE[5], MIDDLE), (GATE[5], 2400)])
    add("and from the slave gate's PMOS to the feedback NMOS", "cn", "GatPoly", "MP8.g", "MN10.g",
        [(GATE[8], 2780), (GATE[8], MIDDLE), (GATE[9], MIDDLE), (GATE[9], 1000)])

    # columns that carry their net across the channel
    first = True
    for net, start, end in (("cp", "MN2.d", "MP2.d"), ("db", "MN3.d", "MP3.d"), ("m1", "MN4.d", "MP4.d"),
                            ("m2", "MN7.d", "MP7.d"), ("s1", "MN8.d", "MP8.d"), ("s2", "MN11.d", "MP11.d"),
                            ("Z", "MN12.d", "MP12.d")):
        add("columns that join their bands" if first else "", net, "Metal1", start, end,
            [(COLUMN[net], 700), (COLUMN[net], 2900)])
        first = False

    # inputs: a gate contact for the top-level pin and a pad for the parent's via
    add("input pads: the gate contact is the access pad, the pin end takes the parent's via", "CLK", "Metal1",
        "MN1.g", "pin", [CLK_GATE, CLK_VIA])
    add("", "D", "Metal1", "MN3.g", "pin", [(GATE[3] - 135, N_PADS), (GATE[3] - 135, P_PADS)])

    # cn joins its bands through the second clock inverter's gate. The NMOS wire climbs beside the column's
    # centre line so that only the via landing draws a contact there. A row of contacts up the wide MN1 drain
    # would leave M1.b notches between their pads and the landing.
    add("cn joins its bands through the second clock inverter's gate", "cn", "Metal1", "MN1.d", "MN2.g",
        [(COLUMN["cn"], N_COLUMN), (COLUMN["cn"] + 80, N_COLUMN), (COLUMN["cn"] + 80, N_PADS), (GATE[2], N_PADS)])
    add("", "cn", "Metal1", "MP1.d", "MP2.g", [(COLUMN["cn"], 2900), (COLUMN["cn"], P_PADS), (GATE[2], P_PADS)])

    # storage nodes to the inverters they drive
    add("storage nodes to their inverters: m1 and s1 mid-channel", "m1", "Metal1", "MN4.d", "MN7.g",
        [(COLUMN["m1"], N_COLUMN), (COLUMN["m1"], MIDDLE), (GATE[7] - 105, MIDDLE), (GATE[7] - 105, 1720)])
    add("", "s1", "Metal1", "MN8.d", "MN11.g",
        [(COLUMN["s1"], N_COLUMN), (COLUMN["s1"], MIDDLE), (GATE[11] - 105, MIDDLE), (GATE[11] - 105, 1720)])
    add("m2 and s2 low, under them", "m2", "Metal1", "MN7.d", "MN5.g",
        [(COLUMN["m2"], N_COLUMN), (COLUMN["m2"], N_PADS), (GATE[6], N_PADS)])
    add("", "s2", "Metal1", "MN11.d", "MN9.g", [(COLUMN["s2"], N_COLUMN), (COLUMN["s2"], N_PADS), (GATE[10], N_PADS)])
    add("", "s2", "Metal1", "MN11.d", "MN12.g",
        [(COLUMN["s2"], N_COLUMN), (COLUMN["s2"], MIDDLE), (GATE[12] - 135, MIDDLE)])

    # clock lanes in Metal2
    add("cn lane in Metal2 under the NMOS contacts", "cn", "Metal2", "MN1.d", "MN4.g",
        [(COLUMN["cn"], CN_LANE), (GATE[4], CN_LANE), (GATE[4], N_PADS)])
    add("", "cn", "Metal2", "MN4.g", "MN10.g",
        [(GATE[4], N_PADS), (GATE[4], CN_LANE), (GATE[9], CN_LANE), (GATE[9], N_PADS)])
    add("cp lane in Metal2 between the contact rows", "cp", "Metal2", "MN2.d", "MP4.g",
        [(COLUMN["cp"], CP_LANE), (GATE[4], CP_LANE), (GATE[4], P_PADS)])
    add("", "cp", "Metal2", "MP4.g", "MN6.g", [(GATE[4], P_PADS), (GATE[4], CP_LANE), (GATE[5], CP_LANE), (GATE[5], N_PADS)])
    add("", "cp", "Metal2", "MN6.g", "MN8.g", [(GATE[5], N_PADS), (GATE[5], CP_LANE), (GATE[8], CP_LANE), (GATE[8], N_PADS)])
    add("", "cp", "Metal2", "MN8.g", "MP10.g",
        [(GATE[8], N_PADS), (GATE[8], CP_LANE), (GATE[9], CP_LANE), (GATE[9], P_PADS)])
    return "\n".join(lines)


def flop_template() -> str:
    d_via, d_gate, z_column = (LEFT + 2190, P_PADS), (LEFT + 2190, N_PADS), LEFT + COLUMN["Z"]
    clk_via = (LEFT + CLK_VIA[0], CLK_VIA[1])
    lines = header("rut_tmrdff_1", "xschem/rut_tmrdff_1.sch", 1, (2, 1), (12, 30))
    at = lines.index("[genetic]")
    lines[at:at] = ["# free sites at the left edge for the CLK access bar", f"left_sites = {LEFT_SITES}", ""]

    # copies, then the voter
    lines.append("# three copies in a fixed order and orientation, then the voter at the right end")
    for copy in (1, 2, 3):
        lines += ["[[instance]]", f'name = "x{copy}"', 'template = "rut_tmrdff_copy"', "seed = 1",
                  'orientation = "R0"', f"copy = {copy}", ""]
    lines += ["[[instance]]", 'name = "x4"', 'template = "rut_maj3_1"', "seed = 7", 'orientation = "R0"', ""]
    lines += ["[tree]", 'x1 = { right = "x2" }', 'x2 = { right = "x3" }', 'x3 = { right = "x4" }', ""]

    # top-level pins
    lines.append("# CLK in the free sites, D on the first copy's gate contact, and Q on the voter's output column")
    lines += pin(FLOP_WIDTH, "CLK", CLK_PIN, CLK_VIA[1])
    lines += pin(FLOP_WIDTH, "D", *d_gate)
    lines += pin(FLOP_WIDTH, "Q", VOTER + 3115, 1890)

    def add(*args):
        lines.extend(path(FLOP_WIDTH, *args))

    add("access pads join their copy's own wire; CLK as a bar as tall as the copy's pad", "CLK", "Metal1", "pin",
        "x1.CLK", [(CLK_PIN, CLK_VIA[1]), clk_via], CLK_BAR)
    add("", "D", "Metal1", "pin", "x1.D", [d_gate, d_via])

    # CLK and D from copy to copy
    first = True
    for copy in (1, 2):
        left, right = LEFT + COPY_WIDTH * (copy - 1), LEFT + COPY_WIDTH * copy
        add("CLK over each copy above D, down past the copy's Metal2 to the next copy's pad" if first else "",
            "CLK", "Metal2", f"x{copy}.CLK", f"x{copy + 1}.CLK",
            [(left + CLK_VIA[0], CLK_VIA[1]), (left + CLK_VIA[0], CLK_LANE[copy]), (left + CLK_DROP, CLK_LANE[copy]),
             (left + CLK_DROP, CLK_VIA[1]), (right + CLK_VIA[0], CLK_VIA[1])])
        dip = []
        if copy in D_DIP:
            start, end, low = D_DIP[copy]
            dip = [(left + start, D_LANE), (left + start, low), (left + end, low), (left + end, D_LANE)]
        add("D drops first and passes under the next CLK pad, then climbs before the copy's Metal2" if first else "",
            "D", "Metal2", f"x{copy}.D", f"x{copy + 1}.D",
            [(left + d_via[0], d_via[1]), (left + d_via[0], D_LANE), *dip, (left + D_DROP, D_LANE),
             (left + D_DROP, D_LOW), (right + D_CLIMB, D_LOW), (right + D_CLIMB, D_LANE), (right + d_via[0], D_LANE),
             (right + d_via[0], d_via[1])])
        first = False

    # copy outputs into the voter
    add("copy outputs: z3 straight into A, z2 and z1 over the last copy into B and C", "z3", "Metal2", "x3.Z", "x4.A",
        [(2 * COPY_WIDTH + z_column, VOTER_PADS), (VOTER + 510, VOTER_PADS)])
    add("", "z2", "Metal2", "x2.Z", "x4.B",
        [(COPY_WIDTH + z_column, Z_VIA), (COPY_WIDTH + z_column, Z2_LANE), (VOTER + 1020, Z2_LANE),
         (VOTER + 1020, VOTER_PADS)])
    add("", "z1", "Metal2", "x1.Z", "x4.C",
        [(z_column, Z_VIA), (z_column, Z1_LANE), (VOTER + 1530, Z1_LANE), (VOTER + 1530, VOTER_PADS)])
    return "\n".join(lines)


def split_template() -> str:
    width = 2400
    lines = header("rut_split_test", "xschem/rut_split_test.sch", 1, (2, 1), (12, 30))
    lines.append("# two split columns against the rails, gates on opposite enables")
    for name in ("MN1", "MN2", "MP1", "MP2"):
        lines += ["[[device]]", f'name = "{name}"', 'anchor = "rail"', "flip = [false]", "split = true", ""]
    lines += ["[tree]", 'MN1 = { above = "MP1", right = "MN2" }', 'MP1 = { right = "MP2" }', ""]
    lines += pin(width, "en", 650, N_PADS)
    lines += pin(width, "enb", 650, 2450)

    def add(*args):
        lines.extend(path(width, *args))

    add("en jogs in poly from the first NMOS gate to the second PMOS gate", "en", "GatPoly", "MN1.g", "MP2.g",
        [(650, 1000), (650, MIDDLE), (1430, MIDDLE), (1430, 2600)])
    first = True
    for net, start, end, x in (("a", "MN1.s", "MP1.s", 260), ("b", "MN1.d", "MP1.d", 1040), ("c", "MN2.d", "MP2.d", 1820)):
        add("diffusion columns join their bands" if first else "", net, "Metal1", start, end, [(x, 700), (x, 2900)])
        first = False
    add("contacts stacked in each split column", "en", "Metal1", "MN1.g", "pin", [(650, N_PADS), (650, N_PADS)])
    add("", "enb", "Metal1", "MP1.g", "pin", [(650, P_PADS), (650, 2450)])
    add("enb crosses the middle wall in Metal2", "enb", "Metal2", "MP1.g", "MN2.g",
        [(650, P_PADS), (650, CP_LANE), (1430, CP_LANE), (1430, N_PADS)])
    return "\n".join(lines)


TARGETS = {
    "templates/rut_tmrdff_copy.toml": copy_template,
    "templates/rut_tmrdff_1.toml": flop_template,
    "tests/cases/rut_split_test.toml": split_template,
}


def main() -> int:
    parser = argparse.ArgumentParser(description="write the flip-flop and split-test templates")
    parser.add_argument("--check", action="store_true", help="compare with the files on disk and write nothing")
    args = parser.parse_args()
    stale = []
    for name, make in TARGETS.items():
        text = make() + "\n"
        target = Path(name)
        if args.check:
            if not target.is_file() or target.read_text() != text:
                stale.append(name)
            continue
        target.write_text(text)
        print(f"flop_templates: wrote {name}")
    for name in stale:
        print(f"flop_templates: {name} differs from what this script writes", file=sys.stderr)
    return 1 if stale else 0


if __name__ == "__main__":
    sys.exit(main())
