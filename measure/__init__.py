"""Measurement code for the VCO benches."""
