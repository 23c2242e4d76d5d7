"""Errors shown without a trace"""

from rutile.cells import CellError
from rutile.char.characterise import CharError
from rutile.char.decks import DeckError
from rutile.char.logic import LogicError
from rutile.char.runs import RunError
from rutile.libread import LibertyError
from rutile.nest import NestError
from rutile.netlist import NetlistError
from rutile.place.spacing import PlaceError
from rutile.project import ProjectError
from rutile.route import RouteError
from rutile.studies.filter import FilterError
from rutile.studies.keeper import KeeperError
from rutile.studies.spacing import SpacingError
from rutile.tech import TechError
from rutile.template import TemplateError


class BuildError(Exception):
    """A step of a cell build failed."""


KNOWN = (NetlistError, TechError, TemplateError, BuildError, CellError, CharError, DeckError, LogicError, RunError,
         LibertyError, ProjectError, FilterError, KeeperError, NestError,
         RouteError, PlaceError, SpacingError)
