* bias: port contract (first cut to follow)
.subckt bias vdda vss pdb ib1 ib2 vcmi
.ends bias
