"""Simulation layer: the ngspice runner every block uses."""

from .runner import Deck, RunResult, Runner, norm_name, run, run_many, stderr_progress

__all__ = ["Deck", "RunResult", "Runner", "norm_name", "run", "run_many", "stderr_progress"]
