"""Measurements on bench records."""
