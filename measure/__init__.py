"""Measurements on ENKOR bench output."""
