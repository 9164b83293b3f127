* cmp: port contract (first cut to follow)
.subckt cmp vdda vss inp inn clk q qb pdb
.ends cmp
