* int2: the second integrator, ota2 + sc2 (parent; schematic only).
* Ports as docs/interfaces.md. sump drives the OTA's inn and sumn its inp,
* with Ci2 of the positive side between sump and outp (see sc2.spice), so
* the integrator is non-inverting and delaying.
.include ota2.spice
.include sc2.spice

.subckt int2 vdda vss vinp vinn vrefp vrefn vcmi vcm ib outp outn p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb pdb
Xota vdda vss sumn sump outp outn vcm ib p1 p2 pdb ota2
Xsc vdda vss vinp vinn vrefp vrefn vcmi sump sumn outp outn p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb sc2
* Wire loads on the nets between ota2 and sc2, the kit's cparasitic (an
* ideal capacitor that follows the CAP corner). Basis: an estimate of about
* 0.1 fF/um for a minimum-width Metal2/Metal3 line over field oxide with its
* fringe, and the run lengths of a floor plan with the capacitor array
* beside the OTA; not extracted. Extraction replaces these once int2 is drawn.
* summing nodes: ~40 um from the array to the input-pair gates
Xwsump sump vss cparasitic c=4f
Xwsumn sumn vss cparasitic c=4f
* outputs: ~60 um from the OTA output stage along the smaller Ci2 array
Xwoutp outp vss cparasitic c=6f
Xwoutn outn vss cparasitic c=6f
* phases shared by the OTA's switched-capacitor CMFB and the sc2 switches:
* ~100 um each inside the integrator (the run from clkgen is the top level's)
Xwp1 p1 vss cparasitic c=10f
Xwp2 p2 vss cparasitic c=10f
.ends int2
