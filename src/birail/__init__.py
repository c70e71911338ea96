"""Charge-recycling ROM primitives."""
