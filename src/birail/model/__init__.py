"""Ladder model of the charge-recycling group."""
