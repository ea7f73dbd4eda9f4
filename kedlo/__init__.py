"""Kedlo measurement and model code."""
