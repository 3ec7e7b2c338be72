"""Figures measured from ngspice output for the nowlan_quad benches."""
