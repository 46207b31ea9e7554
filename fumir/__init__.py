"""Measurement and bench code of the Fumir receiver."""
