"""Figures computed from the raw output of the didring testbenches."""
