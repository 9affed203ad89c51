v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sc_int2} -400 -420 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=INN}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VGP}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VGN}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -300 -120 0 0 {name=p7 lab=VCM}
C {ipin.sym} -300 -90 0 0 {name=p8 lab=P1}
C {ipin.sym} -300 -60 0 0 {name=p9 lab=P1B}
C {ipin.sym} -300 -30 0 0 {name=p10 lab=P1E}
C {ipin.sym} -300 0 0 0 {name=p11 lab=P1EB}
C {ipin.sym} -300 30 0 0 {name=p12 lab=P2}
C {ipin.sym} -300 60 0 0 {name=p13 lab=P2B}
C {ipin.sym} -300 90 0 0 {name=p14 lab=RSTI}
C {ipin.sym} -300 120 0 0 {name=p15 lab=RSTIB}
C {iopin.sym} -300 150 0 0 {name=p16 lab=AVDD}
C {iopin.sym} -300 180 0 0 {name=p17 lab=VSS}
T {sc_int2: second integrator network. Cs2 = 3 units, Ci2 = 7 units of 0.123 pF (9 x 9 um): c2 = 3/7. phi1: sample x1 (INP/INN = OUTP/OUTN of integ1), top plates at VCM; phi2: bottom plates to VCM, top plates to VGP/VGN: x2 += c2*x1.} 50 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 0 0 0 {name=CSP0 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l1 sig_type=std_logic lab=TP}
C {lab_pin.sym} 620 30 0 0 {name=l2 sig_type=std_logic lab=BP}
T {Cs2: 3 units of 0.123 pF; its kT/C is shaped by the first integrator} 650 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CSP1 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l3 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1040 30 0 0 {name=l4 sig_type=std_logic lab=BP}
C {sg13g2_pr/cap_cmim.sym} 1460 0 0 0 {name=CSP2 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l5 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1460 30 0 0 {name=l6 sig_type=std_logic lab=BP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 0 0 0 {name=MNSP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l7 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1860 0 2 0 {name=l8 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1900 30 0 0 {name=l9 sig_type=std_logic lab=BP}
C {lab_pin.sym} 1900 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {sampling switch: 1 kOhm against 0.37 pF, tau 0.4 ns} 1920 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 0 0 0 {name=MPSP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 30 0 0 {name=l11 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2280 0 2 0 {name=l12 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 2320 -30 0 0 {name=l13 sig_type=std_logic lab=BP}
C {lab_pin.sym} 2320 0 0 0 {name=l14 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MNGP l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l15 sig_type=std_logic lab=BP}
C {lab_pin.sym} 180 200 2 0 {name=l16 sig_type=std_logic lab=P2}
C {lab_pin.sym} 220 230 0 0 {name=l17 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 220 200 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {bottom plates to VCM in phi2: inside the integrating loop (1/2 um gave 27 ns of settling)} 240 150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 200 0 0 {name=MPGP l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 0 {name=l19 sig_type=std_logic lab=BP}
C {lab_pin.sym} 600 200 2 0 {name=l20 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 640 170 0 0 {name=l21 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 640 200 0 0 {name=l22 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 200 0 0 {name=MNEP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l23 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1020 200 2 0 {name=l24 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 1060 230 0 0 {name=l25 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1060 200 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {bottom-plate sampling switch (early phase)} 1080 150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 200 0 0 {name=MPEP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 230 0 0 {name=l27 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1440 200 2 0 {name=l28 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 1480 170 0 0 {name=l29 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1480 200 0 0 {name=l30 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 200 0 0 {name=MNVP l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 170 0 0 {name=l31 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1860 200 2 0 {name=l32 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1900 230 0 0 {name=l33 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1900 200 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {virtual-ground switch, 4/8 um: 12 ns of settling for ota2} 1920 150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 200 0 0 {name=MPVP l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 230 0 0 {name=l35 sig_type=std_logic lab=TP}
C {lab_pin.sym} 2280 200 2 0 {name=l36 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 2320 170 0 0 {name=l37 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 2320 200 0 0 {name=l38 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CIP0 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l39 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 200 430 0 0 {name=l40 sig_type=std_logic lab=OUTP}
T {Ci2: 7 units} 230 350 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 620 400 0 0 {name=CIP1 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l41 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 620 430 0 0 {name=l42 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1040 400 0 0 {name=CIP2 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 370 0 0 {name=l43 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1040 430 0 0 {name=l44 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1460 400 0 0 {name=CIP3 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 370 0 0 {name=l45 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1460 430 0 0 {name=l46 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1880 400 0 0 {name=CIP4 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 370 0 0 {name=l47 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1880 430 0 0 {name=l48 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 2300 400 0 0 {name=CIP5 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 370 0 0 {name=l49 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 2300 430 0 0 {name=l50 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=CIP6 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l51 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 200 630 0 0 {name=l52 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 600 0 0 {name=MNZP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 570 0 0 {name=l53 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 600 600 2 0 {name=l54 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 640 630 0 0 {name=l55 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 640 600 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {integrator reset} 660 550 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 600 0 0 {name=MPZP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l57 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1020 600 2 0 {name=l58 sig_type=std_logic lab=RSTIB}
C {lab_pin.sym} 1060 570 0 0 {name=l59 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1060 600 0 0 {name=l60 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 1460 600 0 0 {name=CSN0 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 570 0 0 {name=l61 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1460 630 0 0 {name=l62 sig_type=std_logic lab=BN}
T {Cs2: 3 units of 0.123 pF; its kT/C is shaped by the first integrator} 1490 550 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1880 600 0 0 {name=CSN1 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 570 0 0 {name=l63 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1880 630 0 0 {name=l64 sig_type=std_logic lab=BN}
C {sg13g2_pr/cap_cmim.sym} 2300 600 0 0 {name=CSN2 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 570 0 0 {name=l65 sig_type=std_logic lab=TN}
C {lab_pin.sym} 2300 630 0 0 {name=l66 sig_type=std_logic lab=BN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=MNSN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l67 sig_type=std_logic lab=INN}
C {lab_pin.sym} 180 800 2 0 {name=l68 sig_type=std_logic lab=P1}
C {lab_pin.sym} 220 830 0 0 {name=l69 sig_type=std_logic lab=BN}
C {lab_pin.sym} 220 800 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {sampling switch: 1 kOhm against 0.37 pF, tau 0.4 ns} 240 750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 800 0 0 {name=MPSN l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 830 0 0 {name=l71 sig_type=std_logic lab=INN}
C {lab_pin.sym} 600 800 2 0 {name=l72 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 640 770 0 0 {name=l73 sig_type=std_logic lab=BN}
C {lab_pin.sym} 640 800 0 0 {name=l74 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 800 0 0 {name=MNGN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l75 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1020 800 2 0 {name=l76 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1060 830 0 0 {name=l77 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1060 800 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {bottom plates to VCM in phi2: inside the integrating loop (1/2 um gave 27 ns of settling)} 1080 750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 800 0 0 {name=MPGN l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 830 0 0 {name=l79 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1440 800 2 0 {name=l80 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1480 770 0 0 {name=l81 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1480 800 0 0 {name=l82 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 800 0 0 {name=MNEN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 770 0 0 {name=l83 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1860 800 2 0 {name=l84 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 1900 830 0 0 {name=l85 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1900 800 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {bottom-plate sampling switch (early phase)} 1920 750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 800 0 0 {name=MPEN l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 830 0 0 {name=l87 sig_type=std_logic lab=TN}
C {lab_pin.sym} 2280 800 2 0 {name=l88 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 2320 770 0 0 {name=l89 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2320 800 0 0 {name=l90 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=MNVN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l91 sig_type=std_logic lab=TN}
C {lab_pin.sym} 180 1000 2 0 {name=l92 sig_type=std_logic lab=P2}
C {lab_pin.sym} 220 1030 0 0 {name=l93 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 220 1000 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {virtual-ground switch, 4/8 um: 12 ns of settling for ota2} 240 950 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1000 0 0 {name=MPVN l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1030 0 0 {name=l95 sig_type=std_logic lab=TN}
C {lab_pin.sym} 600 1000 2 0 {name=l96 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 640 970 0 0 {name=l97 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 640 1000 0 0 {name=l98 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 1040 1000 0 0 {name=CIN0 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 970 0 0 {name=l99 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1040 1030 0 0 {name=l100 sig_type=std_logic lab=OUTN}
T {Ci2: 7 units} 1070 950 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1460 1000 0 0 {name=CIN1 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 970 0 0 {name=l101 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1460 1030 0 0 {name=l102 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1880 1000 0 0 {name=CIN2 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 970 0 0 {name=l103 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1880 1030 0 0 {name=l104 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 2300 1000 0 0 {name=CIN3 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 970 0 0 {name=l105 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 2300 1030 0 0 {name=l106 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 200 1200 0 0 {name=CIN4 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l107 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 200 1230 0 0 {name=l108 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 620 1200 0 0 {name=CIN5 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l109 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 620 1230 0 0 {name=l110 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1040 1200 0 0 {name=CIN6 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1170 0 0 {name=l111 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1040 1230 0 0 {name=l112 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 1200 0 0 {name=MNZN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1170 0 0 {name=l113 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1440 1200 2 0 {name=l114 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 1480 1230 0 0 {name=l115 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1480 1200 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {integrator reset} 1500 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 1200 0 0 {name=MPZN l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1230 0 0 {name=l117 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1860 1200 2 0 {name=l118 sig_type=std_logic lab=RSTIB}
C {lab_pin.sym} 1900 1170 0 0 {name=l119 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1900 1200 0 0 {name=l120 sig_type=std_logic lab=AVDD}
