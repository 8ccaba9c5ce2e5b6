"""Measurement code for the regcpa benches."""
