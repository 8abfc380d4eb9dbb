"""Measurement code for the wadtia benches."""
