* quantizer: the passive summer (y = b*u + k1*x1 + k2*x2 against three thresholds) and three
* comparators, each a continuously biased preamplifier with input offset storage (auto-zero in
* P2D, xschem/preamp.sch) ahead of a StrongARM. D0..D2 are the 3.3 V driver nodes that the DAC
* uses; DL0..DL2 the same bits shifted down to DVDD for the sequencer (review R2). Comparator j:
* threshold -0.6, 0, +0.6 V. VBN (the bias cell's reference gate) sets the preamplifiers' tails;
* PDO/PDOB (clkgen's PD buffer) turn their auto-zero off and hold the sum nodes at VCM in PD;
* PDOB holds the StrongARMs' tails at AVDD in PD.
.subckt quantizer UP UN X1P X1N X2P X2N VCM VREFP VREFN P1 P1B P2D P2DB CK D0 D1 D2 DL0 DL1 DL2
+ VBN PDO PDOB AVDD DVDD VSS
xsum UP UN X1P X1N X2P X2N VCM VREFP VREFN S0P S0N S1P S1N S2P S2N P1 P1B P2D P2DB AVDD VSS summer
xpa0 S0P S0N O0P O0N P2D P2DB PDO PDOB VBN VCM AVDD VSS preamp
xc0 O0P O0N CK PDOB D0 DL0 AVDD DVDD VSS strongarm
xpa1 S1P S1N O1P O1N P2D P2DB PDO PDOB VBN VCM AVDD VSS preamp
xc1 O1P O1N CK PDOB D1 DL1 AVDD DVDD VSS strongarm
xpa2 S2P S2N O2P O2N P2D P2DB PDO PDOB VBN VCM AVDD VSS preamp
xc2 O2P O2N CK PDOB D2 DL2 AVDD DVDD VSS strongarm
* estimated wire loads (kit cparasitic): sum nodes to the preamplifier gates, preamplifier
* outputs to the StrongARM gates, driver nodes to the DAC gates in clkgen and to the down-shift.
xws0p S0P VSS cparasitic c=5f
xws0n S0N VSS cparasitic c=5f
xws1p S1P VSS cparasitic c=5f
xws1n S1N VSS cparasitic c=5f
xws2p S2P VSS cparasitic c=5f
xws2n S2N VSS cparasitic c=5f
xwo0p O0P VSS cparasitic c=5f
xwo0n O0N VSS cparasitic c=5f
xwo1p O1P VSS cparasitic c=5f
xwo1n O1N VSS cparasitic c=5f
xwo2p O2P VSS cparasitic c=5f
xwo2n O2N VSS cparasitic c=5f
xwd0 D0 VSS cparasitic c=20f
xwd1 D1 VSS cparasitic c=20f
xwd2 D2 VSS cparasitic c=20f
.ends quantizer
