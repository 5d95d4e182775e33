"""Hand-over views of the OTA."""
