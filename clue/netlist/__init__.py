"""Netlists of the blocks."""
