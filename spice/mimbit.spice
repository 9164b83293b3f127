* mimbit: the Mimbit macro. Second-order, single-bit, fully differential
* switched-capacitor delta-sigma modulator: int1 -> int2 -> cmp, one-bit
* feedback into both integrators (docs/interfaces.md has the signals).
* Parents include their leaves; signoff replaces the leaves by its cells.
.include int1.spice
.include int2.spice
.include cmp.spice
.include clkgen.spice
.include bias.spice
.include ../build/seq/seq.spice

.subckt mimbit VDDA VDDD VSS INP INN VREFP VREFN VCM CLK PD DOUT READY
* ---- analog path ----
Xint1 VDDA VSS INP INN VREFP VREFN vcmi VCM ib1 y1p y1n p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb pdb int1
Xint2 VDDA VSS y1p y1n VREFP VREFN vcmi VCM ib2 y2p y2n p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb pdb int2
Xcmp VDDA VSS y2p y2n cmpclk q qb pdb cmp
Xbias VDDA VSS pdb ib1 ib2 vcmi bias
* ---- clocks and sequencing (VDDD) ----
Xclk VDDD VSS CLK pdb q qb p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb cmpclk bit clkgen
* the sequencer's flip-flops take a buffered clock: CLK's 1 ns edges straight
* into the flip-flops let the count race through (docs/failures.md)
Xbclk clk_seq CLK VDDD VSS sg13g2_buf_2
Xseq VDDD VSS clk_seq PD rst_int ready_i seq
* PD to the active-high enable of every block; x2 drives ~15 gates
Xipd pdb PD VDDD VSS sg13g2_inv_2
* integrator reset and its complement, each to 8-12 switch gates of both integrators
Xbrst rst rst_int VDDD VSS sg13g2_buf_2
Xirst rstb rst_int VDDD VSS sg13g2_inv_2
* outputs: DOUT is the held decision (clkgen's bit), the one the DAC uses;
* buffers drive the pins
Xbdout DOUT bit VDDD VSS sg13g2_buf_2
Xbrdy READY ready_i VDDD VSS sg13g2_buf_2
* ---- estimated wire loads (kit cparasitic), basis: route length times
* about 0.15 fF/um for a Metal2-Metal3 wire over the macro ----
* integrator outputs, ~100 um each from int1 to int2 and from int2 to cmp
Xwy1p y1p VSS cparasitic c=15f
Xwy1n y1n VSS cparasitic c=15f
Xwy2p y2p VSS cparasitic c=15f
Xwy2n y2n VSS cparasitic c=15f
* bias nets, ~150 um each across the analog row
Xwvcmi vcmi VSS cparasitic c=25f
Xwib1 ib1 VSS cparasitic c=20f
Xwib2 ib2 VSS cparasitic c=20f
Xwpdb pdb VSS cparasitic c=40f
* phase nets, ~250 um each from clkgen past both integrators
Xwp1 p1 VSS cparasitic c=40f
Xwp1b p1b VSS cparasitic c=40f
Xwp1d p1d VSS cparasitic c=40f
Xwp1db p1db VSS cparasitic c=40f
Xwp2 p2 VSS cparasitic c=40f
Xwp2b p2b VSS cparasitic c=40f
Xwp2d p2d VSS cparasitic c=40f
Xwp2db p2db VSS cparasitic c=40f
Xwdp dp VSS cparasitic c=40f
Xwdpb dpb VSS cparasitic c=40f
Xwdn dn VSS cparasitic c=40f
Xwdnb dnb VSS cparasitic c=40f
Xwrst rst VSS cparasitic c=40f
Xwrstb rstb VSS cparasitic c=40f
* comparator clock and outputs, ~80 um
Xwcc cmpclk VSS cparasitic c=12f
Xwq q VSS cparasitic c=12f
* held decision to the DOUT buffer, ~80 um
Xwbit bit VSS cparasitic c=12f
Xwqb qb VSS cparasitic c=12f
* sequencer clock, ~30 um
Xwcks clk_seq VSS cparasitic c=5f
.ends mimbit
