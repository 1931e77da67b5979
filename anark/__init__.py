"""Anark characterises ASAP7 sequential cells from their transistor netlists."""

__version__ = "0.1.0"
