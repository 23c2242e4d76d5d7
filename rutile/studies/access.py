"""Pin access check"""

from __future__ import annotations

import os
import re
import shutil
import signal
import subprocess
import sys
import threading
from dataclasses import dataclass, field
from math import gcd
from pathlib import Path

from rutile.errors import RutileError
from rutile.project import cores, flow_platform

KIT = "ihp-sg13g2"
ORIENTATIONS = ("R0", "MY", "MX", "R180")
SITE_NM = 480
TRACK_PITCH_NM = 420                # Metal2, from the platform's make_tracks.tcl
PLACEMENTS = TRACK_PITCH_NM // gcd(SITE_NM, TRACK_PITCH_NM)
OFFSETS = tuple(sorted(k * SITE_NM % TRACK_PITCH_NM for k in range(PLACEMENTS)))
ROUTING_LAYERS = "Metal2-Metal5"    # the platform's MIN_ROUTING_LAYER and MAX_ROUTING_LAYER
TIMEOUT_S = 1800
HEADER = "rutile access report"
MISSING = re.compile(r"\[ERROR DRT-0073\] No access point for ([^/\s]+)/(\S+?)(?: \(\S+\))?\.?$")


class AccessError(RutileError):
    """The pin access check can't run or can't read its result."""


@dataclass
class CellAccess:
    """Access points of every signal pin of a cell at each orientation and offset."""

    cell: str
    pins: tuple
    points: dict = field(default_factory=dict)      # (orientation, offset nm, pin) -> (count, on a track)

    @property
    def misses(self) -> list:
        """(orientation, offset nm, pin) of every placement of a pin without an access point."""
        return sorted(((o, x, p) for (o, x, p), (count, _) in self.points.items() if count == 0),
                      key=lambda miss: (ORIENTATIONS.index(miss[0]), miss[1], miss[2]))

    @property
    def off_track(self) -> int:
        """Placements of a pin with no access point on a Metal2 track."""
        return sum(1 for _, on_track in self.points.values() if on_track == 0)


def um(nm: int) -> str:
    return f"{nm / 1000:.2f}"


# inputs
def lef_files(root: Path, cells: list, lef: Path | None) -> dict:
    """The LEF of each cell: build/lef/CELL.lef, CELL.lef in a given folder, or one given file."""
    found = {}
    for cell in cells:
        if lef is None:
            path = root / "build" / "lef" / f"{cell}.lef"
        elif lef.is_dir():
            path = lef / f"{cell}.lef"
        else:
            path = lef
        if not path.is_file():
            hint = f" (run 'rutile build {cell}' first)" if lef is None else ""
            raise AccessError(f"missing LEF {path}{hint}")
        if not re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$", path.read_text(errors="replace"), re.MULTILINE):
            raise AccessError(f"{path} has no MACRO {cell}")
        found[cell] = path.resolve()
    return found


def write_script(folder: Path, cells: list, lefs: dict, threads: int) -> Path:
    """The OpenROAD Python script of a run, with its settings written in."""
    # The kit's cell LEF is read for its CoreSite, which the cells name.
    flow = flow_platform(KIT)
    tech = flow / "lef" / "sg13g2_tech.lef"
    sites = flow / "lef" / "sg13g2_stdcell.lef"
    tracks = flow / "make_tracks.tcl"
    for path in (tech, sites, tracks):
        if not path.is_file():
            raise AccessError(f"missing platform file {path} (set FLOW_HOME to the OpenROAD flow)")
    settings = {
        "lefs": [str(tech), str(sites)] + list(dict.fromkeys(str(path) for path in lefs.values())),
        "cells": list(cells),
        "orientations": list(ORIENTATIONS),
        "placements": PLACEMENTS,
        "tracks": str(tracks),
        "layers": ROUTING_LAYERS,
        "threads": threads,
        "report": str(folder / "report.txt"),
        "missing": MISSING.pattern,
    }
    script = folder / "access.py"
    script.write_text(SCRIPT.replace("SETTINGS = None", f"SETTINGS = {settings!r}"))
    return script


# OpenROAD run
def run_openroad(script: Path, timeout: float = TIMEOUT_S) -> str:
    """Run the script in OpenROAD's Python, echo its progress lines and return its log."""
    openroad = shutil.which("openroad")
    if openroad is None:
        raise AccessError("openroad is not on PATH, so pin access can't be checked")
    log = script.parent / "openroad.log"
    lines = []

    def follow(stream):
        with log.open("w") as out:
            for line in stream:
                out.write(line)
                lines.append(line)
                if line.startswith("access:"):
                    print(line, end="", flush=True)

    process = subprocess.Popen([openroad, "-no_splash", "-exit", "-python", str(script)], cwd=script.parent,
                               stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               encoding="utf-8", errors="replace", start_new_session=True)
    reader = threading.Thread(target=follow, args=(process.stdout,))
    reader.start()
    try:
        code = process.wait(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.wait()
        reader.join()
        raise AccessError(f"OpenROAD did not finish within {timeout:g} s (log {log})") from None
    reader.join()
    text = "".join(lines)
    if code != 0:
        tail = "\n".join(text.splitlines()[-12:])
        raise AccessError(f"OpenROAD exited with code {code} (log {log})\n{tail}")
    return text


# report
@dataclass
class Report:
    """The script's report: each cell's access points, and the cell, orientation and offset of each instance."""

    cells: dict
    places: dict


def parse_report(text: str, cells: list, source: str = "report") -> Report:
    """Every cell's access points from the script's report, which must be whole."""
    lines = text.splitlines()
    if not lines or lines[0] != HEADER:
        raise AccessError(f"{source} does not begin with '{HEADER}'")
    if lines[-1] != "end":
        raise AccessError(f"{source} stops before its 'end' line, so the run did not finish")

    found, places, pitch, site = {}, {}, None, None
    for number, line in enumerate(lines[1:-1], start=2):
        words = line.split()
        where = f"{source} line {number}"
        try:
            kind = words[0] if words else ""
            if kind == "site" and len(words) == 3:
                site = (int(words[1]), int(words[2]))
            elif kind == "track" and len(words) == 3 and words[1] == "Metal2":
                pitch = int(words[2])
            elif kind == "cell" and len(words) >= 2:
                if words[1] in found:
                    raise AccessError(f"{where}: cell {words[1]} is given twice")
                found[words[1]] = CellAccess(words[1], tuple(words[2:]))
            elif kind == "place" and len(words) == 5:
                instance, cell, orientation, offset = words[1], words[2], words[3], int(words[4])
                _placement(found, cell, orientation, offset, where)
                if instance in places:
                    raise AccessError(f"{where}: instance {instance} is placed twice")
                places[instance] = (cell, orientation, offset)
            elif kind in ("point", "miss") and len(words) == (7 if kind == "point" else 5):
                cell, orientation, offset, pin = words[1], words[2], int(words[3]), words[4]
                access = _placement(found, cell, orientation, offset, where)
                if pin not in access.pins:
                    raise AccessError(f"{where}: {cell} has no signal pin {pin}")
                count, on_track = (int(words[5]), int(words[6])) if kind == "point" else (0, 0)
                if count < 0 or not 0 <= on_track <= count:
                    raise AccessError(f"{where}: {on_track} of {count} access points on a track")
                if (orientation, offset, pin) in access.points:
                    raise AccessError(f"{where}: {cell} {pin} at {orientation} {um(offset)} um is given twice")
                access.points[(orientation, offset, pin)] = (count, on_track)
            else:
                raise AccessError(f"{where}: can't read '{line}'")
        except ValueError:
            raise AccessError(f"{where}: can't read '{line}'") from None

    # whole run
    if site is None or site[0] != SITE_NM:
        raise AccessError(f"{source}: the site is {site}, not {SITE_NM} nm wide")
    if pitch != TRACK_PITCH_NM:
        raise AccessError(f"{source}: the Metal2 track pitch is {pitch} nm, not {TRACK_PITCH_NM} nm")
    if list(found) != list(cells):
        raise AccessError(f"{source} holds cells {' '.join(found) or 'none'}, not {' '.join(cells)}")
    for access in found.values():
        if not access.pins:
            raise AccessError(f"{access.cell} has no signal pin, so there is no access to check")
        placed = {(o, x) for c, o, x in places.values() if c == access.cell}
        wanted = {(o, x) for o in ORIENTATIONS for x in OFFSETS}
        if placed != wanted:
            raise AccessError(f"{source}: {access.cell} is placed at {len(placed)} of the {len(wanted)} "
                              "orientations and offsets")
        absent = [(o, x, p) for o in ORIENTATIONS for x in OFFSETS for p in access.pins
                  if (o, x, p) not in access.points]
        if absent:
            o, x, p = absent[0]
            raise AccessError(f"{source}: no result for {access.cell} {p} at {o} {um(x)} um "
                              f"and {len(absent) - 1} more")
    return Report(found, places)


def _placement(found: dict, cell: str, orientation: str, offset: int, where: str) -> CellAccess:
    if cell not in found:
        raise AccessError(f"{where}: cell {cell} comes before its 'cell' line")
    if orientation not in ORIENTATIONS:
        raise AccessError(f"{where}: unknown orientation {orientation}")
    if offset not in OFFSETS:
        raise AccessError(f"{where}: offset {offset} nm is not one of {', '.join(map(str, OFFSETS))}")
    return found[cell]


def check_log(log: str, report: Report) -> None:
    """The DRT-0073 errors of the log must name exactly the misses of the report."""
    places = report.places
    named = set()
    for line in log.splitlines():
        if "DRT-0073" not in line:
            continue
        match = MISSING.search(line.strip())
        if match is None or match.group(1) not in places:
            raise AccessError(f"can't read OpenROAD's line '{line.strip()}'")
        cell, orientation, offset = places[match.group(1)]
        named.add((cell, orientation, offset, match.group(2)))
    reported = {(access.cell, o, x, p) for access in report.cells.values() for o, x, p in access.misses}
    differ = sorted(reported ^ named)
    if differ:
        cell, orientation, offset, pin = differ[0]
        side = "the report but not the log" if differ[0] in reported else "the log but not the report"
        raise AccessError(f"{cell} {pin} at {orientation} {um(offset)} um has no access point in {side}")


# tables
def tables(access: CellAccess) -> str:
    """Pins without an access point, then access points on a Metal2 track, by orientation and offset."""
    heading = "| orientation | " + " | ".join(um(x) for x in OFFSETS) + " |"
    rule = "| --- " * (len(OFFSETS) + 1) + "|"
    lines = [f"{access.cell}: pins without an access point, by offset of the left edge from a Metal2 track (um)",
             "", heading, rule]
    for orientation in ORIENTATIONS:
        entries = []
        for offset in OFFSETS:
            missing = [p for p in access.pins if access.points[(orientation, offset, p)][0] == 0]
            entries.append(" ".join(missing) or "-")
        lines.append(f"| {orientation} | " + " | ".join(entries) + " |")

    lines += ["", f"{access.cell}: access points on a Metal2 track / all access points", "",
              "| orientation | pin | " + " | ".join(um(x) for x in OFFSETS) + " |",
              "| --- " * (len(OFFSETS) + 2) + "|"]
    for orientation in ORIENTATIONS:
        for pin in access.pins:
            counts = [access.points[(orientation, offset, pin)] for offset in OFFSETS]
            lines.append(f"| {orientation} | {pin} | " + " | ".join(f"{on}/{count}" for count, on in counts) + " |")
    total = len(access.points)
    lines += ["", f"{access.cell}: {len(access.misses)} of {total} pin placements without an access point, "
              f"{access.off_track} of {total} without one on a Metal2 track"]
    return "\n".join(lines) + "\n"


# the check
def run_folder(root: Path, cells: list) -> Path:
    return root / "build" / "access" / "-".join(cells)


def measure(root: Path, cells: list, lef: Path | None = None, folder: Path | None = None,
            timeout: float = TIMEOUT_S) -> dict:
    """Run pin access on every cell at every orientation and offset; cell -> CellAccess."""
    lefs = lef_files(root, cells, lef)
    folder = folder or run_folder(root, cells)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    threads = cores()
    script = write_script(folder, cells, lefs, threads)
    count = len(cells) * len(ORIENTATIONS) * PLACEMENTS
    print(f"access: {count} placements of {', '.join(cells)} on {threads} thread(s), run folder {folder}",
          flush=True)

    log = run_openroad(script, timeout)
    report = folder / "report.txt"
    if not report.is_file():
        raise AccessError(f"OpenROAD wrote no report {report} (log {folder / 'openroad.log'})")
    found = parse_report(report.read_text(), cells, str(report))
    check_log(log, found)
    return found.cells


def run(root: Path, cells: list, lef: Path | None = None) -> int:
    """The command: print each cell's tables and fail on any pin without an access point."""
    results = measure(root, cells, lef)
    text = "\n".join(tables(access) for access in results.values())
    print("\n" + text, end="", flush=True)
    (run_folder(root, cells) / "tables.md").write_text(text)

    misses = [(access.cell, miss) for access in results.values() for miss in access.misses]
    for cell, (orientation, offset, pin) in misses:
        print(f"rutile access: {cell} pin {pin} has no access point at {orientation}, offset {um(offset)} um",
              file=sys.stderr)
    if misses:
        print(f"rutile access: {len(misses)} pin placements without an access point", file=sys.stderr)
        return 1
    print(f"access: every signal pin of {', '.join(cells)} has an access point at every orientation and offset")
    return 0


SCRIPT = r'''# Written by rutile access (rutile/studies/access.py); run as openroad -no_splash -exit -python access.py
import ctypes
import math
import re
import sys
import time

import odb
from openroad import Design, Tech

SETTINGS = None
GAP = 10000                 # nm of clear space around every instance
ROW_PERIOD = 8              # rows after which a row meets the horizontal tracks alike
MISSING = re.compile(SETTINGS["missing"])


def fail(message):
    print(f"access: error: {message}", flush=True)
    sys.exit(3)


def signal_pins(master):
    return sorted(term.getName() for term in master.getMTerms() if term.getSigType() not in ("POWER", "GROUND"))


def track_grid(name, vertical):
    """Every track of a layer in one direction and their pitch, which must be even."""
    grid = block.findTrackGrid(db.getTech().findLayer(name))
    if grid is None:
        fail(f"make_tracks gave {name} no tracks")
    found = sorted(grid.getGridX() if vertical else grid.getGridY())
    if len(found) < 2 or any(b - a != found[1] - found[0] for a, b in zip(found, found[1:])):
        fail(f"the {name} tracks are not evenly spaced")
    if vertical:
        return found, found[1] - found[0]
    return found[0], found[1] - found[0]


def vector(address, size):
    """(first, count) of a std::vector of size-byte items at the address."""
    start = ctypes.c_uint64.from_address(address).value
    finish = ctypes.c_uint64.from_address(address + 8).value
    if finish < start or (finish - start) % size:
        fail(f"can't read a vector at {address:#x}")
    return start, (finish - start) // size


# read the libraries
tech = Tech()
for lef in SETTINGS["lefs"]:
    tech.readLef(lef)
design = Design(tech)
db = tech.getDB()
masters = {}
for cell in SETTINGS["cells"]:
    masters[cell] = db.findMaster(cell)
    if masters[cell] is None:
        fail(f"no macro {cell} in the LEF files")
site = next((lib.findSite("CoreSite") for lib in db.getLibs() if lib.findSite("CoreSite")), None)
if site is None:
    fail("no site CoreSite in the LEF files")
site_width, row_height = site.getWidth(), site.getHeight()
pins = {cell: signal_pins(master) for cell, master in masters.items()}

# size the die
# Every cell has a row pair of its own, eight rows apart, so that each cell meets
# the Metal1 and Metal3 tracks alike whatever the list of cells. Columns are 20 um
# wider than needed until the Metal2 pitch is known.
widest = max(master.getWidth() for master in masters.values())
columns = len(SETTINGS["orientations"]) * SETTINGS["placements"]
column = -(-(widest + GAP + 20000) // site_width) * site_width
rows = ROW_PERIOD * (len(masters) + 1)
width = GAP + columns * column
chip = odb.dbChip_create(db, db.getTech())
block = odb.dbBlock_create(chip, "access")
block.setDefUnits(db.getTech().getDbUnitsPerMicron())
block.setDieArea(odb.Rect(0, 0, width, rows * row_height))
for row in range(rows):
    odb.dbRow_create(block, f"ROW_{row}", site, 0, row * row_height, "MX" if row % 2 else "R0", "HORIZONTAL",
                     width // site_width, site_width)
design.evalTclString(f"source {SETTINGS['tracks']}")
design.evalTclString(f"set_routing_layers -signal {SETTINGS['layers']}")
design.evalTclString(f"set_thread_count {SETTINGS['threads']}")

# read the tracks
tracks, pitch = track_grid("Metal2", vertical=True)
for name in ("Metal1", "Metal3"):
    start, spacing = track_grid(name, vertical=False)
    if start % spacing or ROW_PERIOD * row_height % spacing:
        fail(f"{name} tracks at {start} nm every {spacing} nm do not repeat every {ROW_PERIOD} rows")
unit = site_width * pitch // math.gcd(site_width, pitch)
column = -(-(widest + GAP) // unit) * unit + site_width
first = -(-GAP // unit) * unit
if first + columns * column > width:
    fail(f"a column of {column} nm does not fit the die")

# place the cells
# R0 and MY sit in an R0 row on a Metal1 track and MX and R180 in the MX row
# above it, as in the first two rows of a core. Each placement has a column of
# its own and GAP to its neighbours, so no instance sees another.
placed = {}
for index, (cell, master) in enumerate(masters.items()):
    for turn, orientation in enumerate(SETTINGS["orientations"]):
        for k in range(SETTINGS["placements"]):
            name = f"{cell}__{orientation}__{k}"
            instance = odb.dbInst_create(block, master, name)
            instance.setOrient(orientation)
            row = ROW_PERIOD * (index + 1) + (orientation in ("MX", "R180"))
            instance.setLocation(first + (turn * SETTINGS["placements"] + k) * column, row * row_height)
            instance.setPlacementStatus("FIRM")
            left = instance.getBBox().xMin()
            placed[name] = (cell, orientation, (left - tracks[0]) % pitch, instance)

# run pin access on one pin of a cell at a time
# Pins left without a net are skipped by pin_access, so each pass keeps the
# access pattern search to one pin an instance. pin_access stops on the first
# pin without an access point and writes nothing, so those pins lose their net
# and the pass runs again.
points, misses = {}, []
passes = [(cell, pin) for cell in masters for pin in pins[cell]]
for number, (cell, pin) in enumerate(passes, start=1):
    nets = {}
    for name, (owner, orientation, offset, instance) in placed.items():
        if owner == cell:
            nets[name] = odb.dbNet_create(block, f"{name}__{pin}")
            instance.findITerm(pin).connect(nets[name])
    attempt = 0
    while True:
        attempt += 1
        if attempt > len(nets) + 1:
            fail("pin_access kept failing")
        start = time.time()
        design.evalTclString("utl::teeStringBegin")
        status = design.evalTclString("list [catch {pin_access} message] $message")
        log = design.evalTclString("utl::teeStringEnd")
        found = [MISSING.search(line.strip()) for line in log.splitlines() if "DRT-0073" in line]
        print(f"access: pass {number} of {len(passes)}, {cell} {pin}, attempt {attempt}: {len(nets)} placements, "
              f"{len(found)} without an access point, {time.time() - start:.0f} s", flush=True)
        if status.split()[0] == "0" and not found:
            break
        if status.split()[0] == "0" or not found:
            fail(f"pin_access ended with '{status}' after {len(found)} DRT-0073 errors")
        for match in found:
            if match is None or match.group(1) not in nets or match.group(2) != pin:
                fail(f"can't place the DRT-0073 error of {match.group(0) if match else log}")
            owner, orientation, offset, instance = placed[match.group(1)]
            misses.append((cell, orientation, offset, pin))
            instance.findITerm(pin).disconnect()
            odb.dbNet_destroy(nets.pop(match.group(1)))

    # count the access points
    # The Python wrappers give dbMPin.getPinAccess as a bare pointer to a
    # std::vector of std::vectors, so it is read with ctypes and every pointer
    # found must be an access point of the block on that pin. The points are
    # stored from the placed instance's lower left corner, not its origin.
    known = {int(point.this): point for point in block.getAccessPoints()}
    for name in nets:
        owner, orientation, offset, instance = placed[name]
        index = instance.getPinAccessIdx()
        left, bottom = instance.getLocation()
        box = instance.getBBox()
        count = on_track = 0
        for mpin in instance.getMaster().findMTerm(pin).getMPins():
            access = mpin.getPinAccess()
            outer, size = vector(int(access), 24)
            if index >= size:
                fail(f"{name}/{pin}: pin access index {index} of {size}")
            first_point, items = vector(outer + 24 * index, 8)
            for item in range(items):
                point = known.get(ctypes.c_uint64.from_address(first_point + 8 * item).value)
                if point is None or point.getMPin().getId() != mpin.getId():
                    fail(f"{name}/{pin}: an access point that is not the pin's")
                x, y = point.getPoint()
                x, y = x + left, y + bottom
                if not (box.xMin() <= x <= box.xMax() and box.yMin() <= y <= box.yMax()):
                    fail(f"{name}/{pin}: access point at ({x}, {y}) outside the instance")
                count += 1
                on_track += (x - tracks[0]) % pitch == 0
        points[(cell, orientation, offset, pin)] = (count, on_track)
    for net in nets.values():
        odb.dbNet_destroy(net)

# write the report
lines = ["rutile access report", f"site {site_width} {row_height}", f"track Metal2 {pitch}"]
for cell in masters:
    lines.append(" ".join(["cell", cell] + pins[cell]))
    for name, (owner, orientation, offset, _) in placed.items():
        if owner == cell:
            lines.append(f"place {name} {cell} {orientation} {offset}")
    for (owner, orientation, offset, pin), (count, on_track) in points.items():
        if owner == cell:
            lines.append(f"point {cell} {orientation} {offset} {pin} {count} {on_track}")
    for owner, orientation, offset, pin in misses:
        if owner == cell:
            lines.append(f"miss {cell} {orientation} {offset} {pin}")
lines.append("end")
with open(SETTINGS["report"], "w") as report:
    report.write("\n".join(lines) + "\n")
print(f"access: wrote {SETTINGS['report']}", flush=True)
'''
