"""Blocks of the SPAD row."""
