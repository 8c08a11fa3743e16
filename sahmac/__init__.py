"""Measurement code for the SAHMAC benches."""
