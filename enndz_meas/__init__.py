"""Measurements of the ENNDZ benches from ngspice raw files."""
