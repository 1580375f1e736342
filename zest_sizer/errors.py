"""Errors a user can act on: each says what was wrong, where, and what to do."""

from __future__ import annotations


class ZestError(Exception):
    """Base for every error the CLI reports as one clean message (never a traceback)."""

    def __init__(self, what: str, where: str = "", fix: str = ""):
        self.what, self.where, self.fix = what, where, fix
        super().__init__(self.message())

    def message(self) -> str:
        text = self.what
        if self.where:
            text = f"{self.where}: {text}"
        if self.fix:
            text += f" -> {self.fix}"
        return text


class SpecError(ZestError):
    """A spec file is malformed, inconsistent or physically impossible."""


class PdkError(ZestError):
    """The process kit is missing or does not hold what we need."""


class ToolMissing(ZestError):
    """An external tool (ngspice, klayout, magic, ...) is not installed."""


class SimulationError(ZestError):
    """ngspice failed, did not converge, or produced no result."""


class InfeasibleSpec(ZestError):
    """The spec cannot be met by the block's topology in this process: raised only on a bound that proves it
    (the hand bounds), never on where a search happened to end."""


class SizingNotFound(ZestError):
    """A search that is limited (by its time budget, its range, or a local optimum) ended without a point that
    meets every row.  Not a proof that no such sizing exists: the message says where it stopped and by how
    much its best point misses."""
