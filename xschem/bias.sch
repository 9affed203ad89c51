v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -400 -420 0 0 0.3 0.3 {}
C {opin.sym} -300 -300 0 0 {name=p1 lab=IB1}
C {opin.sym} -300 -270 0 0 {name=p2 lab=IB2}
C {opin.sym} -300 -255 0 0 {name=p7 lab=VBN}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=PD}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=PDB}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=AVDD}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=VSS}
T {bias: constant-gm (beta-multiplier) generator, K = 4, rppd resistor; gm(M1) = 1/R. IB1, IB2 sink 10 uA each from the OTAs own PMOS diodes. VBN, the reference diode's gate, goes to the three comparator preamplifiers' tails (2 times M1 each, 20 uA); it is low in PD. Start-up: a weak PD-gated pull-up senses VBN; while VBN is low it pulls VBP down. PD high: the pull-up is off, SU, VBN at VSS, VBP at AVDD: no branch conducts. Each PD fall re-arms the start-up (review R6).} 50 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 0 0 0 {name=M1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l1 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 600 0 2 0 {name=l2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 640 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {reference diode, L = 4 um: mirror accuracy at 2 V of drain difference} 660 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=M2 l=4u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l5 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1020 0 2 0 {name=l6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1060 30 0 0 {name=l7 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1060 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {K = 4 times M1: I = 1/(2 beta R^2)} 1080 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1460 0 0 0 {name=R1 model=rppd w=1u l=100u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l9 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1460 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {rppd, 1 x 100u (260 Ohm/sq): sets gm(M1) = 1/R} 1490 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 0 0 0 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 30 0 0 {name=l11 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1860 0 2 0 {name=l12 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1900 -30 0 0 {name=l13 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1900 0 0 0 {name=l14 sig_type=std_logic lab=AVDD}
T {PMOS mirror, 1:1 (VBP = N2)} 1920 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=M4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l15 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 180 200 2 0 {name=l16 sig_type=std_logic lab=N2}
C {lab_pin.sym} 220 170 0 0 {name=l17 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 200 0 0 {name=l18 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 200 0 0 {name=MO1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 170 0 0 {name=l19 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 600 200 2 0 {name=l20 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 640 230 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 200 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {output sink to ota1, 1:1 with M1} 660 150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 200 0 0 {name=MO2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l23 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 1020 200 2 0 {name=l24 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1060 230 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 200 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {output sink to ota2, 1:1 with M1} 1080 150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 200 0 0 {name=MS2 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 230 0 0 {name=l27 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1440 200 2 0 {name=l28 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1480 170 0 0 {name=l29 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1480 200 0 0 {name=l30 sig_type=std_logic lab=AVDD}
T {start-up pull-up, 0.5 uA, off while PD is high} 1500 150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 200 0 0 {name=MS3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 170 0 0 {name=l31 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1860 200 2 0 {name=l32 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1900 230 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 200 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {senses VBN: holds SU low once the generator runs} 1920 150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MS1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l35 sig_type=std_logic lab=N2}
C {lab_pin.sym} 180 400 2 0 {name=l36 sig_type=std_logic lab=SU}
C {lab_pin.sym} 220 430 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {kick: pulls VBP down while SU is high} 240 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 400 0 0 {name=MS4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 370 0 0 {name=l39 sig_type=std_logic lab=SU}
C {lab_pin.sym} 600 400 2 0 {name=l40 sig_type=std_logic lab=PD}
C {lab_pin.sym} 640 430 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 400 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {PD disables the start-up} 660 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 400 0 0 {name=MD1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l43 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 400 2 0 {name=l44 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1060 430 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 400 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {PD clamp: NMOS gates to VSS} 1080 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 400 0 0 {name=MD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 430 0 0 {name=l47 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1440 400 2 0 {name=l48 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1480 370 0 0 {name=l49 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1480 400 0 0 {name=l50 sig_type=std_logic lab=AVDD}
T {PD clamp: PMOS gates to AVDD} 1500 350 0 0 0.18 0.18 {}
