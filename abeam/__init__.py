"""Bench drivers and measurements of the abeam-delta modulator."""
