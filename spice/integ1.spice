* integ1: the first integrator, sc_int1 (switches, Cs1 = DAC, Ci1) around ota1. The drawn core.
* OTA inputs: the P-side virtual ground is the OTA's INN, so that Ci1 from VGP to OUTP closes
* negative feedback and x1 = OUTP - OUTN gains c1*(u - v) in every phi2.
* VGP, VGN are the virtual grounds on the array side and VGPA, VGNA the OTA's input pins. The
* level above joins each pair; the noise bench puts its probe source between VGP and VGPA.
.subckt integ1 INP INN VGP VGN VGPA VGNA OUTP OUTN VCM VREFP VREFN IB P1 P1B P1E P1EB P2 P2B
+ RSTI RSTIB DP0 DPB0 DN0 DNB0 DP1 DPB1 DN1 DNB1 DP2 DPB2 DN2 DNB2 PD PDB AVDD VSS
xnet INP INN VGP VGN OUTP OUTN VCM VREFP VREFN P1 P1B P1E P1EB P2 P2B RSTI RSTIB
+ DP0 DPB0 DN0 DNB0 DP1 DPB1 DN1 DNB1 DP2 DPB2 DN2 DNB2 AVDD VSS sc_int1
xota VGNA VGPA OUTP OUTN VCM IB P1 P1B P2 P2B PD PDB AVDD VSS ota1
.ends integ1
