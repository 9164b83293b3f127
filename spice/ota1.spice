* ota1: port contract (first cut to follow)
.subckt ota1 vdda vss inp inn outp outn vcm ib p1 p2 pdb
.ends ota1
