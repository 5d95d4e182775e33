"""Sizing of the folded-cascode OTA: the eight steps, the gm/ID correction and the offset budget."""
