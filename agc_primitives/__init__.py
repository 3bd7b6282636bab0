"""Matched SKY130 analog layout primitives from placement strings."""
