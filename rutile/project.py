"""Project root"""

from __future__ import annotations

from pathlib import Path

from rutile.errors import RutileError

MARKERS = ("templates", "xschem")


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
