"""Measurement code for the cahlux photocurrent modulator."""
