"""Sizing: hand (gm/ID) start points and ngspice refinement, per block."""
