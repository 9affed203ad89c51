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
T {summer: passive switched-capacitor summer, one sum node pair per comparator (S0: threshold -0.6 V, S1: 0, S2: +0.6 V, referred to y). Per comparator and side: Cb = 3, Ck1 = 6, Ck2 = 6 units of 14 fF (3 x 3 um) from u, x1, x2, and Cr = 1 unit whose plate swaps between VREFP and VREFN (1.8 V differential) for the outer thresholds: y = b*u + k1*x1 + k2*x2 against th = 1.8*Cr/Cb. Each comparator has far plates of its own. phi1 (P1): far plates to the signals, sum nodes float. P2D (after the comparators decide, and in PD): far plates to VCM. The sum nodes are reset by each comparator's preamplifier (xschem/preamp.sch): in every P2D to the level that stores the preamplifier's offset, in PD to VCM.} 50 -40 0 0 0.2 0.2 {}
T {Far plates of their own: with the plates shared by the three comparators, the other two comparators' strobe kick reached each sum node through the plates' switches and moved the +0.6 V threshold by 165 mV referred to y (tt)} 50 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MNFB0Ps l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l1 sig_type=std_logic lab=UP}
C {lab_pin.sym} 580 200 2 0 {name=l2 sig_type=std_logic lab=P1}
C {lab_pin.sym} 620 230 0 0 {name=l3 sig_type=std_logic lab=FB0P}
C {lab_pin.sym} 620 200 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 200 0 0 {name=MPFB0Ps l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 170 0 0 {name=l5 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1000 200 2 0 {name=l6 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1040 230 0 0 {name=l7 sig_type=std_logic lab=FB0P}
C {lab_pin.sym} 1040 200 0 0 {name=l8 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MNFB0Pr l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l9 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 580 400 2 0 {name=l10 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 620 430 0 0 {name=l11 sig_type=std_logic lab=FB0P}
C {lab_pin.sym} 620 400 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 400 0 0 {name=MPFB0Pr l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 370 0 0 {name=l13 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1000 400 2 0 {name=l14 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 1040 430 0 0 {name=l15 sig_type=std_logic lab=FB0P}
C {lab_pin.sym} 1040 400 0 0 {name=l16 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 1440 300 0 0 {name=CB0P model=cap_cmim w=3u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 270 0 0 {name=l17 sig_type=std_logic lab=S0P}
C {lab_pin.sym} 1440 330 0 0 {name=l18 sig_type=std_logic lab=FB0P}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 200 0 0 {name=MNFK0Ps l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 170 0 0 {name=l19 sig_type=std_logic lab=X1P}
C {lab_pin.sym} 1840 200 2 0 {name=l20 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1880 230 0 0 {name=l21 sig_type=std_logic lab=FK0P}
C {lab_pin.sym} 1880 200 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 200 0 0 {name=MPFK0Ps l=0.45u w=1.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 170 0 0 {name=l23 sig_type=std_logic lab=FK0P}
C {lab_pin.sym} 2260 200 2 0 {name=l24 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 2300 230 0 0 {name=l25 sig_type=std_logic lab=X1P}
C {lab_pin.sym} 2300 200 0 0 {name=l26 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 400 0 0 {name=MNFK0Pr l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 370 0 0 {name=l27 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1840 400 2 0 {name=l28 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 1880 430 0 0 {name=l29 sig_type=std_logic lab=FK0P}
C {lab_pin.sym} 1880 400 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 400 0 0 {name=MPFK0Pr l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 370 0 0 {name=l31 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2260 400 2 0 {name=l32 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 2300 430 0 0 {name=l33 sig_type=std_logic lab=FK0P}
C {lab_pin.sym} 2300 400 0 0 {name=l34 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 2700 300 0 0 {name=CK0P model=cap_cmim w=3u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2700 270 0 0 {name=l35 sig_type=std_logic lab=S0P}
C {lab_pin.sym} 2700 330 0 0 {name=l36 sig_type=std_logic lab=FK0P}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 200 0 0 {name=MNFL0Ps l=0.45u w=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 170 0 0 {name=l37 sig_type=std_logic lab=X2P}
C {lab_pin.sym} 3100 200 2 0 {name=l38 sig_type=std_logic lab=P1}
C {lab_pin.sym} 3140 230 0 0 {name=l39 sig_type=std_logic lab=FL0P}
C {lab_pin.sym} 3140 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3540 200 0 0 {name=MPFL0Ps l=0.45u w=1.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3560 170 0 0 {name=l41 sig_type=std_logic lab=FL0P}
C {lab_pin.sym} 3520 200 2 0 {name=l42 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 3560 230 0 0 {name=l43 sig_type=std_logic lab=X2P}
C {lab_pin.sym} 3560 200 0 0 {name=l44 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 400 0 0 {name=MNFL0Pr l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 370 0 0 {name=l45 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3100 400 2 0 {name=l46 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 3140 430 0 0 {name=l47 sig_type=std_logic lab=FL0P}
C {lab_pin.sym} 3140 400 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3540 400 0 0 {name=MPFL0Pr l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3560 370 0 0 {name=l49 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3520 400 2 0 {name=l50 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 3560 430 0 0 {name=l51 sig_type=std_logic lab=FL0P}
C {lab_pin.sym} 3560 400 0 0 {name=l52 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 3960 300 0 0 {name=CL0P model=cap_cmim w=3u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 3960 270 0 0 {name=l53 sig_type=std_logic lab=S0P}
C {lab_pin.sym} 3960 330 0 0 {name=l54 sig_type=std_logic lab=FL0P}
C {sg13g2_pr/sg13_hv_nmos.sym} 4380 200 0 0 {name=MNFR0Ps l=0.45u w=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4400 170 0 0 {name=l55 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 4360 200 2 0 {name=l56 sig_type=std_logic lab=P1}
C {lab_pin.sym} 4400 230 0 0 {name=l57 sig_type=std_logic lab=FR0P}
C {lab_pin.sym} 4400 200 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 200 0 0 {name=MPFR0Ps l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 170 0 0 {name=l59 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 4780 200 2 0 {name=l60 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 4820 230 0 0 {name=l61 sig_type=std_logic lab=FR0P}
C {lab_pin.sym} 4820 200 0 0 {name=l62 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4380 400 0 0 {name=MNFR0Pr l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4400 370 0 0 {name=l63 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 4360 400 2 0 {name=l64 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 4400 430 0 0 {name=l65 sig_type=std_logic lab=FR0P}
C {lab_pin.sym} 4400 400 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 400 0 0 {name=MPFR0Pr l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 370 0 0 {name=l67 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 4780 400 2 0 {name=l68 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 4820 430 0 0 {name=l69 sig_type=std_logic lab=FR0P}
C {lab_pin.sym} 4820 400 0 0 {name=l70 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 5220 300 0 0 {name=CR0P model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 5220 270 0 0 {name=l71 sig_type=std_logic lab=S0P}
C {lab_pin.sym} 5220 330 0 0 {name=l72 sig_type=std_logic lab=FR0P}
T {comparator 0, P side: far plates of Cb (u), Ck1 (x1), Ck2 (x2), Cr (threshold)} 600 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=MNFB0Ns l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l81 sig_type=std_logic lab=UN}
C {lab_pin.sym} 580 1200 2 0 {name=l82 sig_type=std_logic lab=P1}
C {lab_pin.sym} 620 1230 0 0 {name=l83 sig_type=std_logic lab=FB0N}
C {lab_pin.sym} 620 1200 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 1200 0 0 {name=MPFB0Ns l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 1170 0 0 {name=l85 sig_type=std_logic lab=UN}
C {lab_pin.sym} 1000 1200 2 0 {name=l86 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1040 1230 0 0 {name=l87 sig_type=std_logic lab=FB0N}
C {lab_pin.sym} 1040 1200 0 0 {name=l88 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=MNFB0Nr l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l89 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 580 1400 2 0 {name=l90 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 620 1430 0 0 {name=l91 sig_type=std_logic lab=FB0N}
C {lab_pin.sym} 620 1400 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 1400 0 0 {name=MPFB0Nr l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 1370 0 0 {name=l93 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1000 1400 2 0 {name=l94 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 1040 1430 0 0 {name=l95 sig_type=std_logic lab=FB0N}
C {lab_pin.sym} 1040 1400 0 0 {name=l96 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 1440 1300 0 0 {name=CB0N model=cap_cmim w=3u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1270 0 0 {name=l97 sig_type=std_logic lab=S0N}
C {lab_pin.sym} 1440 1330 0 0 {name=l98 sig_type=std_logic lab=FB0N}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 1200 0 0 {name=MNFK0Ns l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1170 0 0 {name=l99 sig_type=std_logic lab=X1N}
C {lab_pin.sym} 1840 1200 2 0 {name=l100 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1880 1230 0 0 {name=l101 sig_type=std_logic lab=FK0N}
C {lab_pin.sym} 1880 1200 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 1200 0 0 {name=MPFK0Ns l=0.45u w=1.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 1170 0 0 {name=l103 sig_type=std_logic lab=FK0N}
C {lab_pin.sym} 2260 1200 2 0 {name=l104 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 2300 1230 0 0 {name=l105 sig_type=std_logic lab=X1N}
C {lab_pin.sym} 2300 1200 0 0 {name=l106 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 1400 0 0 {name=MNFK0Nr l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1370 0 0 {name=l107 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1840 1400 2 0 {name=l108 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 1880 1430 0 0 {name=l109 sig_type=std_logic lab=FK0N}
C {lab_pin.sym} 1880 1400 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 1400 0 0 {name=MPFK0Nr l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 1370 0 0 {name=l111 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2260 1400 2 0 {name=l112 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 2300 1430 0 0 {name=l113 sig_type=std_logic lab=FK0N}
C {lab_pin.sym} 2300 1400 0 0 {name=l114 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 2700 1300 0 0 {name=CK0N model=cap_cmim w=3u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2700 1270 0 0 {name=l115 sig_type=std_logic lab=S0N}
C {lab_pin.sym} 2700 1330 0 0 {name=l116 sig_type=std_logic lab=FK0N}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 1200 0 0 {name=MNFL0Ns l=0.45u w=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 1170 0 0 {name=l117 sig_type=std_logic lab=X2N}
C {lab_pin.sym} 3100 1200 2 0 {name=l118 sig_type=std_logic lab=P1}
C {lab_pin.sym} 3140 1230 0 0 {name=l119 sig_type=std_logic lab=FL0N}
C {lab_pin.sym} 3140 1200 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3540 1200 0 0 {name=MPFL0Ns l=0.45u w=1.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3560 1170 0 0 {name=l121 sig_type=std_logic lab=FL0N}
C {lab_pin.sym} 3520 1200 2 0 {name=l122 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 3560 1230 0 0 {name=l123 sig_type=std_logic lab=X2N}
C {lab_pin.sym} 3560 1200 0 0 {name=l124 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 1400 0 0 {name=MNFL0Nr l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 1370 0 0 {name=l125 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3100 1400 2 0 {name=l126 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 3140 1430 0 0 {name=l127 sig_type=std_logic lab=FL0N}
C {lab_pin.sym} 3140 1400 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3540 1400 0 0 {name=MPFL0Nr l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3560 1370 0 0 {name=l129 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3520 1400 2 0 {name=l130 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 3560 1430 0 0 {name=l131 sig_type=std_logic lab=FL0N}
C {lab_pin.sym} 3560 1400 0 0 {name=l132 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 3960 1300 0 0 {name=CL0N model=cap_cmim w=3u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 3960 1270 0 0 {name=l133 sig_type=std_logic lab=S0N}
C {lab_pin.sym} 3960 1330 0 0 {name=l134 sig_type=std_logic lab=FL0N}
C {sg13g2_pr/sg13_hv_nmos.sym} 4380 1200 0 0 {name=MNFR0Ns l=0.45u w=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4400 1170 0 0 {name=l135 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 4360 1200 2 0 {name=l136 sig_type=std_logic lab=P1}
C {lab_pin.sym} 4400 1230 0 0 {name=l137 sig_type=std_logic lab=FR0N}
C {lab_pin.sym} 4400 1200 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 1200 0 0 {name=MPFR0Ns l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 1170 0 0 {name=l139 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 4780 1200 2 0 {name=l140 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 4820 1230 0 0 {name=l141 sig_type=std_logic lab=FR0N}
C {lab_pin.sym} 4820 1200 0 0 {name=l142 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4380 1400 0 0 {name=MNFR0Nr l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4400 1370 0 0 {name=l143 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 4360 1400 2 0 {name=l144 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 4400 1430 0 0 {name=l145 sig_type=std_logic lab=FR0N}
C {lab_pin.sym} 4400 1400 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 1400 0 0 {name=MPFR0Nr l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 1370 0 0 {name=l147 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 4780 1400 2 0 {name=l148 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 4820 1430 0 0 {name=l149 sig_type=std_logic lab=FR0N}
C {lab_pin.sym} 4820 1400 0 0 {name=l150 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 5220 1300 0 0 {name=CR0N model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 5220 1270 0 0 {name=l151 sig_type=std_logic lab=S0N}
C {lab_pin.sym} 5220 1330 0 0 {name=l152 sig_type=std_logic lab=FR0N}
T {comparator 0, N side: far plates of Cb (u), Ck1 (x1), Ck2 (x2), Cr (threshold)} 600 1120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2200 0 0 {name=MNFB1Ps l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2170 0 0 {name=l161 sig_type=std_logic lab=UP}
C {lab_pin.sym} 580 2200 2 0 {name=l162 sig_type=std_logic lab=P1}
C {lab_pin.sym} 620 2230 0 0 {name=l163 sig_type=std_logic lab=FB1P}
C {lab_pin.sym} 620 2200 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 2200 0 0 {name=MPFB1Ps l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 2170 0 0 {name=l165 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1000 2200 2 0 {name=l166 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1040 2230 0 0 {name=l167 sig_type=std_logic lab=FB1P}
C {lab_pin.sym} 1040 2200 0 0 {name=l168 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2400 0 0 {name=MNFB1Pr l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2370 0 0 {name=l169 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 580 2400 2 0 {name=l170 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 620 2430 0 0 {name=l171 sig_type=std_logic lab=FB1P}
C {lab_pin.sym} 620 2400 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 2400 0 0 {name=MPFB1Pr l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 2370 0 0 {name=l173 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1000 2400 2 0 {name=l174 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 1040 2430 0 0 {name=l175 sig_type=std_logic lab=FB1P}
C {lab_pin.sym} 1040 2400 0 0 {name=l176 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 1440 2300 0 0 {name=CB1P model=cap_cmim w=3u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 2270 0 0 {name=l177 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 1440 2330 0 0 {name=l178 sig_type=std_logic lab=FB1P}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 2200 0 0 {name=MNFK1Ps l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 2170 0 0 {name=l179 sig_type=std_logic lab=X1P}
C {lab_pin.sym} 1840 2200 2 0 {name=l180 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1880 2230 0 0 {name=l181 sig_type=std_logic lab=FK1P}
C {lab_pin.sym} 1880 2200 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 2200 0 0 {name=MPFK1Ps l=0.45u w=1.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 2170 0 0 {name=l183 sig_type=std_logic lab=FK1P}
C {lab_pin.sym} 2260 2200 2 0 {name=l184 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 2300 2230 0 0 {name=l185 sig_type=std_logic lab=X1P}
C {lab_pin.sym} 2300 2200 0 0 {name=l186 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 2400 0 0 {name=MNFK1Pr l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 2370 0 0 {name=l187 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1840 2400 2 0 {name=l188 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 1880 2430 0 0 {name=l189 sig_type=std_logic lab=FK1P}
C {lab_pin.sym} 1880 2400 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 2400 0 0 {name=MPFK1Pr l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 2370 0 0 {name=l191 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2260 2400 2 0 {name=l192 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 2300 2430 0 0 {name=l193 sig_type=std_logic lab=FK1P}
C {lab_pin.sym} 2300 2400 0 0 {name=l194 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 2700 2300 0 0 {name=CK1P model=cap_cmim w=3u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2700 2270 0 0 {name=l195 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 2700 2330 0 0 {name=l196 sig_type=std_logic lab=FK1P}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 2200 0 0 {name=MNFL1Ps l=0.45u w=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 2170 0 0 {name=l197 sig_type=std_logic lab=X2P}
C {lab_pin.sym} 3100 2200 2 0 {name=l198 sig_type=std_logic lab=P1}
C {lab_pin.sym} 3140 2230 0 0 {name=l199 sig_type=std_logic lab=FL1P}
C {lab_pin.sym} 3140 2200 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3540 2200 0 0 {name=MPFL1Ps l=0.45u w=1.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3560 2170 0 0 {name=l201 sig_type=std_logic lab=FL1P}
C {lab_pin.sym} 3520 2200 2 0 {name=l202 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 3560 2230 0 0 {name=l203 sig_type=std_logic lab=X2P}
C {lab_pin.sym} 3560 2200 0 0 {name=l204 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 2400 0 0 {name=MNFL1Pr l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 2370 0 0 {name=l205 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3100 2400 2 0 {name=l206 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 3140 2430 0 0 {name=l207 sig_type=std_logic lab=FL1P}
C {lab_pin.sym} 3140 2400 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3540 2400 0 0 {name=MPFL1Pr l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3560 2370 0 0 {name=l209 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3520 2400 2 0 {name=l210 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 3560 2430 0 0 {name=l211 sig_type=std_logic lab=FL1P}
C {lab_pin.sym} 3560 2400 0 0 {name=l212 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 3960 2300 0 0 {name=CL1P model=cap_cmim w=3u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 3960 2270 0 0 {name=l213 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 3960 2330 0 0 {name=l214 sig_type=std_logic lab=FL1P}
T {comparator 1, P side: far plates of Cb (u), Ck1 (x1), Ck2 (x2)} 600 2120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3200 0 0 {name=MNFB1Ns l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3170 0 0 {name=l223 sig_type=std_logic lab=UN}
C {lab_pin.sym} 580 3200 2 0 {name=l224 sig_type=std_logic lab=P1}
C {lab_pin.sym} 620 3230 0 0 {name=l225 sig_type=std_logic lab=FB1N}
C {lab_pin.sym} 620 3200 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 3200 0 0 {name=MPFB1Ns l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 3170 0 0 {name=l227 sig_type=std_logic lab=UN}
C {lab_pin.sym} 1000 3200 2 0 {name=l228 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1040 3230 0 0 {name=l229 sig_type=std_logic lab=FB1N}
C {lab_pin.sym} 1040 3200 0 0 {name=l230 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3400 0 0 {name=MNFB1Nr l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3370 0 0 {name=l231 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 580 3400 2 0 {name=l232 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 620 3430 0 0 {name=l233 sig_type=std_logic lab=FB1N}
C {lab_pin.sym} 620 3400 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 3400 0 0 {name=MPFB1Nr l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 3370 0 0 {name=l235 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1000 3400 2 0 {name=l236 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 1040 3430 0 0 {name=l237 sig_type=std_logic lab=FB1N}
C {lab_pin.sym} 1040 3400 0 0 {name=l238 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 1440 3300 0 0 {name=CB1N model=cap_cmim w=3u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 3270 0 0 {name=l239 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 1440 3330 0 0 {name=l240 sig_type=std_logic lab=FB1N}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 3200 0 0 {name=MNFK1Ns l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 3170 0 0 {name=l241 sig_type=std_logic lab=X1N}
C {lab_pin.sym} 1840 3200 2 0 {name=l242 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1880 3230 0 0 {name=l243 sig_type=std_logic lab=FK1N}
C {lab_pin.sym} 1880 3200 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 3200 0 0 {name=MPFK1Ns l=0.45u w=1.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 3170 0 0 {name=l245 sig_type=std_logic lab=FK1N}
C {lab_pin.sym} 2260 3200 2 0 {name=l246 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 2300 3230 0 0 {name=l247 sig_type=std_logic lab=X1N}
C {lab_pin.sym} 2300 3200 0 0 {name=l248 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 3400 0 0 {name=MNFK1Nr l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 3370 0 0 {name=l249 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1840 3400 2 0 {name=l250 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 1880 3430 0 0 {name=l251 sig_type=std_logic lab=FK1N}
C {lab_pin.sym} 1880 3400 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 3400 0 0 {name=MPFK1Nr l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 3370 0 0 {name=l253 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2260 3400 2 0 {name=l254 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 2300 3430 0 0 {name=l255 sig_type=std_logic lab=FK1N}
C {lab_pin.sym} 2300 3400 0 0 {name=l256 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 2700 3300 0 0 {name=CK1N model=cap_cmim w=3u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2700 3270 0 0 {name=l257 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 2700 3330 0 0 {name=l258 sig_type=std_logic lab=FK1N}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 3200 0 0 {name=MNFL1Ns l=0.45u w=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 3170 0 0 {name=l259 sig_type=std_logic lab=X2N}
C {lab_pin.sym} 3100 3200 2 0 {name=l260 sig_type=std_logic lab=P1}
C {lab_pin.sym} 3140 3230 0 0 {name=l261 sig_type=std_logic lab=FL1N}
C {lab_pin.sym} 3140 3200 0 0 {name=l262 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3540 3200 0 0 {name=MPFL1Ns l=0.45u w=1.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3560 3170 0 0 {name=l263 sig_type=std_logic lab=FL1N}
C {lab_pin.sym} 3520 3200 2 0 {name=l264 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 3560 3230 0 0 {name=l265 sig_type=std_logic lab=X2N}
C {lab_pin.sym} 3560 3200 0 0 {name=l266 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 3400 0 0 {name=MNFL1Nr l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 3370 0 0 {name=l267 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3100 3400 2 0 {name=l268 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 3140 3430 0 0 {name=l269 sig_type=std_logic lab=FL1N}
C {lab_pin.sym} 3140 3400 0 0 {name=l270 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3540 3400 0 0 {name=MPFL1Nr l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3560 3370 0 0 {name=l271 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3520 3400 2 0 {name=l272 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 3560 3430 0 0 {name=l273 sig_type=std_logic lab=FL1N}
C {lab_pin.sym} 3560 3400 0 0 {name=l274 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 3960 3300 0 0 {name=CL1N model=cap_cmim w=3u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 3960 3270 0 0 {name=l275 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 3960 3330 0 0 {name=l276 sig_type=std_logic lab=FL1N}
T {comparator 1, N side: far plates of Cb (u), Ck1 (x1), Ck2 (x2)} 600 3120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 4200 0 0 {name=MNFB2Ps l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4170 0 0 {name=l285 sig_type=std_logic lab=UP}
C {lab_pin.sym} 580 4200 2 0 {name=l286 sig_type=std_logic lab=P1}
C {lab_pin.sym} 620 4230 0 0 {name=l287 sig_type=std_logic lab=FB2P}
C {lab_pin.sym} 620 4200 0 0 {name=l288 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 4200 0 0 {name=MPFB2Ps l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 4170 0 0 {name=l289 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1000 4200 2 0 {name=l290 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1040 4230 0 0 {name=l291 sig_type=std_logic lab=FB2P}
C {lab_pin.sym} 1040 4200 0 0 {name=l292 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 4400 0 0 {name=MNFB2Pr l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4370 0 0 {name=l293 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 580 4400 2 0 {name=l294 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 620 4430 0 0 {name=l295 sig_type=std_logic lab=FB2P}
C {lab_pin.sym} 620 4400 0 0 {name=l296 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 4400 0 0 {name=MPFB2Pr l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 4370 0 0 {name=l297 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1000 4400 2 0 {name=l298 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 1040 4430 0 0 {name=l299 sig_type=std_logic lab=FB2P}
C {lab_pin.sym} 1040 4400 0 0 {name=l300 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 1440 4300 0 0 {name=CB2P model=cap_cmim w=3u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 4270 0 0 {name=l301 sig_type=std_logic lab=S2P}
C {lab_pin.sym} 1440 4330 0 0 {name=l302 sig_type=std_logic lab=FB2P}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 4200 0 0 {name=MNFK2Ps l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 4170 0 0 {name=l303 sig_type=std_logic lab=X1P}
C {lab_pin.sym} 1840 4200 2 0 {name=l304 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1880 4230 0 0 {name=l305 sig_type=std_logic lab=FK2P}
C {lab_pin.sym} 1880 4200 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 4200 0 0 {name=MPFK2Ps l=0.45u w=1.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 4170 0 0 {name=l307 sig_type=std_logic lab=FK2P}
C {lab_pin.sym} 2260 4200 2 0 {name=l308 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 2300 4230 0 0 {name=l309 sig_type=std_logic lab=X1P}
C {lab_pin.sym} 2300 4200 0 0 {name=l310 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 4400 0 0 {name=MNFK2Pr l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 4370 0 0 {name=l311 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1840 4400 2 0 {name=l312 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 1880 4430 0 0 {name=l313 sig_type=std_logic lab=FK2P}
C {lab_pin.sym} 1880 4400 0 0 {name=l314 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 4400 0 0 {name=MPFK2Pr l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 4370 0 0 {name=l315 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2260 4400 2 0 {name=l316 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 2300 4430 0 0 {name=l317 sig_type=std_logic lab=FK2P}
C {lab_pin.sym} 2300 4400 0 0 {name=l318 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 2700 4300 0 0 {name=CK2P model=cap_cmim w=3u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2700 4270 0 0 {name=l319 sig_type=std_logic lab=S2P}
C {lab_pin.sym} 2700 4330 0 0 {name=l320 sig_type=std_logic lab=FK2P}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 4200 0 0 {name=MNFL2Ps l=0.45u w=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 4170 0 0 {name=l321 sig_type=std_logic lab=X2P}
C {lab_pin.sym} 3100 4200 2 0 {name=l322 sig_type=std_logic lab=P1}
C {lab_pin.sym} 3140 4230 0 0 {name=l323 sig_type=std_logic lab=FL2P}
C {lab_pin.sym} 3140 4200 0 0 {name=l324 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3540 4200 0 0 {name=MPFL2Ps l=0.45u w=1.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3560 4170 0 0 {name=l325 sig_type=std_logic lab=FL2P}
C {lab_pin.sym} 3520 4200 2 0 {name=l326 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 3560 4230 0 0 {name=l327 sig_type=std_logic lab=X2P}
C {lab_pin.sym} 3560 4200 0 0 {name=l328 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 4400 0 0 {name=MNFL2Pr l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 4370 0 0 {name=l329 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3100 4400 2 0 {name=l330 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 3140 4430 0 0 {name=l331 sig_type=std_logic lab=FL2P}
C {lab_pin.sym} 3140 4400 0 0 {name=l332 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3540 4400 0 0 {name=MPFL2Pr l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3560 4370 0 0 {name=l333 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3520 4400 2 0 {name=l334 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 3560 4430 0 0 {name=l335 sig_type=std_logic lab=FL2P}
C {lab_pin.sym} 3560 4400 0 0 {name=l336 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 3960 4300 0 0 {name=CL2P model=cap_cmim w=3u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 3960 4270 0 0 {name=l337 sig_type=std_logic lab=S2P}
C {lab_pin.sym} 3960 4330 0 0 {name=l338 sig_type=std_logic lab=FL2P}
C {sg13g2_pr/sg13_hv_nmos.sym} 4380 4200 0 0 {name=MNFR2Ps l=0.45u w=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4400 4170 0 0 {name=l339 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 4360 4200 2 0 {name=l340 sig_type=std_logic lab=P1}
C {lab_pin.sym} 4400 4230 0 0 {name=l341 sig_type=std_logic lab=FR2P}
C {lab_pin.sym} 4400 4200 0 0 {name=l342 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 4200 0 0 {name=MPFR2Ps l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 4170 0 0 {name=l343 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 4780 4200 2 0 {name=l344 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 4820 4230 0 0 {name=l345 sig_type=std_logic lab=FR2P}
C {lab_pin.sym} 4820 4200 0 0 {name=l346 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4380 4400 0 0 {name=MNFR2Pr l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4400 4370 0 0 {name=l347 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 4360 4400 2 0 {name=l348 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 4400 4430 0 0 {name=l349 sig_type=std_logic lab=FR2P}
C {lab_pin.sym} 4400 4400 0 0 {name=l350 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 4400 0 0 {name=MPFR2Pr l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 4370 0 0 {name=l351 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 4780 4400 2 0 {name=l352 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 4820 4430 0 0 {name=l353 sig_type=std_logic lab=FR2P}
C {lab_pin.sym} 4820 4400 0 0 {name=l354 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 5220 4300 0 0 {name=CR2P model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 5220 4270 0 0 {name=l355 sig_type=std_logic lab=S2P}
C {lab_pin.sym} 5220 4330 0 0 {name=l356 sig_type=std_logic lab=FR2P}
T {comparator 2, P side: far plates of Cb (u), Ck1 (x1), Ck2 (x2), Cr (threshold)} 600 4120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 5200 0 0 {name=MNFB2Ns l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 5170 0 0 {name=l365 sig_type=std_logic lab=UN}
C {lab_pin.sym} 580 5200 2 0 {name=l366 sig_type=std_logic lab=P1}
C {lab_pin.sym} 620 5230 0 0 {name=l367 sig_type=std_logic lab=FB2N}
C {lab_pin.sym} 620 5200 0 0 {name=l368 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 5200 0 0 {name=MPFB2Ns l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 5170 0 0 {name=l369 sig_type=std_logic lab=UN}
C {lab_pin.sym} 1000 5200 2 0 {name=l370 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1040 5230 0 0 {name=l371 sig_type=std_logic lab=FB2N}
C {lab_pin.sym} 1040 5200 0 0 {name=l372 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 5400 0 0 {name=MNFB2Nr l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 5370 0 0 {name=l373 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 580 5400 2 0 {name=l374 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 620 5430 0 0 {name=l375 sig_type=std_logic lab=FB2N}
C {lab_pin.sym} 620 5400 0 0 {name=l376 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 5400 0 0 {name=MPFB2Nr l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 5370 0 0 {name=l377 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1000 5400 2 0 {name=l378 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 1040 5430 0 0 {name=l379 sig_type=std_logic lab=FB2N}
C {lab_pin.sym} 1040 5400 0 0 {name=l380 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 1440 5300 0 0 {name=CB2N model=cap_cmim w=3u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 5270 0 0 {name=l381 sig_type=std_logic lab=S2N}
C {lab_pin.sym} 1440 5330 0 0 {name=l382 sig_type=std_logic lab=FB2N}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 5200 0 0 {name=MNFK2Ns l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 5170 0 0 {name=l383 sig_type=std_logic lab=X1N}
C {lab_pin.sym} 1840 5200 2 0 {name=l384 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1880 5230 0 0 {name=l385 sig_type=std_logic lab=FK2N}
C {lab_pin.sym} 1880 5200 0 0 {name=l386 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 5200 0 0 {name=MPFK2Ns l=0.45u w=1.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 5170 0 0 {name=l387 sig_type=std_logic lab=FK2N}
C {lab_pin.sym} 2260 5200 2 0 {name=l388 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 2300 5230 0 0 {name=l389 sig_type=std_logic lab=X1N}
C {lab_pin.sym} 2300 5200 0 0 {name=l390 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 5400 0 0 {name=MNFK2Nr l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 5370 0 0 {name=l391 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1840 5400 2 0 {name=l392 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 1880 5430 0 0 {name=l393 sig_type=std_logic lab=FK2N}
C {lab_pin.sym} 1880 5400 0 0 {name=l394 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 5400 0 0 {name=MPFK2Nr l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 5370 0 0 {name=l395 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2260 5400 2 0 {name=l396 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 2300 5430 0 0 {name=l397 sig_type=std_logic lab=FK2N}
C {lab_pin.sym} 2300 5400 0 0 {name=l398 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 2700 5300 0 0 {name=CK2N model=cap_cmim w=3u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2700 5270 0 0 {name=l399 sig_type=std_logic lab=S2N}
C {lab_pin.sym} 2700 5330 0 0 {name=l400 sig_type=std_logic lab=FK2N}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 5200 0 0 {name=MNFL2Ns l=0.45u w=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 5170 0 0 {name=l401 sig_type=std_logic lab=X2N}
C {lab_pin.sym} 3100 5200 2 0 {name=l402 sig_type=std_logic lab=P1}
C {lab_pin.sym} 3140 5230 0 0 {name=l403 sig_type=std_logic lab=FL2N}
C {lab_pin.sym} 3140 5200 0 0 {name=l404 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3540 5200 0 0 {name=MPFL2Ns l=0.45u w=1.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3560 5170 0 0 {name=l405 sig_type=std_logic lab=FL2N}
C {lab_pin.sym} 3520 5200 2 0 {name=l406 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 3560 5230 0 0 {name=l407 sig_type=std_logic lab=X2N}
C {lab_pin.sym} 3560 5200 0 0 {name=l408 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 5400 0 0 {name=MNFL2Nr l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 5370 0 0 {name=l409 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3100 5400 2 0 {name=l410 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 3140 5430 0 0 {name=l411 sig_type=std_logic lab=FL2N}
C {lab_pin.sym} 3140 5400 0 0 {name=l412 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3540 5400 0 0 {name=MPFL2Nr l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3560 5370 0 0 {name=l413 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3520 5400 2 0 {name=l414 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 3560 5430 0 0 {name=l415 sig_type=std_logic lab=FL2N}
C {lab_pin.sym} 3560 5400 0 0 {name=l416 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 3960 5300 0 0 {name=CL2N model=cap_cmim w=3u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 3960 5270 0 0 {name=l417 sig_type=std_logic lab=S2N}
C {lab_pin.sym} 3960 5330 0 0 {name=l418 sig_type=std_logic lab=FL2N}
C {sg13g2_pr/sg13_hv_nmos.sym} 4380 5200 0 0 {name=MNFR2Ns l=0.45u w=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4400 5170 0 0 {name=l419 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 4360 5200 2 0 {name=l420 sig_type=std_logic lab=P1}
C {lab_pin.sym} 4400 5230 0 0 {name=l421 sig_type=std_logic lab=FR2N}
C {lab_pin.sym} 4400 5200 0 0 {name=l422 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 5200 0 0 {name=MPFR2Ns l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 5170 0 0 {name=l423 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 4780 5200 2 0 {name=l424 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 4820 5230 0 0 {name=l425 sig_type=std_logic lab=FR2N}
C {lab_pin.sym} 4820 5200 0 0 {name=l426 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4380 5400 0 0 {name=MNFR2Nr l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4400 5370 0 0 {name=l427 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 4360 5400 2 0 {name=l428 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 4400 5430 0 0 {name=l429 sig_type=std_logic lab=FR2N}
C {lab_pin.sym} 4400 5400 0 0 {name=l430 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 5400 0 0 {name=MPFR2Nr l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 5370 0 0 {name=l431 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 4780 5400 2 0 {name=l432 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 4820 5430 0 0 {name=l433 sig_type=std_logic lab=FR2N}
C {lab_pin.sym} 4820 5400 0 0 {name=l434 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 5220 5300 0 0 {name=CR2N model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 5220 5270 0 0 {name=l435 sig_type=std_logic lab=S2N}
C {lab_pin.sym} 5220 5330 0 0 {name=l436 sig_type=std_logic lab=FR2N}
T {comparator 2, N side: far plates of Cb (u), Ck1 (x1), Ck2 (x2), Cr (threshold)} 600 5120 0 0 0.18 0.18 {}
T {sample switches: Cb's 1/4 um (u comes through 1 kOhm). Ck1's (x1): NMOS 0.5 um, one finger; PMOS 1.5 um of two fingers with x1 on the one middle diffusion, a smaller junction on x1 than one finger's (x1 loads integ1 in phi2: 1/3 um of one finger took it past 30 ns at ss_cold, and NMOS 1 um of two fingers took it to 29.97 ns). Ck2's (x2): NMOS 1 um and PMOS 1.5 um, two fingers, x2 on the middle diffusion. Cr's: NMOS 1 um of two fingers, PMOS 2 um. A 0.5 um NMOS moves the comparator's trip point 0.19 mV referred to y per mV of its dVth (sigma 15 mV at 0.225 um2, tt): the strobe's kick left on the plate as P1 opens (measured with the StrongARM on the sum node, before the preamplifier took its place)} 600 130 0 0 0.18 0.18 {}
T {far-plate resets 0.5/1 um, closed in every P2D and in PD, never by RST_INT (review R1). The sum-node resets that were here (0.5/1 um to VCM in P2D) moved into the preamplifier as its auto-zero and PD switches} 600 160 0 0 0.18 0.18 {}
