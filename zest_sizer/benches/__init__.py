"""Simulation benches: ngspice decks per block, measured figures per corner keyed by spec row id."""
