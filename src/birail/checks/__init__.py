"""Checks of the built views."""
