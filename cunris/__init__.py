"""Measurement, trim and band helpers for the Cunris 61 GHz LC VCO."""
