"""Area-constrained figure-of-merit sizing of ota1 (gm/ID tables from ngspice, FoM sweep)."""
