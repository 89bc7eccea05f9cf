"""CALM: a 12-track SKY130 mux and tri-state cell library."""

__version__ = "0.1.0"
