"""Vicsa measurement and model code."""
