"""Measurement and model code for the dormsar converter."""
