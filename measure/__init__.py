"""Measurements of akispwm benches."""
