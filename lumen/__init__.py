"""Athwart-Lumen receiver tools."""
