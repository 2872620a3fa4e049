"""Bandgap core ratios: R2/R1 from the VBE slope, and the area ratio N back from R2/R1."""

from .ratio import BOLTZMANN_OVER_Q, SlopeError, area_ratio, read_vbe, resistor_ratio, slope_ratio

__all__ = ["BOLTZMANN_OVER_Q", "SlopeError", "area_ratio", "read_vbe", "resistor_ratio", "slope_ratio"]
