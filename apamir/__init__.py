"""Apamir's measurements on ngspice results, and the generators of its tables and plots."""

__version__ = "0.1.0"
