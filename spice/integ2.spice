* integ2: the second integrator, sc_int2 around ota2. Samples x1 in phi1, integrates in phi2:
* x2 += c2*x1 (the x1 of before this cycle's update, since integ1 holds in phi1).
.subckt integ2 INP INN OUTP OUTN VCM IB P1 P1B P1E P1EB P2 P2B RSTI RSTIB PD PDB AVDD VSS
xnet INP INN VGP VGN OUTP OUTN VCM P1 P1B P1E P1EB P2 P2B RSTI RSTIB AVDD VSS sc_int2
xota VGN VGP OUTP OUTN VCM IB P1 P1B P2 P2B PD PDB AVDD VSS ota2
* estimated wire loads (kit cparasitic)
xwvp VGP VSS cparasitic c=15f
xwvn VGN VSS cparasitic c=15f
xwop OUTP VSS cparasitic c=30f
xwon OUTN VSS cparasitic c=30f
.ends integ2
