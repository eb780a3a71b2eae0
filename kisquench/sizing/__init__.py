"""Sizing of the summing output and its bias mirror."""
