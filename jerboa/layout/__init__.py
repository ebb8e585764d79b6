"""Layouts drawn with klayout.db from our own primitives."""
