v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {summer} -400 -420 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=UP}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=UN}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=X1P}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=X1N}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=X2P}
C {ipin.sym} -300 -150 0 0 {name=p6 lab=X2N}
C {ipin.sym} -300 -120 0 0 {name=p7 lab=VCM}
C {ipin.sym} -300 -90 0 0 {name=p8 lab=VREFP}
C {ipin.sym} -300 -60 0 0 {name=p9 lab=VREFN}
C {opin.sym} -300 -30 0 0 {name=p10 lab=S0P}
C {opin.sym} -300 0 0 0 {name=p11 lab=S0N}
C {opin.sym} -300 30 0 0 {name=p12 lab=S1P}
C {opin.sym} -300 60 0 0 {name=p13 lab=S1N}
C {opin.sym} -300 90 0 0 {name=p14 lab=S2P}
C {opin.sym} -300 120 0 0 {name=p15 lab=S2N}
C {ipin.sym} -300 150 0 0 {name=p16 lab=P1}
C {ipin.sym} -300 180 0 0 {name=p17 lab=P1B}
C {ipin.sym} -300 210 0 0 {name=p18 lab=P2D}
C {ipin.sym} -300 240 0 0 {name=p19 lab=P2DB}
C {iopin.sym} -300 270 0 0 {name=p20 lab=AVDD}
C {iopin.sym} -300 300 0 0 {name=p21 lab=VSS}
T {summer: passive switched-capacitor summer, one sum node pair per comparator (S0: threshold -0.6 V, S1: 0, S2: +0.6 V, referred to y). Per comparator and side: Cb = 3, Ck1 = 6, Ck2 = 6 units of 14 fF (3 x 3 um) from u, x1, x2, and Cr = 1 unit whose plate swaps between VREFP and VREFN (1.8 V differential) for the outer thresholds: y = b*u + k1*x1 + k2*x2 against th = 1.8*Cr/Cb. Far plates shared by the three comparators. phi1 (P1): far plates to the signals, sum nodes float. P2D (after the comparators decide, and in PD): far plates and sum nodes to VCM.} 50 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 0 0 0 {name=MNFBPs l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l1 sig_type=std_logic lab=UP}
C {lab_pin.sym} 600 0 2 0 {name=l2 sig_type=std_logic lab=P1}
C {lab_pin.sym} 640 30 0 0 {name=l3 sig_type=std_logic lab=FBP}
C {lab_pin.sym} 640 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {far plates of Cb: to u in phi1, VCM in P2D} 660 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MPFBPs l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l5 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1020 0 2 0 {name=l6 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1060 -30 0 0 {name=l7 sig_type=std_logic lab=FBP}
C {lab_pin.sym} 1060 0 0 0 {name=l8 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 0 0 0 {name=MNFKPs l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 0 {name=l9 sig_type=std_logic lab=X1P}
C {lab_pin.sym} 1440 0 2 0 {name=l10 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1480 30 0 0 {name=l11 sig_type=std_logic lab=FKP}
C {lab_pin.sym} 1480 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {far plates of Ck1 (x1 load 18 units = 0.25 pF)} 1500 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 0 0 0 {name=MPFKPs l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 30 0 0 {name=l13 sig_type=std_logic lab=X1P}
C {lab_pin.sym} 1860 0 2 0 {name=l14 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1900 -30 0 0 {name=l15 sig_type=std_logic lab=FKP}
C {lab_pin.sym} 1900 0 0 0 {name=l16 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 0 0 0 {name=MNFLPs l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l17 sig_type=std_logic lab=X2P}
C {lab_pin.sym} 2280 0 2 0 {name=l18 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2320 30 0 0 {name=l19 sig_type=std_logic lab=FLP}
C {lab_pin.sym} 2320 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {far plates of Ck2} 2340 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MPFLPs l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l21 sig_type=std_logic lab=X2P}
C {lab_pin.sym} 180 200 2 0 {name=l22 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 220 170 0 0 {name=l23 sig_type=std_logic lab=FLP}
C {lab_pin.sym} 220 200 0 0 {name=l24 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 200 0 0 {name=MNFAPs l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 170 0 0 {name=l25 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 600 200 2 0 {name=l26 sig_type=std_logic lab=P1}
C {lab_pin.sym} 640 230 0 0 {name=l27 sig_type=std_logic lab=FAP}
C {lab_pin.sym} 640 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {threshold plate of comparator 2: reset at one reference, sample at the other} 660 150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 200 0 0 {name=MPFAPs l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l29 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1020 200 2 0 {name=l30 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1060 170 0 0 {name=l31 sig_type=std_logic lab=FAP}
C {lab_pin.sym} 1060 200 0 0 {name=l32 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 200 0 0 {name=MNFCPs l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 170 0 0 {name=l33 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1440 200 2 0 {name=l34 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1480 230 0 0 {name=l35 sig_type=std_logic lab=FCP}
C {lab_pin.sym} 1480 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {threshold plate of comparator 0: the opposite swap} 1500 150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 200 0 0 {name=MPFCPs l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 230 0 0 {name=l37 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1860 200 2 0 {name=l38 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1900 170 0 0 {name=l39 sig_type=std_logic lab=FCP}
C {lab_pin.sym} 1900 200 0 0 {name=l40 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 200 0 0 {name=MNFAPr l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 0 {name=l41 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 2280 200 2 0 {name=l42 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 2320 230 0 0 {name=l43 sig_type=std_logic lab=FAP}
C {lab_pin.sym} 2320 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=MPFAPr l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l45 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 180 400 2 0 {name=l46 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 220 370 0 0 {name=l47 sig_type=std_logic lab=FAP}
C {lab_pin.sym} 220 400 0 0 {name=l48 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 400 0 0 {name=MNFCPr l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 370 0 0 {name=l49 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 600 400 2 0 {name=l50 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 640 430 0 0 {name=l51 sig_type=std_logic lab=FCP}
C {lab_pin.sym} 640 400 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 400 0 0 {name=MPFCPr l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 0 {name=l53 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1020 400 2 0 {name=l54 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 1060 370 0 0 {name=l55 sig_type=std_logic lab=FCP}
C {lab_pin.sym} 1060 400 0 0 {name=l56 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 400 0 0 {name=MNFBPr l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 370 0 0 {name=l57 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1440 400 2 0 {name=l58 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 1480 430 0 0 {name=l59 sig_type=std_logic lab=FBP}
C {lab_pin.sym} 1480 400 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 400 0 0 {name=MPFBPr l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 430 0 0 {name=l61 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1860 400 2 0 {name=l62 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 1900 370 0 0 {name=l63 sig_type=std_logic lab=FBP}
C {lab_pin.sym} 1900 400 0 0 {name=l64 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 400 0 0 {name=MNFKPr l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 370 0 0 {name=l65 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2280 400 2 0 {name=l66 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 2320 430 0 0 {name=l67 sig_type=std_logic lab=FKP}
C {lab_pin.sym} 2320 400 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MPFKPr l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l69 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 180 600 2 0 {name=l70 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 220 570 0 0 {name=l71 sig_type=std_logic lab=FKP}
C {lab_pin.sym} 220 600 0 0 {name=l72 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 600 0 0 {name=MNFLPr l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 570 0 0 {name=l73 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 600 600 2 0 {name=l74 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 640 630 0 0 {name=l75 sig_type=std_logic lab=FLP}
C {lab_pin.sym} 640 600 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 600 0 0 {name=MPFLPr l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l77 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1020 600 2 0 {name=l78 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 1060 570 0 0 {name=l79 sig_type=std_logic lab=FLP}
C {lab_pin.sym} 1060 600 0 0 {name=l80 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 1460 600 0 0 {name=CB0P model=cap_cmim w=3u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 570 0 0 {name=l81 sig_type=std_logic lab=S0P}
C {lab_pin.sym} 1460 630 0 0 {name=l82 sig_type=std_logic lab=FBP}
T {Cb: 3 units (b)} 1490 550 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1880 600 0 0 {name=CK0P model=cap_cmim w=3u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 570 0 0 {name=l83 sig_type=std_logic lab=S0P}
C {lab_pin.sym} 1880 630 0 0 {name=l84 sig_type=std_logic lab=FKP}
T {Ck1: 6 units (k1)} 1910 550 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2300 600 0 0 {name=CL0P model=cap_cmim w=3u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 570 0 0 {name=l85 sig_type=std_logic lab=S0P}
C {lab_pin.sym} 2300 630 0 0 {name=l86 sig_type=std_logic lab=FLP}
T {Ck2: 6 units (k2)} 2330 550 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=CR0P model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l87 sig_type=std_logic lab=S0P}
C {lab_pin.sym} 200 830 0 0 {name=l88 sig_type=std_logic lab=FCP}
T {Cr: 1 unit, threshold 1.8*Cr/Cb = 0.60 V} 230 750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 800 0 0 {name=MNZ0P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 770 0 0 {name=l89 sig_type=std_logic lab=S0P}
C {lab_pin.sym} 600 800 2 0 {name=l90 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 640 830 0 0 {name=l91 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 640 800 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {sum-node reset to VCM in every P2D (never by RST_INT: review R1); closed in PD} 660 750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 800 0 0 {name=MPZ0P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 830 0 0 {name=l93 sig_type=std_logic lab=S0P}
C {lab_pin.sym} 1020 800 2 0 {name=l94 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 1060 770 0 0 {name=l95 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1060 800 0 0 {name=l96 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 1460 800 0 0 {name=CB1P model=cap_cmim w=3u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 770 0 0 {name=l97 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 1460 830 0 0 {name=l98 sig_type=std_logic lab=FBP}
C {sg13g2_pr/cap_cmim.sym} 1880 800 0 0 {name=CK1P model=cap_cmim w=3u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 770 0 0 {name=l99 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 1880 830 0 0 {name=l100 sig_type=std_logic lab=FKP}
C {sg13g2_pr/cap_cmim.sym} 2300 800 0 0 {name=CL1P model=cap_cmim w=3u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 770 0 0 {name=l101 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 2300 830 0 0 {name=l102 sig_type=std_logic lab=FLP}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=MNZ1P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l103 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 180 1000 2 0 {name=l104 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 220 1030 0 0 {name=l105 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 220 1000 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1000 0 0 {name=MPZ1P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1030 0 0 {name=l107 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 600 1000 2 0 {name=l108 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 640 970 0 0 {name=l109 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 640 1000 0 0 {name=l110 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 1040 1000 0 0 {name=CB2P model=cap_cmim w=3u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 970 0 0 {name=l111 sig_type=std_logic lab=S2P}
C {lab_pin.sym} 1040 1030 0 0 {name=l112 sig_type=std_logic lab=FBP}
C {sg13g2_pr/cap_cmim.sym} 1460 1000 0 0 {name=CK2P model=cap_cmim w=3u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 970 0 0 {name=l113 sig_type=std_logic lab=S2P}
C {lab_pin.sym} 1460 1030 0 0 {name=l114 sig_type=std_logic lab=FKP}
C {sg13g2_pr/cap_cmim.sym} 1880 1000 0 0 {name=CL2P model=cap_cmim w=3u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 970 0 0 {name=l115 sig_type=std_logic lab=S2P}
C {lab_pin.sym} 1880 1030 0 0 {name=l116 sig_type=std_logic lab=FLP}
C {sg13g2_pr/cap_cmim.sym} 2300 1000 0 0 {name=CR2P model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 970 0 0 {name=l117 sig_type=std_logic lab=S2P}
C {lab_pin.sym} 2300 1030 0 0 {name=l118 sig_type=std_logic lab=FAP}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=MNZ2P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l119 sig_type=std_logic lab=S2P}
C {lab_pin.sym} 180 1200 2 0 {name=l120 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 220 1230 0 0 {name=l121 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 220 1200 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1200 0 0 {name=MPZ2P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1230 0 0 {name=l123 sig_type=std_logic lab=S2P}
C {lab_pin.sym} 600 1200 2 0 {name=l124 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 640 1170 0 0 {name=l125 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 640 1200 0 0 {name=l126 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1200 0 0 {name=MNFBNs l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l127 sig_type=std_logic lab=UN}
C {lab_pin.sym} 1020 1200 2 0 {name=l128 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1060 1230 0 0 {name=l129 sig_type=std_logic lab=FBN}
C {lab_pin.sym} 1060 1200 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {far plates of Cb: to u in phi1, VCM in P2D} 1080 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 1200 0 0 {name=MPFBNs l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1230 0 0 {name=l131 sig_type=std_logic lab=UN}
C {lab_pin.sym} 1440 1200 2 0 {name=l132 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1480 1170 0 0 {name=l133 sig_type=std_logic lab=FBN}
C {lab_pin.sym} 1480 1200 0 0 {name=l134 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 1200 0 0 {name=MNFKNs l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1170 0 0 {name=l135 sig_type=std_logic lab=X1N}
C {lab_pin.sym} 1860 1200 2 0 {name=l136 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1900 1230 0 0 {name=l137 sig_type=std_logic lab=FKN}
C {lab_pin.sym} 1900 1200 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {far plates of Ck1 (x1 load 18 units = 0.25 pF)} 1920 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1200 0 0 {name=MPFKNs l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1230 0 0 {name=l139 sig_type=std_logic lab=X1N}
C {lab_pin.sym} 2280 1200 2 0 {name=l140 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 2320 1170 0 0 {name=l141 sig_type=std_logic lab=FKN}
C {lab_pin.sym} 2320 1200 0 0 {name=l142 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1400 0 0 {name=MNFLNs l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l143 sig_type=std_logic lab=X2N}
C {lab_pin.sym} 180 1400 2 0 {name=l144 sig_type=std_logic lab=P1}
C {lab_pin.sym} 220 1430 0 0 {name=l145 sig_type=std_logic lab=FLN}
C {lab_pin.sym} 220 1400 0 0 {name=l146 sig_type=std_logic lab=VSS}
T {far plates of Ck2} 240 1350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1400 0 0 {name=MPFLNs l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1430 0 0 {name=l147 sig_type=std_logic lab=X2N}
C {lab_pin.sym} 600 1400 2 0 {name=l148 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 640 1370 0 0 {name=l149 sig_type=std_logic lab=FLN}
C {lab_pin.sym} 640 1400 0 0 {name=l150 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1400 0 0 {name=MNFANs l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 0 {name=l151 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1020 1400 2 0 {name=l152 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1060 1430 0 0 {name=l153 sig_type=std_logic lab=FAN}
C {lab_pin.sym} 1060 1400 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {threshold plate of comparator 2: reset at one reference, sample at the other} 1080 1350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 1400 0 0 {name=MPFANs l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1430 0 0 {name=l155 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1440 1400 2 0 {name=l156 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1480 1370 0 0 {name=l157 sig_type=std_logic lab=FAN}
C {lab_pin.sym} 1480 1400 0 0 {name=l158 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 1400 0 0 {name=MNFCNs l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1370 0 0 {name=l159 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1860 1400 2 0 {name=l160 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1900 1430 0 0 {name=l161 sig_type=std_logic lab=FCN}
C {lab_pin.sym} 1900 1400 0 0 {name=l162 sig_type=std_logic lab=VSS}
T {threshold plate of comparator 0: the opposite swap} 1920 1350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1400 0 0 {name=MPFCNs l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1430 0 0 {name=l163 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 2280 1400 2 0 {name=l164 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 2320 1370 0 0 {name=l165 sig_type=std_logic lab=FCN}
C {lab_pin.sym} 2320 1400 0 0 {name=l166 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1600 0 0 {name=MNFANr l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l167 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 180 1600 2 0 {name=l168 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 220 1630 0 0 {name=l169 sig_type=std_logic lab=FAN}
C {lab_pin.sym} 220 1600 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1600 0 0 {name=MPFANr l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1630 0 0 {name=l171 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 600 1600 2 0 {name=l172 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 640 1570 0 0 {name=l173 sig_type=std_logic lab=FAN}
C {lab_pin.sym} 640 1600 0 0 {name=l174 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1600 0 0 {name=MNFCNr l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 0 {name=l175 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1020 1600 2 0 {name=l176 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 1060 1630 0 0 {name=l177 sig_type=std_logic lab=FCN}
C {lab_pin.sym} 1060 1600 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 1600 0 0 {name=MPFCNr l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1630 0 0 {name=l179 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1440 1600 2 0 {name=l180 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 1480 1570 0 0 {name=l181 sig_type=std_logic lab=FCN}
C {lab_pin.sym} 1480 1600 0 0 {name=l182 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 1600 0 0 {name=MNFBNr l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1570 0 0 {name=l183 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1860 1600 2 0 {name=l184 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 1900 1630 0 0 {name=l185 sig_type=std_logic lab=FBN}
C {lab_pin.sym} 1900 1600 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1600 0 0 {name=MPFBNr l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1630 0 0 {name=l187 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2280 1600 2 0 {name=l188 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 2320 1570 0 0 {name=l189 sig_type=std_logic lab=FBN}
C {lab_pin.sym} 2320 1600 0 0 {name=l190 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1800 0 0 {name=MNFKNr l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l191 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 180 1800 2 0 {name=l192 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 220 1830 0 0 {name=l193 sig_type=std_logic lab=FKN}
C {lab_pin.sym} 220 1800 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1800 0 0 {name=MPFKNr l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1830 0 0 {name=l195 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 600 1800 2 0 {name=l196 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 640 1770 0 0 {name=l197 sig_type=std_logic lab=FKN}
C {lab_pin.sym} 640 1800 0 0 {name=l198 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1800 0 0 {name=MNFLNr l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 0 {name=l199 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1020 1800 2 0 {name=l200 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 1060 1830 0 0 {name=l201 sig_type=std_logic lab=FLN}
C {lab_pin.sym} 1060 1800 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 1800 0 0 {name=MPFLNr l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1830 0 0 {name=l203 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1440 1800 2 0 {name=l204 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 1480 1770 0 0 {name=l205 sig_type=std_logic lab=FLN}
C {lab_pin.sym} 1480 1800 0 0 {name=l206 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 1880 1800 0 0 {name=CB0N model=cap_cmim w=3u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 1770 0 0 {name=l207 sig_type=std_logic lab=S0N}
C {lab_pin.sym} 1880 1830 0 0 {name=l208 sig_type=std_logic lab=FBN}
T {Cb: 3 units (b)} 1910 1750 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2300 1800 0 0 {name=CK0N model=cap_cmim w=3u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 1770 0 0 {name=l209 sig_type=std_logic lab=S0N}
C {lab_pin.sym} 2300 1830 0 0 {name=l210 sig_type=std_logic lab=FKN}
T {Ck1: 6 units (k1)} 2330 1750 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 200 2000 0 0 {name=CL0N model=cap_cmim w=3u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1970 0 0 {name=l211 sig_type=std_logic lab=S0N}
C {lab_pin.sym} 200 2030 0 0 {name=l212 sig_type=std_logic lab=FLN}
T {Ck2: 6 units (k2)} 230 1950 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 620 2000 0 0 {name=CR0N model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 620 1970 0 0 {name=l213 sig_type=std_logic lab=S0N}
C {lab_pin.sym} 620 2030 0 0 {name=l214 sig_type=std_logic lab=FCN}
T {Cr: 1 unit, threshold 1.8*Cr/Cb = 0.60 V} 650 1950 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2000 0 0 {name=MNZ0N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1970 0 0 {name=l215 sig_type=std_logic lab=S0N}
C {lab_pin.sym} 1020 2000 2 0 {name=l216 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 1060 2030 0 0 {name=l217 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1060 2000 0 0 {name=l218 sig_type=std_logic lab=VSS}
T {sum-node reset to VCM in every P2D (never by RST_INT: review R1); closed in PD} 1080 1950 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 2000 0 0 {name=MPZ0N l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2030 0 0 {name=l219 sig_type=std_logic lab=S0N}
C {lab_pin.sym} 1440 2000 2 0 {name=l220 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 1480 1970 0 0 {name=l221 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1480 2000 0 0 {name=l222 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 1880 2000 0 0 {name=CB1N model=cap_cmim w=3u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 1970 0 0 {name=l223 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 1880 2030 0 0 {name=l224 sig_type=std_logic lab=FBN}
C {sg13g2_pr/cap_cmim.sym} 2300 2000 0 0 {name=CK1N model=cap_cmim w=3u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 1970 0 0 {name=l225 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 2300 2030 0 0 {name=l226 sig_type=std_logic lab=FKN}
C {sg13g2_pr/cap_cmim.sym} 200 2200 0 0 {name=CL1N model=cap_cmim w=3u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 200 2170 0 0 {name=l227 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 200 2230 0 0 {name=l228 sig_type=std_logic lab=FLN}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 2200 0 0 {name=MNZ1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2170 0 0 {name=l229 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 600 2200 2 0 {name=l230 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 640 2230 0 0 {name=l231 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 640 2200 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2200 0 0 {name=MPZ1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2230 0 0 {name=l233 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 1020 2200 2 0 {name=l234 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 1060 2170 0 0 {name=l235 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1060 2200 0 0 {name=l236 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 1460 2200 0 0 {name=CB2N model=cap_cmim w=3u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 2170 0 0 {name=l237 sig_type=std_logic lab=S2N}
C {lab_pin.sym} 1460 2230 0 0 {name=l238 sig_type=std_logic lab=FBN}
C {sg13g2_pr/cap_cmim.sym} 1880 2200 0 0 {name=CK2N model=cap_cmim w=3u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 2170 0 0 {name=l239 sig_type=std_logic lab=S2N}
C {lab_pin.sym} 1880 2230 0 0 {name=l240 sig_type=std_logic lab=FKN}
C {sg13g2_pr/cap_cmim.sym} 2300 2200 0 0 {name=CL2N model=cap_cmim w=3u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 2170 0 0 {name=l241 sig_type=std_logic lab=S2N}
C {lab_pin.sym} 2300 2230 0 0 {name=l242 sig_type=std_logic lab=FLN}
C {sg13g2_pr/cap_cmim.sym} 200 2400 0 0 {name=CR2N model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 200 2370 0 0 {name=l243 sig_type=std_logic lab=S2N}
C {lab_pin.sym} 200 2430 0 0 {name=l244 sig_type=std_logic lab=FAN}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 2400 0 0 {name=MNZ2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2370 0 0 {name=l245 sig_type=std_logic lab=S2N}
C {lab_pin.sym} 600 2400 2 0 {name=l246 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 640 2430 0 0 {name=l247 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 640 2400 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2400 0 0 {name=MPZ2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2430 0 0 {name=l249 sig_type=std_logic lab=S2N}
C {lab_pin.sym} 1020 2400 2 0 {name=l250 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 1060 2370 0 0 {name=l251 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1060 2400 0 0 {name=l252 sig_type=std_logic lab=AVDD}
