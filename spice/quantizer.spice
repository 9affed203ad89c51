* quantizer: the passive summer (y = b*u + k1*x1 + k2*x2 against three thresholds) and three
* StrongARM comparators. D0..D2 are the 3.3 V driver nodes that the DAC uses; DL0..DL2 the same
* bits shifted down to DVDD for the sequencer (review R2). Comparator j: threshold -0.6, 0, +0.6 V.
.subckt quantizer UP UN X1P X1N X2P X2N VCM VREFP VREFN P1 P1B P2D P2DB CK D0 D1 D2 DL0 DL1 DL2
+ AVDD DVDD VSS
xsum UP UN X1P X1N X2P X2N VCM VREFP VREFN S0P S0N S1P S1N S2P S2N P1 P1B P2D P2DB AVDD VSS summer
xc0 S0P S0N CK D0 DL0 AVDD DVDD VSS strongarm
xc1 S1P S1N CK D1 DL1 AVDD DVDD VSS strongarm
xc2 S2P S2N CK D2 DL2 AVDD DVDD VSS strongarm
* estimated wire loads (kit cparasitic): sum nodes to the comparator gates, driver nodes to the
* DAC gates in clkgen and to the down-shift.
xws0p S0P VSS cparasitic c=5f
xws0n S0N VSS cparasitic c=5f
xws1p S1P VSS cparasitic c=5f
xws1n S1N VSS cparasitic c=5f
xws2p S2P VSS cparasitic c=5f
xws2n S2N VSS cparasitic c=5f
xwd0 D0 VSS cparasitic c=20f
xwd1 D1 VSS cparasitic c=20f
xwd2 D2 VSS cparasitic c=20f
.ends quantizer
