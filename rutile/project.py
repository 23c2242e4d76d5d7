"""Project root and core count"""

from __future__ import annotations

import os
from pathlib import Path

from rutile.errors import RutileError

MARKERS = ("templates", "xschem")

# the one setting that bounds every pool
CORES_VARIABLE = "RUTILE_CORES"

# the OpenROAD flow, whose platform files the grid and pin access runs read
FLOW_VARIABLE, FLOW_DEFAULT = "FLOW_HOME", "/opt/orfs/flow"


class ProjectError(RutileError):
    """A command runs outside a rutile project."""


def project_root(start: Path | None = None) -> Path:
    """The current folder, which must hold templates/ and xschem/."""
    folder = Path(start or Path.cwd()).resolve()
    missing = [name for name in MARKERS if not (folder / name).is_dir()]
    if missing:
        raise ProjectError(f"{folder} is not a rutile project: it has no {' and no '.join(m + '/' for m in missing)} "
                           "(run rutile from the project's root folder)")
    return folder


def cores() -> int:
    """Cores that a pool may use: every core in the affinity mask, or fewer when RUTILE_CORES says so."""
    allowed = len(os.sched_getaffinity(0))
    text = os.environ.get(CORES_VARIABLE, "").strip()
    if not text:
        return allowed
    if not text.isdigit() or int(text) < 1:
        raise ProjectError(f"{CORES_VARIABLE}={text!r} is not a count of 1 or more")
    return min(int(text), allowed)


def flow_platform(kit: str) -> Path:
    """The OpenROAD flow's platform folder of a kit, under FLOW_HOME when that is set."""
    return Path(os.environ.get(FLOW_VARIABLE, FLOW_DEFAULT)) / "platforms" / kit
