v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sc_int1} -400 -420 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=INN}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VGP}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VGN}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -300 -120 0 0 {name=p7 lab=VCM}
C {ipin.sym} -300 -90 0 0 {name=p8 lab=VREFP}
C {ipin.sym} -300 -60 0 0 {name=p9 lab=VREFN}
C {ipin.sym} -300 -30 0 0 {name=p10 lab=P1}
C {ipin.sym} -300 0 0 0 {name=p11 lab=P1B}
C {ipin.sym} -300 30 0 0 {name=p12 lab=P1E}
C {ipin.sym} -300 60 0 0 {name=p13 lab=P1EB}
C {ipin.sym} -300 90 0 0 {name=p14 lab=P2}
C {ipin.sym} -300 120 0 0 {name=p15 lab=P2B}
C {ipin.sym} -300 150 0 0 {name=p16 lab=RSTI}
C {ipin.sym} -300 180 0 0 {name=p17 lab=RSTIB}
C {ipin.sym} -300 210 0 0 {name=p18 lab=DP0}
C {ipin.sym} -300 240 0 0 {name=p19 lab=DPB0}
C {ipin.sym} -300 270 0 0 {name=p20 lab=DN0}
C {ipin.sym} -300 300 0 0 {name=p21 lab=DNB0}
C {ipin.sym} -300 330 0 0 {name=p22 lab=DP1}
C {ipin.sym} -300 360 0 0 {name=p23 lab=DPB1}
C {ipin.sym} -300 390 0 0 {name=p24 lab=DN1}
C {ipin.sym} -300 420 0 0 {name=p25 lab=DNB1}
C {ipin.sym} -300 450 0 0 {name=p26 lab=DP2}
C {ipin.sym} -300 480 0 0 {name=p27 lab=DPB2}
C {ipin.sym} -300 510 0 0 {name=p28 lab=DN2}
C {ipin.sym} -300 540 0 0 {name=p29 lab=DNB2}
C {iopin.sym} -300 570 0 0 {name=p30 lab=AVDD}
C {iopin.sym} -300 600 0 0 {name=p31 lab=VSS}
T {sc_int1: first integrator network, both sides. Cs1 = 3 units of 0.832 pF a side, each unit also a DAC element; Ci1 = 3 units (c1 = 3/3). Bottom plates (MINUS) to the input and DAC; top plates (PLUS) to the OTA side. phi1: sample INP/INN, top plates at VCM (P1E opens first). phi2: unit k to VREFP or VREFN by DPk/DNk, top plates to the virtual ground VGP/VGN. Ci from VGP to OUTP: x1 += c1*(u - v).} 50 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 0 0 0 {name=CSP0 model=cap_cmim w=23.5u l=23.5u m=1 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l1 sig_type=std_logic lab=TP}
C {lab_pin.sym} 620 30 0 0 {name=l2 sig_type=std_logic lab=BP0}
T {Cs1 unit 0 (P): 0.832 pF, kT/C noise budget (review R8)} 650 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MNSP0 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1020 0 2 0 {name=l4 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1060 30 0 0 {name=l5 sig_type=std_logic lab=BP0}
C {lab_pin.sym} 1060 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {sampling switch: 0.4 kOhm next to the 1 kOhm source, 38 ns = 10 tau} 1080 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 0 0 0 {name=MPSP0 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 30 0 0 {name=l7 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1440 0 2 0 {name=l8 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1480 -30 0 0 {name=l9 sig_type=std_logic lab=BP0}
C {lab_pin.sym} 1480 0 0 0 {name=l10 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 0 0 0 {name=MNRP0a l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l11 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1860 0 2 0 {name=l12 sig_type=std_logic lab=DP0}
C {lab_pin.sym} 1900 30 0 0 {name=l13 sig_type=std_logic lab=BP0}
C {lab_pin.sym} 1900 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {DAC switches: unit k to its reference by d_k (break-before-make in clkgen); 10/20 um: 3/6 um left 36.6 ns of settling at ss_hot} 1920 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 0 0 0 {name=MPRP0a l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 30 0 0 {name=l15 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 2280 0 2 0 {name=l16 sig_type=std_logic lab=DPB0}
C {lab_pin.sym} 2320 -30 0 0 {name=l17 sig_type=std_logic lab=BP0}
C {lab_pin.sym} 2320 0 0 0 {name=l18 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MNRP0b l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l19 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 180 200 2 0 {name=l20 sig_type=std_logic lab=DN0}
C {lab_pin.sym} 220 230 0 0 {name=l21 sig_type=std_logic lab=BP0}
C {lab_pin.sym} 220 200 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 200 0 0 {name=MPRP0b l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 0 {name=l23 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 600 200 2 0 {name=l24 sig_type=std_logic lab=DNB0}
C {lab_pin.sym} 640 170 0 0 {name=l25 sig_type=std_logic lab=BP0}
C {lab_pin.sym} 640 200 0 0 {name=l26 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 1040 200 0 0 {name=CSP1 model=cap_cmim w=23.5u l=23.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 0 {name=l27 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1040 230 0 0 {name=l28 sig_type=std_logic lab=BP1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 200 0 0 {name=MNSP1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 170 0 0 {name=l29 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1440 200 2 0 {name=l30 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1480 230 0 0 {name=l31 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 1480 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 200 0 0 {name=MPSP1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 230 0 0 {name=l33 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1860 200 2 0 {name=l34 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1900 170 0 0 {name=l35 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 1900 200 0 0 {name=l36 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 200 0 0 {name=MNRP1a l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 0 {name=l37 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 2280 200 2 0 {name=l38 sig_type=std_logic lab=DP1}
C {lab_pin.sym} 2320 230 0 0 {name=l39 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 2320 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=MPRP1a l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l41 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 180 400 2 0 {name=l42 sig_type=std_logic lab=DPB1}
C {lab_pin.sym} 220 370 0 0 {name=l43 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 220 400 0 0 {name=l44 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 400 0 0 {name=MNRP1b l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 370 0 0 {name=l45 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 600 400 2 0 {name=l46 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 640 430 0 0 {name=l47 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 640 400 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 400 0 0 {name=MPRP1b l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 0 {name=l49 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1020 400 2 0 {name=l50 sig_type=std_logic lab=DNB1}
C {lab_pin.sym} 1060 370 0 0 {name=l51 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 1060 400 0 0 {name=l52 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 1460 400 0 0 {name=CSP2 model=cap_cmim w=23.5u l=23.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 370 0 0 {name=l53 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1460 430 0 0 {name=l54 sig_type=std_logic lab=BP2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 400 0 0 {name=MNSP2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 370 0 0 {name=l55 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1860 400 2 0 {name=l56 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1900 430 0 0 {name=l57 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 1900 400 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 400 0 0 {name=MPSP2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 430 0 0 {name=l59 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2280 400 2 0 {name=l60 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 2320 370 0 0 {name=l61 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 2320 400 0 0 {name=l62 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MNRP2a l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l63 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 180 600 2 0 {name=l64 sig_type=std_logic lab=DP2}
C {lab_pin.sym} 220 630 0 0 {name=l65 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 220 600 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 600 0 0 {name=MPRP2a l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 630 0 0 {name=l67 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 600 600 2 0 {name=l68 sig_type=std_logic lab=DPB2}
C {lab_pin.sym} 640 570 0 0 {name=l69 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 640 600 0 0 {name=l70 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 600 0 0 {name=MNRP2b l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l71 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1020 600 2 0 {name=l72 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 1060 630 0 0 {name=l73 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 1060 600 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 600 0 0 {name=MPRP2b l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 630 0 0 {name=l75 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1440 600 2 0 {name=l76 sig_type=std_logic lab=DNB2}
C {lab_pin.sym} 1480 570 0 0 {name=l77 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 1480 600 0 0 {name=l78 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 600 0 0 {name=MNEP l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 570 0 0 {name=l79 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1860 600 2 0 {name=l80 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 1900 630 0 0 {name=l81 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1900 600 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {bottom-plate sampling switch (early phase): its charge does not depend on the input} 1920 550 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 600 0 0 {name=MPEP l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 630 0 0 {name=l83 sig_type=std_logic lab=TP}
C {lab_pin.sym} 2280 600 2 0 {name=l84 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 2320 570 0 0 {name=l85 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2320 600 0 0 {name=l86 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=MNVP l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l87 sig_type=std_logic lab=TP}
C {lab_pin.sym} 180 800 2 0 {name=l88 sig_type=std_logic lab=P2}
C {lab_pin.sym} 220 830 0 0 {name=l89 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 220 800 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {virtual-ground switch, 20/40 um: its RC with 2.5 pF sits inside the integrating loop (settling 22 ns at ss_hot)} 240 750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 800 0 0 {name=MPVP l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 830 0 0 {name=l91 sig_type=std_logic lab=TP}
C {lab_pin.sym} 600 800 2 0 {name=l92 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 640 770 0 0 {name=l93 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 640 800 0 0 {name=l94 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 1040 800 0 0 {name=CIP0 model=cap_cmim w=23.5u l=23.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 770 0 0 {name=l95 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1040 830 0 0 {name=l96 sig_type=std_logic lab=OUTP}
T {Ci1: 3 units of 0.832 pF, c1 = 3/3} 1070 750 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1460 800 0 0 {name=CIP1 model=cap_cmim w=23.5u l=23.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 770 0 0 {name=l97 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1460 830 0 0 {name=l98 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1880 800 0 0 {name=CIP2 model=cap_cmim w=23.5u l=23.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 770 0 0 {name=l99 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1880 830 0 0 {name=l100 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 800 0 0 {name=MNZP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 770 0 0 {name=l101 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 2280 800 2 0 {name=l102 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 2320 830 0 0 {name=l103 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2320 800 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {integrator reset: shorts Ci1 for the two reset cycles and in PD} 2340 750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1000 0 0 {name=MPZP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 0 {name=l105 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 180 1000 2 0 {name=l106 sig_type=std_logic lab=RSTIB}
C {lab_pin.sym} 220 970 0 0 {name=l107 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 220 1000 0 0 {name=l108 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 620 1000 0 0 {name=CSN0 model=cap_cmim w=23.5u l=23.5u m=1 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l109 sig_type=std_logic lab=TN}
C {lab_pin.sym} 620 1030 0 0 {name=l110 sig_type=std_logic lab=BN0}
T {Cs1 unit 0 (N): 0.832 pF, kT/C noise budget (review R8)} 650 950 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1000 0 0 {name=MNSN0 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 0 {name=l111 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1020 1000 2 0 {name=l112 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1060 1030 0 0 {name=l113 sig_type=std_logic lab=BN0}
C {lab_pin.sym} 1060 1000 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {sampling switch: 0.4 kOhm next to the 1 kOhm source, 38 ns = 10 tau} 1080 950 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 1000 0 0 {name=MPSN0 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1030 0 0 {name=l115 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1440 1000 2 0 {name=l116 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1480 970 0 0 {name=l117 sig_type=std_logic lab=BN0}
C {lab_pin.sym} 1480 1000 0 0 {name=l118 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 1000 0 0 {name=MNRN0a l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 970 0 0 {name=l119 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1860 1000 2 0 {name=l120 sig_type=std_logic lab=DP0}
C {lab_pin.sym} 1900 1030 0 0 {name=l121 sig_type=std_logic lab=BN0}
C {lab_pin.sym} 1900 1000 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {DAC switches: unit k to its reference by d_k (break-before-make in clkgen); 10/20 um: 3/6 um left 36.6 ns of settling at ss_hot} 1920 950 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1000 0 0 {name=MPRN0a l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1030 0 0 {name=l123 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 2280 1000 2 0 {name=l124 sig_type=std_logic lab=DPB0}
C {lab_pin.sym} 2320 970 0 0 {name=l125 sig_type=std_logic lab=BN0}
C {lab_pin.sym} 2320 1000 0 0 {name=l126 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=MNRN0b l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l127 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 180 1200 2 0 {name=l128 sig_type=std_logic lab=DN0}
C {lab_pin.sym} 220 1230 0 0 {name=l129 sig_type=std_logic lab=BN0}
C {lab_pin.sym} 220 1200 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1200 0 0 {name=MPRN0b l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1230 0 0 {name=l131 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 600 1200 2 0 {name=l132 sig_type=std_logic lab=DNB0}
C {lab_pin.sym} 640 1170 0 0 {name=l133 sig_type=std_logic lab=BN0}
C {lab_pin.sym} 640 1200 0 0 {name=l134 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 1040 1200 0 0 {name=CSN1 model=cap_cmim w=23.5u l=23.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1170 0 0 {name=l135 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1040 1230 0 0 {name=l136 sig_type=std_logic lab=BN1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 1200 0 0 {name=MNSN1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1170 0 0 {name=l137 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1440 1200 2 0 {name=l138 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1480 1230 0 0 {name=l139 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 1480 1200 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 1200 0 0 {name=MPSN1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1230 0 0 {name=l141 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1860 1200 2 0 {name=l142 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1900 1170 0 0 {name=l143 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 1900 1200 0 0 {name=l144 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1200 0 0 {name=MNRN1a l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1170 0 0 {name=l145 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 2280 1200 2 0 {name=l146 sig_type=std_logic lab=DP1}
C {lab_pin.sym} 2320 1230 0 0 {name=l147 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 2320 1200 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1400 0 0 {name=MPRN1a l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1430 0 0 {name=l149 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 180 1400 2 0 {name=l150 sig_type=std_logic lab=DPB1}
C {lab_pin.sym} 220 1370 0 0 {name=l151 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 220 1400 0 0 {name=l152 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1400 0 0 {name=MNRN1b l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1370 0 0 {name=l153 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 600 1400 2 0 {name=l154 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 640 1430 0 0 {name=l155 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 640 1400 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1400 0 0 {name=MPRN1b l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1430 0 0 {name=l157 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1020 1400 2 0 {name=l158 sig_type=std_logic lab=DNB1}
C {lab_pin.sym} 1060 1370 0 0 {name=l159 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 1060 1400 0 0 {name=l160 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 1460 1400 0 0 {name=CSN2 model=cap_cmim w=23.5u l=23.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 1370 0 0 {name=l161 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1460 1430 0 0 {name=l162 sig_type=std_logic lab=BN2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 1400 0 0 {name=MNSN2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1370 0 0 {name=l163 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1860 1400 2 0 {name=l164 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1900 1430 0 0 {name=l165 sig_type=std_logic lab=BN2}
C {lab_pin.sym} 1900 1400 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1400 0 0 {name=MPSN2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1430 0 0 {name=l167 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2280 1400 2 0 {name=l168 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 2320 1370 0 0 {name=l169 sig_type=std_logic lab=BN2}
C {lab_pin.sym} 2320 1400 0 0 {name=l170 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1600 0 0 {name=MNRN2a l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l171 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 180 1600 2 0 {name=l172 sig_type=std_logic lab=DP2}
C {lab_pin.sym} 220 1630 0 0 {name=l173 sig_type=std_logic lab=BN2}
C {lab_pin.sym} 220 1600 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1600 0 0 {name=MPRN2a l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1630 0 0 {name=l175 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 600 1600 2 0 {name=l176 sig_type=std_logic lab=DPB2}
C {lab_pin.sym} 640 1570 0 0 {name=l177 sig_type=std_logic lab=BN2}
C {lab_pin.sym} 640 1600 0 0 {name=l178 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1600 0 0 {name=MNRN2b l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 0 {name=l179 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1020 1600 2 0 {name=l180 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 1060 1630 0 0 {name=l181 sig_type=std_logic lab=BN2}
C {lab_pin.sym} 1060 1600 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 1600 0 0 {name=MPRN2b l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1630 0 0 {name=l183 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1440 1600 2 0 {name=l184 sig_type=std_logic lab=DNB2}
C {lab_pin.sym} 1480 1570 0 0 {name=l185 sig_type=std_logic lab=BN2}
C {lab_pin.sym} 1480 1600 0 0 {name=l186 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 1600 0 0 {name=MNEN l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1570 0 0 {name=l187 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1860 1600 2 0 {name=l188 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 1900 1630 0 0 {name=l189 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1900 1600 0 0 {name=l190 sig_type=std_logic lab=VSS}
T {bottom-plate sampling switch (early phase): its charge does not depend on the input} 1920 1550 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1600 0 0 {name=MPEN l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1630 0 0 {name=l191 sig_type=std_logic lab=TN}
C {lab_pin.sym} 2280 1600 2 0 {name=l192 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 2320 1570 0 0 {name=l193 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2320 1600 0 0 {name=l194 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1800 0 0 {name=MNVN l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l195 sig_type=std_logic lab=TN}
C {lab_pin.sym} 180 1800 2 0 {name=l196 sig_type=std_logic lab=P2}
C {lab_pin.sym} 220 1830 0 0 {name=l197 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 220 1800 0 0 {name=l198 sig_type=std_logic lab=VSS}
T {virtual-ground switch, 20/40 um: its RC with 2.5 pF sits inside the integrating loop (settling 22 ns at ss_hot)} 240 1750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1800 0 0 {name=MPVN l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1830 0 0 {name=l199 sig_type=std_logic lab=TN}
C {lab_pin.sym} 600 1800 2 0 {name=l200 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 640 1770 0 0 {name=l201 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 640 1800 0 0 {name=l202 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 1040 1800 0 0 {name=CIN0 model=cap_cmim w=23.5u l=23.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1770 0 0 {name=l203 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1040 1830 0 0 {name=l204 sig_type=std_logic lab=OUTN}
T {Ci1: 3 units of 0.832 pF, c1 = 3/3} 1070 1750 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1460 1800 0 0 {name=CIN1 model=cap_cmim w=23.5u l=23.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 1770 0 0 {name=l205 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1460 1830 0 0 {name=l206 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1880 1800 0 0 {name=CIN2 model=cap_cmim w=23.5u l=23.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 1770 0 0 {name=l207 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1880 1830 0 0 {name=l208 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1800 0 0 {name=MNZN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1770 0 0 {name=l209 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 2280 1800 2 0 {name=l210 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 2320 1830 0 0 {name=l211 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2320 1800 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {integrator reset: shorts Ci1 for the two reset cycles and in PD} 2340 1750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2000 0 0 {name=MPZN l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2030 0 0 {name=l213 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 180 2000 2 0 {name=l214 sig_type=std_logic lab=RSTIB}
C {lab_pin.sym} 220 1970 0 0 {name=l215 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 220 2000 0 0 {name=l216 sig_type=std_logic lab=AVDD}
