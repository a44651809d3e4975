"""Shivra measurements: figures from what the benches' ngspice runs write."""
