"""Sizing of the folded-cascode OTA."""
