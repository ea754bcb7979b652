"""Measurement helpers for the akebi-rxfront receive front end."""

__version__ = "0.1.0"
