"""Measurements on ngspice results for the Cutazi benches."""
