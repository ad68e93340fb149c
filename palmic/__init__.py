"""Measurements for the palmic-preamp benches."""
