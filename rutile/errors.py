"""Errors shown without a trace"""


class RutileError(Exception):
    """A fault in the project's inputs or tools, reported in one line."""


class BuildError(RutileError):
    """A step of a cell build failed."""
