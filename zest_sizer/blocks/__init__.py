"""Circuit blocks sized by zest-sizer (dataclasses, sizing, netlist writers)."""
