* ota2: port contract (first cut to follow)
.subckt ota2 vdda vss inp inn outp outn vcm ib p1 p2 pdb
.ends ota2
