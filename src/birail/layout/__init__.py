"""Layout drawing."""
