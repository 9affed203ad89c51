* adc_column: the converter macro. Pins as in doc/interfaces.md.
* CLK is gated at the pin by the kit clock gate (enable = not PD) ahead of the sequencer and the
* level shifters (review R5). The deck includes the sequencer: the synthesised netlist of kit
* cells (build/netlist/column_seq.spice, `make seq`) where its current counts, or its
* co-simulated view (spice/column_seq_cosim.spice) in the converter bench.
* ROT (1.2 V) selects element rotation of the first DAC (architecture, section 9): the sequencer
* registers it at the START that opens a frame and keeps the pointer R0..R2 (one-hot, 1-0-0 with
* ROT low or PD high), which three more level shifters carry to clkgen's DAC gates.
.include integ1.spice
.include integ2.spice
.include quantizer.spice
.subckt adc_column INP INN VREFP VREFN VCM CLK PD START ROT CODE0 CODE1 VALID READY AVDD DVDD VSS
* pin-level clock gate on DVDD
xpdn PDN PD DVDD VSS sg13g2_inv_1
xcg GCLK CLK PDN DVDD VSS sg13g2_lgcp_1
* sequencer (kit cells, DVDD)
xseq GCLK PD START ROT DL0 DL1 DL2 CODE0 CODE1 VALID READY RSTL RL0 RL1 RL2 DVDD VSS column_seq
* level shifters DVDD -> AVDD; inputs static while PD is high (GCLK low, PD high, RST_INT high,
* R 1-0-0)
xlsc GCLK CLK33 AVDD DVDD VSS levelshift
xlsp PD PD33 AVDD DVDD VSS levelshift
xlsr RSTL RST33 AVDD DVDD VSS levelshift
* the rotation pointer: it moves at the CLK rise that registers CODE, and clkgen holds it
* through phi2 (its pass gates open in phi1 and in PD)
xlsr0 RL0 R033 AVDD DVDD VSS levelshift
xlsr1 RL1 R133 AVDD DVDD VSS levelshift
xlsr2 RL2 R233 AVDD DVDD VSS levelshift
* phases, comparator clock, reset retiming, DAC drivers
xclk CLK33 RST33 PD33 D0 D1 D2 R033 R133 R233 P1 P1B P1E P1EB P2 P2B P2D P2DB CK RSTI RSTIB
+ DP0 DPB0 DN0 DNB0 DP1 DPB1 DN1 DNB1 DP2 DPB2 DN2 DNB2 PDO PDOB AVDD VSS clkgen
* bias
xbias IB1 IB2 VBN PDO PDOB AVDD VSS bias
* loop: integ1, integ2, quantizer (input feedforward: the summer takes u from the pins)
xi1 INP INN X1VP X1VN X1VP X1VN X1P X1N VCM VREFP VREFN IB1 P1 P1B P1E P1EB P2 P2B RSTI RSTIB
+ DP0 DPB0 DN0 DNB0 DP1 DPB1 DN1 DNB1 DP2 DPB2 DN2 DNB2 PDO PDOB AVDD VSS integ1
xi2 X1P X1N X2P X2N VCM IB2 P1 P1B P1E P1EB P2 P2B RSTI RSTIB PDO PDOB AVDD VSS integ2
xq INP INN X1P X1N X2P X2N VCM VREFP VREFN P1 P1B P2D P2DB CK D0 D1 D2 DL0 DL1 DL2
+ VBN PDO PDOB AVDD DVDD VSS quantizer
* estimated wire loads (kit cparasitic): phase lines run across the macro (about 300 um of
* Metal2 each), bias lines, the gated clock.
xwp1 P1 VSS cparasitic c=50f
xwp1b P1B VSS cparasitic c=50f
xwp1e P1E VSS cparasitic c=30f
xwp1eb P1EB VSS cparasitic c=30f
xwp2 P2 VSS cparasitic c=50f
xwp2b P2B VSS cparasitic c=50f
xwp2d P2D VSS cparasitic c=50f
xwp2db P2DB VSS cparasitic c=50f
xwck CK VSS cparasitic c=30f
xwib1 IB1 VSS cparasitic c=20f
xwib2 IB2 VSS cparasitic c=20f
xwvbn VBN VSS cparasitic c=20f
xwgc GCLK VSS cparasitic c=10f
.ends adc_column
