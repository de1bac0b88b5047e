"""Orvet: datasheet-driven verification of analog blocks on the IHP SG13G2 kit."""

__version__ = "0.1.0"
