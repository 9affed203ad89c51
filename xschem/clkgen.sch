v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen} -400 -420 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=CLK}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=RST}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=PD}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=D0}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=D1}
C {ipin.sym} -300 -150 0 0 {name=p6 lab=D2}
C {opin.sym} -300 -120 0 0 {name=p7 lab=P1}
C {opin.sym} -300 -90 0 0 {name=p8 lab=P1B}
C {opin.sym} -300 -60 0 0 {name=p9 lab=P1E}
C {opin.sym} -300 -30 0 0 {name=p10 lab=P1EB}
C {opin.sym} -300 0 0 0 {name=p11 lab=P2}
C {opin.sym} -300 30 0 0 {name=p12 lab=P2B}
C {opin.sym} -300 60 0 0 {name=p13 lab=P2D}
C {opin.sym} -300 90 0 0 {name=p14 lab=P2DB}
C {opin.sym} -300 120 0 0 {name=p15 lab=CK}
C {opin.sym} -300 150 0 0 {name=p16 lab=RSTI}
C {opin.sym} -300 180 0 0 {name=p17 lab=RSTIB}
C {opin.sym} -300 210 0 0 {name=p18 lab=DP0}
C {opin.sym} -300 240 0 0 {name=p19 lab=DPB0}
C {opin.sym} -300 270 0 0 {name=p20 lab=DN0}
C {opin.sym} -300 300 0 0 {name=p21 lab=DNB0}
C {opin.sym} -300 330 0 0 {name=p22 lab=DP1}
C {opin.sym} -300 360 0 0 {name=p23 lab=DPB1}
C {opin.sym} -300 390 0 0 {name=p24 lab=DN1}
C {opin.sym} -300 420 0 0 {name=p25 lab=DNB1}
C {opin.sym} -300 450 0 0 {name=p26 lab=DP2}
C {opin.sym} -300 480 0 0 {name=p27 lab=DPB2}
C {opin.sym} -300 510 0 0 {name=p28 lab=DN2}
C {opin.sym} -300 540 0 0 {name=p29 lab=DNB2}
C {opin.sym} -300 570 0 0 {name=p30 lab=PDO}
C {opin.sym} -300 600 0 0 {name=p31 lab=PDOB}
C {iopin.sym} -300 630 0 0 {name=p32 lab=AVDD}
C {iopin.sym} -300 660 0 0 {name=p33 lab=VSS}
T {clkgen: non-overlapping phases, early phase, DAC-enable/summer phase, comparator clock, reset retiming, DAC drivers. PD forces the phi2 state (P2 = P2D = 1, P1 = P1E = 0, CK = 0, RSTI = 1) whatever CLK does.} 50 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 0 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l1 sig_type=std_logic lab=PDOB}
C {lab_pin.sym} 600 0 2 0 {name=l2 sig_type=std_logic lab=PD}
C {lab_pin.sym} 640 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {PD buffer: drives the PD switch gates of the OTAs and bias (about 0.2 pF)} 660 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l5 sig_type=std_logic lab=PDOB}
C {lab_pin.sym} 1020 0 2 0 {name=l6 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1060 -30 0 0 {name=l7 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 0 0 0 {name=l8 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 0 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 0 {name=l9 sig_type=std_logic lab=PDO}
C {lab_pin.sym} 1440 0 2 0 {name=l10 sig_type=std_logic lab=PDOB}
C {lab_pin.sym} 1480 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 0 0 0 {name=MP2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 30 0 0 {name=l13 sig_type=std_logic lab=PDO}
C {lab_pin.sym} 1860 0 2 0 {name=l14 sig_type=std_logic lab=PDOB}
C {lab_pin.sym} 1900 -30 0 0 {name=l15 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1900 0 0 0 {name=l16 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 0 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l17 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2280 0 2 0 {name=l18 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2320 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {input inverter: one small load on the level shifter} 2340 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 0 0 0 {name=MP3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 30 0 0 {name=l21 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2700 0 2 0 {name=l22 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2740 -30 0 0 {name=l23 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2740 0 0 0 {name=l24 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 0 0 0 {name=MN4a l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 -30 0 0 {name=l25 sig_type=std_logic lab=c}
C {lab_pin.sym} 3120 0 2 0 {name=l26 sig_type=std_logic lab=cb}
C {lab_pin.sym} 3160 30 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3160 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {c = CLK and not PD: PD holds the phi2 state} 3180 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MN4b l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l29 sig_type=std_logic lab=c}
C {lab_pin.sym} 180 200 2 0 {name=l30 sig_type=std_logic lab=PD}
C {lab_pin.sym} 220 230 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 200 0 0 {name=MP4a l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 0 {name=l33 sig_type=std_logic lab=pp4}
C {lab_pin.sym} 600 200 2 0 {name=l34 sig_type=std_logic lab=cb}
C {lab_pin.sym} 640 170 0 0 {name=l35 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 640 200 0 0 {name=l36 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 200 0 0 {name=MP4b l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l37 sig_type=std_logic lab=c}
C {lab_pin.sym} 1020 200 2 0 {name=l38 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1060 170 0 0 {name=l39 sig_type=std_logic lab=pp4}
C {lab_pin.sym} 1060 200 0 0 {name=l40 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 200 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 170 0 0 {name=l41 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1440 200 2 0 {name=l42 sig_type=std_logic lab=c}
C {lab_pin.sym} 1480 230 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 200 0 0 {name=MP5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 230 0 0 {name=l45 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1860 200 2 0 {name=l46 sig_type=std_logic lab=c}
C {lab_pin.sym} 1900 170 0 0 {name=l47 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1900 200 0 0 {name=l48 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 200 0 0 {name=MN6a l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 0 {name=l49 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 2280 200 2 0 {name=l50 sig_type=std_logic lab=cn}
C {lab_pin.sym} 2320 230 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 200 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {non-overlap: phi1 waits for P2 to fall (NOR plus two drivers, about 1 ns)} 2340 150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 200 0 0 {name=MN6b l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 170 0 0 {name=l53 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 2700 200 2 0 {name=l54 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2740 230 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2740 200 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 200 0 0 {name=MP6a l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 230 0 0 {name=l57 sig_type=std_logic lab=pp6}
C {lab_pin.sym} 3120 200 2 0 {name=l58 sig_type=std_logic lab=cn}
C {lab_pin.sym} 3160 170 0 0 {name=l59 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3160 200 0 0 {name=l60 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=MP6b l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l61 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 180 400 2 0 {name=l62 sig_type=std_logic lab=P2}
C {lab_pin.sym} 220 370 0 0 {name=l63 sig_type=std_logic lab=pp6}
C {lab_pin.sym} 220 400 0 0 {name=l64 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 400 0 0 {name=MN9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 370 0 0 {name=l65 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 600 400 2 0 {name=l66 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 640 430 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 400 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {P1E leads P1 by two driver delays: its fall opens the VCM side first (bottom-plate sampling)} 660 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 400 0 0 {name=MP9 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 0 {name=l69 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 1020 400 2 0 {name=l70 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 1060 370 0 0 {name=l71 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 400 0 0 {name=l72 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 400 0 0 {name=MN10 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 370 0 0 {name=l73 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 1440 400 2 0 {name=l74 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 1480 430 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 400 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 400 0 0 {name=MP10 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 430 0 0 {name=l77 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 1860 400 2 0 {name=l78 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 1900 370 0 0 {name=l79 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1900 400 0 0 {name=l80 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 400 0 0 {name=MN13 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 370 0 0 {name=l81 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 2280 400 2 0 {name=l82 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 2320 430 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 400 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {P1 drivers: about 0.6 pF of switch gates each} 2340 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 400 0 0 {name=MP13 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 430 0 0 {name=l85 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 2700 400 2 0 {name=l86 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 2740 370 0 0 {name=l87 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2740 400 0 0 {name=l88 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 400 0 0 {name=MN14 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 370 0 0 {name=l89 sig_type=std_logic lab=P1}
C {lab_pin.sym} 3120 400 2 0 {name=l90 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 3160 430 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3160 400 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MP14 l=0.45u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l93 sig_type=std_logic lab=P1}
C {lab_pin.sym} 180 600 2 0 {name=l94 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 220 570 0 0 {name=l95 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 600 0 0 {name=l96 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 600 0 0 {name=MN15a l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 570 0 0 {name=l97 sig_type=std_logic lab=x2n}
C {lab_pin.sym} 600 600 2 0 {name=l98 sig_type=std_logic lab=c}
C {lab_pin.sym} 640 630 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 600 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {non-overlap: phi2 waits for P1 to fall} 660 550 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 600 0 0 {name=MN15b l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l101 sig_type=std_logic lab=x2n}
C {lab_pin.sym} 1020 600 2 0 {name=l102 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1060 630 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 600 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 600 0 0 {name=MP15a l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 630 0 0 {name=l105 sig_type=std_logic lab=pp15}
C {lab_pin.sym} 1440 600 2 0 {name=l106 sig_type=std_logic lab=c}
C {lab_pin.sym} 1480 570 0 0 {name=l107 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1480 600 0 0 {name=l108 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 600 0 0 {name=MP15b l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 630 0 0 {name=l109 sig_type=std_logic lab=x2n}
C {lab_pin.sym} 1860 600 2 0 {name=l110 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1900 570 0 0 {name=l111 sig_type=std_logic lab=pp15}
C {lab_pin.sym} 1900 600 0 0 {name=l112 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 600 0 0 {name=MN18 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 570 0 0 {name=l113 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 2280 600 2 0 {name=l114 sig_type=std_logic lab=x2n}
C {lab_pin.sym} 2320 630 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 600 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {P2 drivers} 2340 550 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 600 0 0 {name=MP18 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 630 0 0 {name=l117 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 2700 600 2 0 {name=l118 sig_type=std_logic lab=x2n}
C {lab_pin.sym} 2740 570 0 0 {name=l119 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2740 600 0 0 {name=l120 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 600 0 0 {name=MN19 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 570 0 0 {name=l121 sig_type=std_logic lab=P2}
C {lab_pin.sym} 3120 600 2 0 {name=l122 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 3160 630 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3160 600 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 800 0 0 {name=MP19 l=0.45u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l125 sig_type=std_logic lab=P2}
C {lab_pin.sym} 180 800 2 0 {name=l126 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 220 770 0 0 {name=l127 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 800 0 0 {name=l128 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 800 0 0 {name=MN20 l=1.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 770 0 0 {name=l129 sig_type=std_logic lab=q1}
C {lab_pin.sym} 600 800 2 0 {name=l130 sig_type=std_logic lab=P2}
C {lab_pin.sym} 640 830 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 800 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {delay pair, L = 1.5 um: P2D starts about 2 ns after P2, 5 ns after the CLK fall (comparator and latch budget); L = 1.1 um gained integ1 0.2 ns of settling and failed a 1 mV decision at ss_cold} 660 750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 800 0 0 {name=MP20 l=1.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 830 0 0 {name=l133 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1020 800 2 0 {name=l134 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1060 770 0 0 {name=l135 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 800 0 0 {name=l136 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 800 0 0 {name=MN21 l=1.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 770 0 0 {name=l137 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1440 800 2 0 {name=l138 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1480 830 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 800 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 800 0 0 {name=MP21 l=1.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 830 0 0 {name=l141 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1860 800 2 0 {name=l142 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1900 770 0 0 {name=l143 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1900 800 0 0 {name=l144 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 800 0 0 {name=MN24a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 770 0 0 {name=l145 sig_type=std_logic lab=p2dn}
C {lab_pin.sym} 2280 800 2 0 {name=l146 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2320 830 0 0 {name=l147 sig_type=std_logic lab=nn24}
C {lab_pin.sym} 2320 800 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {P2D falls with P2 (no delay on the falling edge)} 2340 750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 800 0 0 {name=MN24b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 770 0 0 {name=l149 sig_type=std_logic lab=nn24}
C {lab_pin.sym} 2700 800 2 0 {name=l150 sig_type=std_logic lab=q2}
C {lab_pin.sym} 2740 830 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2740 800 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 800 0 0 {name=MP24a l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 830 0 0 {name=l153 sig_type=std_logic lab=p2dn}
C {lab_pin.sym} 3120 800 2 0 {name=l154 sig_type=std_logic lab=P2}
C {lab_pin.sym} 3160 770 0 0 {name=l155 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3160 800 0 0 {name=l156 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1000 0 0 {name=MP24b l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 0 {name=l157 sig_type=std_logic lab=p2dn}
C {lab_pin.sym} 180 1000 2 0 {name=l158 sig_type=std_logic lab=q2}
C {lab_pin.sym} 220 970 0 0 {name=l159 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 1000 0 0 {name=l160 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1000 0 0 {name=MN25 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 970 0 0 {name=l161 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 600 1000 2 0 {name=l162 sig_type=std_logic lab=p2dn}
C {lab_pin.sym} 640 1030 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1000 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {P2D drivers: summer reset and DAC gates} 660 950 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1000 0 0 {name=MP25 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1030 0 0 {name=l165 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 1020 1000 2 0 {name=l166 sig_type=std_logic lab=p2dn}
C {lab_pin.sym} 1060 970 0 0 {name=l167 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 1000 0 0 {name=l168 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 1000 0 0 {name=MN26 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 970 0 0 {name=l169 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 1440 1000 2 0 {name=l170 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 1480 1030 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 1000 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 1000 0 0 {name=MP26 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1030 0 0 {name=l173 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 1860 1000 2 0 {name=l174 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 1900 970 0 0 {name=l175 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1900 1000 0 0 {name=l176 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1000 0 0 {name=MN27a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 970 0 0 {name=l177 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 2280 1000 2 0 {name=l178 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2320 1030 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 1000 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {CK = CLK low and not PD and not P2D: evaluate at the CLK fall, reset (no current) in PD} 2340 950 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 1000 0 0 {name=MN27b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 970 0 0 {name=l181 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 2700 1000 2 0 {name=l182 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2740 1030 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2740 1000 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 1000 0 0 {name=MP27a l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 1030 0 0 {name=l185 sig_type=std_logic lab=pp27}
C {lab_pin.sym} 3120 1000 2 0 {name=l186 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 3160 970 0 0 {name=l187 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3160 1000 0 0 {name=l188 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1200 0 0 {name=MP27b l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1230 0 0 {name=l189 sig_type=std_logic lab=pp27b}
C {lab_pin.sym} 180 1200 2 0 {name=l190 sig_type=std_logic lab=PD}
C {lab_pin.sym} 220 1170 0 0 {name=l191 sig_type=std_logic lab=pp27}
C {lab_pin.sym} 220 1200 0 0 {name=l192 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1200 0 0 {name=MN28 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1170 0 0 {name=l193 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 600 1200 2 0 {name=l194 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 640 1230 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1200 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1200 0 0 {name=MP28 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1230 0 0 {name=l197 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1020 1200 2 0 {name=l198 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1060 1170 0 0 {name=l199 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 1200 0 0 {name=l200 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 1200 0 0 {name=MN29 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1170 0 0 {name=l201 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1440 1200 2 0 {name=l202 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1480 1230 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 1200 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {drives three StrongARM tails and precharge gates} 1500 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 1200 0 0 {name=MP29 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1230 0 0 {name=l205 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1860 1200 2 0 {name=l206 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1900 1170 0 0 {name=l207 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1900 1200 0 0 {name=l208 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1200 0 0 {name=MN30 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1170 0 0 {name=l209 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2280 1200 2 0 {name=l210 sig_type=std_logic lab=c}
C {lab_pin.sym} 2320 1230 0 0 {name=l211 sig_type=std_logic lab=rl}
C {lab_pin.sym} 2320 1200 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {latch: RST passes only in phi1, so the Ci reset releases in phi1 (review R1)} 2340 1150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 1200 0 0 {name=MP30 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 1230 0 0 {name=l213 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2700 1200 2 0 {name=l214 sig_type=std_logic lab=cn}
C {lab_pin.sym} 2740 1170 0 0 {name=l215 sig_type=std_logic lab=rl}
C {lab_pin.sym} 2740 1200 0 0 {name=l216 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 1200 0 0 {name=MN31 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 1170 0 0 {name=l217 sig_type=std_logic lab=rlb}
C {lab_pin.sym} 3120 1200 2 0 {name=l218 sig_type=std_logic lab=rl}
C {lab_pin.sym} 3160 1230 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3160 1200 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1400 0 0 {name=MP31 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1430 0 0 {name=l221 sig_type=std_logic lab=rlb}
C {lab_pin.sym} 180 1400 2 0 {name=l222 sig_type=std_logic lab=rl}
C {lab_pin.sym} 220 1370 0 0 {name=l223 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 1400 0 0 {name=l224 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1400 0 0 {name=MN32 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1370 0 0 {name=l225 sig_type=std_logic lab=rlf}
C {lab_pin.sym} 600 1400 2 0 {name=l226 sig_type=std_logic lab=rlb}
C {lab_pin.sym} 640 1430 0 0 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1400 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1400 0 0 {name=MP32 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1430 0 0 {name=l229 sig_type=std_logic lab=rlf}
C {lab_pin.sym} 1020 1400 2 0 {name=l230 sig_type=std_logic lab=rlb}
C {lab_pin.sym} 1060 1370 0 0 {name=l231 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 1400 0 0 {name=l232 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 1400 0 0 {name=MN33 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1370 0 0 {name=l233 sig_type=std_logic lab=rlf}
C {lab_pin.sym} 1440 1400 2 0 {name=l234 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1480 1430 0 0 {name=l235 sig_type=std_logic lab=rl}
C {lab_pin.sym} 1480 1400 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {latch feedback, closed in phi2} 1500 1350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 1400 0 0 {name=MP33 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1430 0 0 {name=l237 sig_type=std_logic lab=rlf}
C {lab_pin.sym} 1860 1400 2 0 {name=l238 sig_type=std_logic lab=c}
C {lab_pin.sym} 1900 1370 0 0 {name=l239 sig_type=std_logic lab=rl}
C {lab_pin.sym} 1900 1400 0 0 {name=l240 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1400 0 0 {name=MN34a l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1370 0 0 {name=l241 sig_type=std_logic lab=RSTIB}
C {lab_pin.sym} 2280 1400 2 0 {name=l242 sig_type=std_logic lab=rl}
C {lab_pin.sym} 2320 1430 0 0 {name=l243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 1400 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {RSTI = latched RST or PD} 2340 1350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 1400 0 0 {name=MN34b l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 1370 0 0 {name=l245 sig_type=std_logic lab=RSTIB}
C {lab_pin.sym} 2700 1400 2 0 {name=l246 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2740 1430 0 0 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2740 1400 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 1400 0 0 {name=MP34a l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 1430 0 0 {name=l249 sig_type=std_logic lab=pp34}
C {lab_pin.sym} 3120 1400 2 0 {name=l250 sig_type=std_logic lab=rl}
C {lab_pin.sym} 3160 1370 0 0 {name=l251 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3160 1400 0 0 {name=l252 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1600 0 0 {name=MP34b l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1630 0 0 {name=l253 sig_type=std_logic lab=RSTIB}
C {lab_pin.sym} 180 1600 2 0 {name=l254 sig_type=std_logic lab=PD}
C {lab_pin.sym} 220 1570 0 0 {name=l255 sig_type=std_logic lab=pp34}
C {lab_pin.sym} 220 1600 0 0 {name=l256 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1600 0 0 {name=MN35 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1570 0 0 {name=l257 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 600 1600 2 0 {name=l258 sig_type=std_logic lab=RSTIB}
C {lab_pin.sym} 640 1630 0 0 {name=l259 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1600 0 0 {name=l260 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1600 0 0 {name=MP35 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1630 0 0 {name=l261 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 1020 1600 2 0 {name=l262 sig_type=std_logic lab=RSTIB}
C {lab_pin.sym} 1060 1570 0 0 {name=l263 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 1600 0 0 {name=l264 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 1600 0 0 {name=MN400 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1570 0 0 {name=l265 sig_type=std_logic lab=db0}
C {lab_pin.sym} 1440 1600 2 0 {name=l266 sig_type=std_logic lab=D0}
C {lab_pin.sym} 1480 1630 0 0 {name=l267 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 1600 0 0 {name=l268 sig_type=std_logic lab=VSS}
T {DAC unit 0: DP = P2D and D0, DN = P2D and not D0} 1500 1550 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 1600 0 0 {name=MP400 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1630 0 0 {name=l269 sig_type=std_logic lab=db0}
C {lab_pin.sym} 1860 1600 2 0 {name=l270 sig_type=std_logic lab=D0}
C {lab_pin.sym} 1900 1570 0 0 {name=l271 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1900 1600 0 0 {name=l272 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1600 0 0 {name=MN401a l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1570 0 0 {name=l273 sig_type=std_logic lab=DPB0}
C {lab_pin.sym} 2280 1600 2 0 {name=l274 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 2320 1630 0 0 {name=l275 sig_type=std_logic lab=nn401}
C {lab_pin.sym} 2320 1600 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 1600 0 0 {name=MN401b l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 1570 0 0 {name=l277 sig_type=std_logic lab=nn401}
C {lab_pin.sym} 2700 1600 2 0 {name=l278 sig_type=std_logic lab=D0}
C {lab_pin.sym} 2740 1630 0 0 {name=l279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2740 1600 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 1600 0 0 {name=MP401a l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 1630 0 0 {name=l281 sig_type=std_logic lab=DPB0}
C {lab_pin.sym} 3120 1600 2 0 {name=l282 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 3160 1570 0 0 {name=l283 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3160 1600 0 0 {name=l284 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1800 0 0 {name=MP401b l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1830 0 0 {name=l285 sig_type=std_logic lab=DPB0}
C {lab_pin.sym} 180 1800 2 0 {name=l286 sig_type=std_logic lab=D0}
C {lab_pin.sym} 220 1770 0 0 {name=l287 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 1800 0 0 {name=l288 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1800 0 0 {name=MN402 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1770 0 0 {name=l289 sig_type=std_logic lab=DP0}
C {lab_pin.sym} 600 1800 2 0 {name=l290 sig_type=std_logic lab=DPB0}
C {lab_pin.sym} 640 1830 0 0 {name=l291 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1800 0 0 {name=l292 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1800 0 0 {name=MP402 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1830 0 0 {name=l293 sig_type=std_logic lab=DP0}
C {lab_pin.sym} 1020 1800 2 0 {name=l294 sig_type=std_logic lab=DPB0}
C {lab_pin.sym} 1060 1770 0 0 {name=l295 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 1800 0 0 {name=l296 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 1800 0 0 {name=MN403a l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1770 0 0 {name=l297 sig_type=std_logic lab=DNB0}
C {lab_pin.sym} 1440 1800 2 0 {name=l298 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 1480 1830 0 0 {name=l299 sig_type=std_logic lab=nn403}
C {lab_pin.sym} 1480 1800 0 0 {name=l300 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 1800 0 0 {name=MN403b l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1770 0 0 {name=l301 sig_type=std_logic lab=nn403}
C {lab_pin.sym} 1860 1800 2 0 {name=l302 sig_type=std_logic lab=db0}
C {lab_pin.sym} 1900 1830 0 0 {name=l303 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 1800 0 0 {name=l304 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1800 0 0 {name=MP403a l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1830 0 0 {name=l305 sig_type=std_logic lab=DNB0}
C {lab_pin.sym} 2280 1800 2 0 {name=l306 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 2320 1770 0 0 {name=l307 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2320 1800 0 0 {name=l308 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 1800 0 0 {name=MP403b l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 1830 0 0 {name=l309 sig_type=std_logic lab=DNB0}
C {lab_pin.sym} 2700 1800 2 0 {name=l310 sig_type=std_logic lab=db0}
C {lab_pin.sym} 2740 1770 0 0 {name=l311 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2740 1800 0 0 {name=l312 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 1800 0 0 {name=MN404 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 1770 0 0 {name=l313 sig_type=std_logic lab=DN0}
C {lab_pin.sym} 3120 1800 2 0 {name=l314 sig_type=std_logic lab=DNB0}
C {lab_pin.sym} 3160 1830 0 0 {name=l315 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3160 1800 0 0 {name=l316 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2000 0 0 {name=MP404 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2030 0 0 {name=l317 sig_type=std_logic lab=DN0}
C {lab_pin.sym} 180 2000 2 0 {name=l318 sig_type=std_logic lab=DNB0}
C {lab_pin.sym} 220 1970 0 0 {name=l319 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 2000 0 0 {name=l320 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 2000 0 0 {name=MN410 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1970 0 0 {name=l321 sig_type=std_logic lab=db1}
C {lab_pin.sym} 600 2000 2 0 {name=l322 sig_type=std_logic lab=D1}
C {lab_pin.sym} 640 2030 0 0 {name=l323 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 2000 0 0 {name=l324 sig_type=std_logic lab=VSS}
T {DAC unit 1: DP = P2D and D1, DN = P2D and not D1} 660 1950 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2000 0 0 {name=MP410 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2030 0 0 {name=l325 sig_type=std_logic lab=db1}
C {lab_pin.sym} 1020 2000 2 0 {name=l326 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1060 1970 0 0 {name=l327 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 2000 0 0 {name=l328 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 2000 0 0 {name=MN411a l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1970 0 0 {name=l329 sig_type=std_logic lab=DPB1}
C {lab_pin.sym} 1440 2000 2 0 {name=l330 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 1480 2030 0 0 {name=l331 sig_type=std_logic lab=nn411}
C {lab_pin.sym} 1480 2000 0 0 {name=l332 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 2000 0 0 {name=MN411b l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1970 0 0 {name=l333 sig_type=std_logic lab=nn411}
C {lab_pin.sym} 1860 2000 2 0 {name=l334 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1900 2030 0 0 {name=l335 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 2000 0 0 {name=l336 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 2000 0 0 {name=MP411a l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 2030 0 0 {name=l337 sig_type=std_logic lab=DPB1}
C {lab_pin.sym} 2280 2000 2 0 {name=l338 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 2320 1970 0 0 {name=l339 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2320 2000 0 0 {name=l340 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 2000 0 0 {name=MP411b l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 2030 0 0 {name=l341 sig_type=std_logic lab=DPB1}
C {lab_pin.sym} 2700 2000 2 0 {name=l342 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2740 1970 0 0 {name=l343 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2740 2000 0 0 {name=l344 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 2000 0 0 {name=MN412 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 1970 0 0 {name=l345 sig_type=std_logic lab=DP1}
C {lab_pin.sym} 3120 2000 2 0 {name=l346 sig_type=std_logic lab=DPB1}
C {lab_pin.sym} 3160 2030 0 0 {name=l347 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3160 2000 0 0 {name=l348 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2200 0 0 {name=MP412 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2230 0 0 {name=l349 sig_type=std_logic lab=DP1}
C {lab_pin.sym} 180 2200 2 0 {name=l350 sig_type=std_logic lab=DPB1}
C {lab_pin.sym} 220 2170 0 0 {name=l351 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 2200 0 0 {name=l352 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 2200 0 0 {name=MN413a l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2170 0 0 {name=l353 sig_type=std_logic lab=DNB1}
C {lab_pin.sym} 600 2200 2 0 {name=l354 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 640 2230 0 0 {name=l355 sig_type=std_logic lab=nn413}
C {lab_pin.sym} 640 2200 0 0 {name=l356 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2200 0 0 {name=MN413b l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2170 0 0 {name=l357 sig_type=std_logic lab=nn413}
C {lab_pin.sym} 1020 2200 2 0 {name=l358 sig_type=std_logic lab=db1}
C {lab_pin.sym} 1060 2230 0 0 {name=l359 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2200 0 0 {name=l360 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 2200 0 0 {name=MP413a l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2230 0 0 {name=l361 sig_type=std_logic lab=DNB1}
C {lab_pin.sym} 1440 2200 2 0 {name=l362 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 1480 2170 0 0 {name=l363 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1480 2200 0 0 {name=l364 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 2200 0 0 {name=MP413b l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 2230 0 0 {name=l365 sig_type=std_logic lab=DNB1}
C {lab_pin.sym} 1860 2200 2 0 {name=l366 sig_type=std_logic lab=db1}
C {lab_pin.sym} 1900 2170 0 0 {name=l367 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1900 2200 0 0 {name=l368 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 2200 0 0 {name=MN414 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 2170 0 0 {name=l369 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 2280 2200 2 0 {name=l370 sig_type=std_logic lab=DNB1}
C {lab_pin.sym} 2320 2230 0 0 {name=l371 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 2200 0 0 {name=l372 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 2200 0 0 {name=MP414 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 2230 0 0 {name=l373 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 2700 2200 2 0 {name=l374 sig_type=std_logic lab=DNB1}
C {lab_pin.sym} 2740 2170 0 0 {name=l375 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2740 2200 0 0 {name=l376 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 2200 0 0 {name=MN420 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 2170 0 0 {name=l377 sig_type=std_logic lab=db2}
C {lab_pin.sym} 3120 2200 2 0 {name=l378 sig_type=std_logic lab=D2}
C {lab_pin.sym} 3160 2230 0 0 {name=l379 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3160 2200 0 0 {name=l380 sig_type=std_logic lab=VSS}
T {DAC unit 2: DP = P2D and D2, DN = P2D and not D2} 3180 2150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2400 0 0 {name=MP420 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2430 0 0 {name=l381 sig_type=std_logic lab=db2}
C {lab_pin.sym} 180 2400 2 0 {name=l382 sig_type=std_logic lab=D2}
C {lab_pin.sym} 220 2370 0 0 {name=l383 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 2400 0 0 {name=l384 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 2400 0 0 {name=MN421a l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2370 0 0 {name=l385 sig_type=std_logic lab=DPB2}
C {lab_pin.sym} 600 2400 2 0 {name=l386 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 640 2430 0 0 {name=l387 sig_type=std_logic lab=nn421}
C {lab_pin.sym} 640 2400 0 0 {name=l388 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2400 0 0 {name=MN421b l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2370 0 0 {name=l389 sig_type=std_logic lab=nn421}
C {lab_pin.sym} 1020 2400 2 0 {name=l390 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1060 2430 0 0 {name=l391 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2400 0 0 {name=l392 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 2400 0 0 {name=MP421a l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2430 0 0 {name=l393 sig_type=std_logic lab=DPB2}
C {lab_pin.sym} 1440 2400 2 0 {name=l394 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 1480 2370 0 0 {name=l395 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1480 2400 0 0 {name=l396 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 2400 0 0 {name=MP421b l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 2430 0 0 {name=l397 sig_type=std_logic lab=DPB2}
C {lab_pin.sym} 1860 2400 2 0 {name=l398 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1900 2370 0 0 {name=l399 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1900 2400 0 0 {name=l400 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 2400 0 0 {name=MN422 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 2370 0 0 {name=l401 sig_type=std_logic lab=DP2}
C {lab_pin.sym} 2280 2400 2 0 {name=l402 sig_type=std_logic lab=DPB2}
C {lab_pin.sym} 2320 2430 0 0 {name=l403 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 2400 0 0 {name=l404 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 2400 0 0 {name=MP422 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 2430 0 0 {name=l405 sig_type=std_logic lab=DP2}
C {lab_pin.sym} 2700 2400 2 0 {name=l406 sig_type=std_logic lab=DPB2}
C {lab_pin.sym} 2740 2370 0 0 {name=l407 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2740 2400 0 0 {name=l408 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 2400 0 0 {name=MN423a l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 2370 0 0 {name=l409 sig_type=std_logic lab=DNB2}
C {lab_pin.sym} 3120 2400 2 0 {name=l410 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 3160 2430 0 0 {name=l411 sig_type=std_logic lab=nn423}
C {lab_pin.sym} 3160 2400 0 0 {name=l412 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2600 0 0 {name=MN423b l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2570 0 0 {name=l413 sig_type=std_logic lab=nn423}
C {lab_pin.sym} 180 2600 2 0 {name=l414 sig_type=std_logic lab=db2}
C {lab_pin.sym} 220 2630 0 0 {name=l415 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2600 0 0 {name=l416 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 2600 0 0 {name=MP423a l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2630 0 0 {name=l417 sig_type=std_logic lab=DNB2}
C {lab_pin.sym} 600 2600 2 0 {name=l418 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 640 2570 0 0 {name=l419 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 640 2600 0 0 {name=l420 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2600 0 0 {name=MP423b l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2630 0 0 {name=l421 sig_type=std_logic lab=DNB2}
C {lab_pin.sym} 1020 2600 2 0 {name=l422 sig_type=std_logic lab=db2}
C {lab_pin.sym} 1060 2570 0 0 {name=l423 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 2600 0 0 {name=l424 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 2600 0 0 {name=MN424 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2570 0 0 {name=l425 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 1440 2600 2 0 {name=l426 sig_type=std_logic lab=DNB2}
C {lab_pin.sym} 1480 2630 0 0 {name=l427 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 2600 0 0 {name=l428 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 2600 0 0 {name=MP424 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 2630 0 0 {name=l429 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 1860 2600 2 0 {name=l430 sig_type=std_logic lab=DNB2}
C {lab_pin.sym} 1900 2570 0 0 {name=l431 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1900 2600 0 0 {name=l432 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 1000 0 0 {name=MP27c l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1030 0 0 {name=l433 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 3580 1000 2 0 {name=l434 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 3620 970 0 0 {name=l435 sig_type=std_logic lab=pp27b}
C {lab_pin.sym} 3620 1000 0 0 {name=l436 sig_type=std_logic lab=AVDD}
T {three series PMOS of 6 um drive ckn as the two of 4 um did} 3640 950 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1200 0 0 {name=MN27c l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1170 0 0 {name=l437 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 3580 1200 2 0 {name=l438 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 3620 1230 0 0 {name=l439 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 1200 0 0 {name=l440 sig_type=std_logic lab=VSS}
T {P2D resets the comparators once D is latched, while the summer's reset still holds the sum nodes: a reset at the CLK rise, 1.2 ns before P2D opened, left 6 mV of the last decision on them} 3640 1150 0 0 0.18 0.18 {}
