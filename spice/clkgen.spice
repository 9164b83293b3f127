* clkgen: port contract (first cut to follow)
.subckt clkgen vddd vss clk en q qb p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb cmpclk
.ends clkgen
