"""Crosstalk regression bench for sky130 coupled nets."""

__version__ = "0.1.0"
