"""Simulation and measurement helpers for the SPORL benches."""
