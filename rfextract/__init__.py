"""RF figures from ngspice results."""
