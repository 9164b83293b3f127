* sc2: port contract (first cut to follow)
.subckt sc2 vdda vss vinp vinn vrefp vrefn vcmi sump sumn outp outn p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb
.ends sc2
