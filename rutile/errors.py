"""Errors shown without a trace"""

from rutile.netlist import NetlistError
from rutile.tech import TechError
from rutile.template import TemplateError


class BuildError(Exception):
    """A step of a cell build failed."""


KNOWN = (NetlistError, TechError, TemplateError, BuildError)
