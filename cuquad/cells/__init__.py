"""Cells: each a function of its variant returning netlist, layout and LEF together."""
