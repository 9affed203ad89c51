v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm} -400 -420 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=INN}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=CK}
C {ipin.sym} -300 -60 0 0 {name=p9 lab=PDB}
C {opin.sym} -300 -210 0 0 {name=p4 lab=D}
C {opin.sym} -300 -180 0 0 {name=p5 lab=DL}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=AVDD}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=DVDD}
C {iopin.sym} -300 -90 0 0 {name=p8 lab=VSS}
T {strongarm: StrongARM latch, NOR SR latch with no invalid state, one full-swing driver node D (D = 1 when INP > INN at the CK rise), down-shift DL = D on DVDD. CK low: reset, no current. PDB low (PD): T held at AVDD.} 50 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 0 0 0 {name=M1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l1 sig_type=std_logic lab=T}
C {lab_pin.sym} 600 0 2 0 {name=l2 sig_type=std_logic lab=CK}
C {lab_pin.sym} 640 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {clocked tail: fast first discharge; behind the preamplifier a 1 mV decision (referred to y) takes 3.5 ns after the CLK fall at tt and 3.9 ns at ss_cold, before P2D (4.5 ns at ss_cold) resets the comparator (comparator bench, nominal)} 660 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=M2 l=2u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l5 sig_type=std_logic lab=DIP}
C {lab_pin.sym} 1020 0 2 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1060 30 0 0 {name=l7 sig_type=std_logic lab=T}
C {lab_pin.sym} 1060 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {input pair 32 um2 each: sigma(dVth) 1.75 mV for the pair, on the preamplifier's outputs (gain about 4.9), so y sees it divided by that gain. When this pair sat on the sum node itself, y saw its dVth 6.5 times (11.4 mV referred to y), and its strobe charge on the floating sum node gave samples far beyond that which did not shrink with its area (doc/failures.md, entries 22 and 46). Its size is the one of that design, not tuned again behind the preamplifier} 1080 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 0 0 0 {name=M3 l=2u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 0 {name=l9 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 1440 0 2 0 {name=l10 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1480 30 0 0 {name=l11 sig_type=std_logic lab=T}
C {lab_pin.sym} 1480 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 0 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l13 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1860 0 2 0 {name=l14 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1900 30 0 0 {name=l15 sig_type=std_logic lab=DIP}
C {lab_pin.sym} 1900 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {NMOS latch pair, 4 um2 each: with the StrongARM on the sum node y saw its dVth 1.05 times (tt), 5.2 mV referred to y for the pair (8.6 mV at 2/0.45 um); behind the preamplifier that share is divided by its gain} 1920 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 0 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l17 sig_type=std_logic lab=OB}
C {lab_pin.sym} 2280 0 2 0 {name=l18 sig_type=std_logic lab=OA}
C {lab_pin.sym} 2320 30 0 0 {name=l19 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 2320 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l21 sig_type=std_logic lab=OA}
C {lab_pin.sym} 180 200 2 0 {name=l22 sig_type=std_logic lab=OB}
C {lab_pin.sym} 220 170 0 0 {name=l23 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 200 0 0 {name=l24 sig_type=std_logic lab=AVDD}
T {PMOS latch pair: full swing, no static current once decided; 4 um2 each (4.5 mV um): 1.7 mV referred to y with the StrongARM on the sum node (3.1 mV at 2/0.45 um), divided by the preamplifier's gain behind it} 240 150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 200 0 0 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 0 {name=l25 sig_type=std_logic lab=OB}
C {lab_pin.sym} 600 200 2 0 {name=l26 sig_type=std_logic lab=OA}
C {lab_pin.sym} 640 170 0 0 {name=l27 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 640 200 0 0 {name=l28 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 200 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l29 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1020 200 2 0 {name=l30 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1060 170 0 0 {name=l31 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 200 0 0 {name=l32 sig_type=std_logic lab=AVDD}
T {precharge of the outputs and of the pair drains in reset} 1080 150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 200 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 230 0 0 {name=l33 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1440 200 2 0 {name=l34 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1480 170 0 0 {name=l35 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1480 200 0 0 {name=l36 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 200 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 230 0 0 {name=l37 sig_type=std_logic lab=DIP}
C {lab_pin.sym} 1860 200 2 0 {name=l38 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1900 170 0 0 {name=l39 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1900 200 0 0 {name=l40 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 200 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 230 0 0 {name=l41 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 2280 200 2 0 {name=l42 sig_type=std_logic lab=CK}
C {lab_pin.sym} 2320 170 0 0 {name=l43 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2320 200 0 0 {name=l44 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MNa l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l45 sig_type=std_logic lab=SN}
C {lab_pin.sym} 180 400 2 0 {name=l46 sig_type=std_logic lab=OA}
C {lab_pin.sym} 220 430 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {equal, state-independent loads on OA and OB (a NAND latch here gave an offset above 25 mV)} 240 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 400 0 0 {name=MPa l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 430 0 0 {name=l49 sig_type=std_logic lab=SN}
C {lab_pin.sym} 600 400 2 0 {name=l50 sig_type=std_logic lab=OA}
C {lab_pin.sym} 640 370 0 0 {name=l51 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 640 400 0 0 {name=l52 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 400 0 0 {name=MNb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l53 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1020 400 2 0 {name=l54 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1060 430 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 400 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 400 0 0 {name=MPb l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 430 0 0 {name=l57 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1440 400 2 0 {name=l58 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1480 370 0 0 {name=l59 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1480 400 0 0 {name=l60 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 400 0 0 {name=MN1a l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 370 0 0 {name=l61 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1860 400 2 0 {name=l62 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1900 430 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 400 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {NOR SR latch: SN sets Q, RN resets it; both high gives Q = 0, a valid level} 1920 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 400 0 0 {name=MN1b l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 370 0 0 {name=l65 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2280 400 2 0 {name=l66 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2320 430 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 400 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MP1a l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l69 sig_type=std_logic lab=p1}
C {lab_pin.sym} 180 600 2 0 {name=l70 sig_type=std_logic lab=RN}
C {lab_pin.sym} 220 570 0 0 {name=l71 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 600 0 0 {name=l72 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 600 0 0 {name=MP1b l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 630 0 0 {name=l73 sig_type=std_logic lab=Q}
C {lab_pin.sym} 600 600 2 0 {name=l74 sig_type=std_logic lab=QB}
C {lab_pin.sym} 640 570 0 0 {name=l75 sig_type=std_logic lab=p1}
C {lab_pin.sym} 640 600 0 0 {name=l76 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 600 0 0 {name=MN2a l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l77 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1020 600 2 0 {name=l78 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1060 630 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 600 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 600 0 0 {name=MN2b l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 570 0 0 {name=l81 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1440 600 2 0 {name=l82 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1480 630 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 600 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 600 0 0 {name=MP2a l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 630 0 0 {name=l85 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1860 600 2 0 {name=l86 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1900 570 0 0 {name=l87 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1900 600 0 0 {name=l88 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 600 0 0 {name=MP2b l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 630 0 0 {name=l89 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2280 600 2 0 {name=l90 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2320 570 0 0 {name=l91 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2320 600 0 0 {name=l92 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l93 sig_type=std_logic lab=QD}
C {lab_pin.sym} 180 800 2 0 {name=l94 sig_type=std_logic lab=Q}
C {lab_pin.sym} 220 830 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 800 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {driver: D is the one node that the DAC and the logic both read (review R2)} 240 750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 800 0 0 {name=MP3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 830 0 0 {name=l97 sig_type=std_logic lab=QD}
C {lab_pin.sym} 600 800 2 0 {name=l98 sig_type=std_logic lab=Q}
C {lab_pin.sym} 640 770 0 0 {name=l99 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 640 800 0 0 {name=l100 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 800 0 0 {name=MN4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l101 sig_type=std_logic lab=D}
C {lab_pin.sym} 1020 800 2 0 {name=l102 sig_type=std_logic lab=QD}
C {lab_pin.sym} 1060 830 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 800 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 800 0 0 {name=MP4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 830 0 0 {name=l105 sig_type=std_logic lab=D}
C {lab_pin.sym} 1440 800 2 0 {name=l106 sig_type=std_logic lab=QD}
C {lab_pin.sym} 1480 770 0 0 {name=l107 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1480 800 0 0 {name=l108 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 800 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 770 0 0 {name=l109 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 1860 800 2 0 {name=l110 sig_type=std_logic lab=D}
C {lab_pin.sym} 1900 830 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 800 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {down-shift: thick-oxide inverter on DVDD takes the 3.3 V gate swing} 1920 750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 800 0 0 {name=MP5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 830 0 0 {name=l113 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 2280 800 2 0 {name=l114 sig_type=std_logic lab=D}
C {lab_pin.sym} 2320 770 0 0 {name=l115 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2320 800 0 0 {name=l116 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l117 sig_type=std_logic lab=DL}
C {lab_pin.sym} 180 1000 2 0 {name=l118 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 220 1030 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1000 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {thin-oxide inverter restores DL = D} 240 950 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1000 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1030 0 0 {name=l121 sig_type=std_logic lab=DL}
C {lab_pin.sym} 600 1000 2 0 {name=l122 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 640 970 0 0 {name=l123 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 640 1000 0 0 {name=l124 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1000 0 0 {name=MPD l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 0 {name=l125 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1020 1000 2 0 {name=l126 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1060 1030 0 0 {name=l127 sig_type=std_logic lab=T}
C {lab_pin.sym} 1060 1000 0 0 {name=l128 sig_type=std_logic lab=AVDD}
T {PD (PDB low): the tail T to AVDD, so that no node floats while CK is held low. The input pair's gates (the preamplifier's outputs) are at most AVDD, so the pair and M1 stay off; to VSS it would conduct through the pair and the reset devices. Off in operation: only its drain's junction on T} 1080 950 0 0 0.18 0.18 {}
