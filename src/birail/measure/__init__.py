"""Figures from simulation output."""
