* int1: the first integrator, ota1 + sc1 (parent), drawn as one block by
* layout/int1.py. No estimated wire loads here: the drawn block's wiring
* comes from its extraction (a drawn block's schematic holds no cparasitic;
* LVS refuses ideal elements).
* Ports as docs/interfaces.md. sump drives the OTA's inn and sumn its inp,
* with Ci1 of the positive side between sump and outp (see sc1.spice), so
* the integrator is non-inverting and delaying.
.include ota1.spice
.include sc1.spice

.subckt int1 vdda vss vinp vinn vrefp vrefn vcmi vcm ib outp outn p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb pdb
Xota vdda vss sumn sump outp outn vcm ib p1 p2 pdb ota1
Xsc vdda vss vinp vinn vrefp vrefn vcmi sump sumn outp outn p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb sc1
.ends int1
