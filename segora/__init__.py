"""Sizing, layout and characterisation of low-voltage analog cells on SKY130."""

__version__ = "0.1.0"
