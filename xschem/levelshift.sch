v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {levelshift} -400 -420 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=A}
C {opin.sym} -300 -270 0 0 {name=p2 lab=Y}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=AVDD}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=DVDD}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VSS}
T {levelshift: DVDD (1.2 V) to AVDD (3.3 V), cross-coupled, no static current. Y = A.} 50 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=MN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l1 sig_type=std_logic lab=AB}
C {lab_pin.sym} 600 0 2 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 640 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {thin-oxide inverter on DVDD: complement of A} 660 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l5 sig_type=std_logic lab=AB}
C {lab_pin.sym} 1020 0 2 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 1060 -30 0 0 {name=l7 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1060 0 0 0 {name=l8 sig_type=std_logic lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 0 0 0 {name=MN1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 0 {name=l9 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1440 0 2 0 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 1480 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {pull-downs see only 1.08 V of gate drive at ss_cold: 18 squares beat the PMOS} 1500 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MN2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l13 sig_type=std_logic lab=X}
C {lab_pin.sym} 180 200 2 0 {name=l14 sig_type=std_logic lab=AB}
C {lab_pin.sym} 220 230 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 200 0 0 {name=MP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 0 {name=l17 sig_type=std_logic lab=XB}
C {lab_pin.sym} 600 200 2 0 {name=l18 sig_type=std_logic lab=X}
C {lab_pin.sym} 640 170 0 0 {name=l19 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 640 200 0 0 {name=l20 sig_type=std_logic lab=AVDD}
T {weak cross-coupled pair (0.5 square): rise 0.7 ns at ss_cold} 660 150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 200 0 0 {name=MP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l21 sig_type=std_logic lab=X}
C {lab_pin.sym} 1020 200 2 0 {name=l22 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1060 170 0 0 {name=l23 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 200 0 0 {name=l24 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 200 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 170 0 0 {name=l25 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1440 200 2 0 {name=l26 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1480 230 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {output inverter restores the slow XB edge} 1500 150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=MP3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l29 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 400 2 0 {name=l30 sig_type=std_logic lab=XB}
C {lab_pin.sym} 220 370 0 0 {name=l31 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 400 0 0 {name=l32 sig_type=std_logic lab=AVDD}
