"""Zavsat: supply- and temperature-scaling delay calculator for IHP SG13G2 flops."""
__version__ = "0.1.0"
