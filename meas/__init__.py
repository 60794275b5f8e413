"""Measurements on ngspice results for the leanlock benches."""
