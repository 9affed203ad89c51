v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp} -400 -420 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=SP}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=SN}
C {opin.sym} -300 -240 0 0 {name=p3 lab=OP}
C {opin.sym} -300 -210 0 0 {name=p4 lab=ON}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=P2D}
C {ipin.sym} -300 -150 0 0 {name=p6 lab=P2DB}
C {ipin.sym} -300 -120 0 0 {name=p7 lab=PD}
C {ipin.sym} -300 -90 0 0 {name=p8 lab=PDB}
C {ipin.sym} -300 -60 0 0 {name=p9 lab=VBN}
C {ipin.sym} -300 -30 0 0 {name=p10 lab=VCM}
C {iopin.sym} -300 0 0 0 {name=p11 lab=AVDD}
C {iopin.sym} -300 30 0 0 {name=p12 lab=VSS}
T {preamp: continuously biased NMOS-pair preamplifier ahead of each StrongARM, with input offset storage. In P2D, the summer's reset phase, each input is tied to its own device's drain, so the stage stores its offset (pair and loads) on the sum node and the sum node resets to the stage's own level (AVDD - Vsg, about 1.8 V at tt, 1.48 V at ss_cold) in place of VCM; in phi1 the sum node floats and the stage amplifies y's share about 4.9 times into the StrongARM, which is left with its offset and strobe kick divided by the gain. The sum node sees a steady gate with no channel charge taken at the strobe (doc/failures.md, entry 48). PD: tail off (VBN low), auto-zero switches open, sum nodes held at VCM.} 50 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MT l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=T}
C {lab_pin.sym} 180 0 2 0 {name=l2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {tail, twice the bias diode (2/4 um at 10 uA): 20 uA, 66 uW a comparator; PD pulls VBN low, so no current in PD} 240 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 0 0 0 {name=MA l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l5 sig_type=std_logic lab=ON}
C {lab_pin.sym} 600 0 2 0 {name=l6 sig_type=std_logic lab=SP}
C {lab_pin.sym} 640 30 0 0 {name=l7 sig_type=std_logic lab=T}
C {lab_pin.sym} 640 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {input pair 10/1 um, two fingers: gm about 4.9 times the loads (tt). Its gate is a steady load on the sum node (about 30 fF), with no channel charge taken at the strobe; its offset is stored on the sum node in P2D and left divided by 1 + A} 660 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MB l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1020 0 2 0 {name=l10 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1060 30 0 0 {name=l11 sig_type=std_logic lab=T}
C {lab_pin.sym} 1060 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 0 0 0 {name=MLA l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 30 0 0 {name=l13 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1440 0 2 0 {name=l14 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1480 -30 0 0 {name=l15 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1480 0 0 0 {name=l16 sig_type=std_logic lab=AVDD}
T {PMOS diode loads 2/2 um: gain A = gm(MA)/gm(MLA), about 4.9; output and auto-zero level AVDD - Vsg, about 1.8 V at tt, which leaves the tail about 0.7 V} 1500 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 0 0 0 {name=MLB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 30 0 0 {name=l17 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1860 0 2 0 {name=l18 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1900 -30 0 0 {name=l19 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1900 0 0 0 {name=l20 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 0 0 0 {name=MNZ1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l21 sig_type=std_logic lab=P2Z}
C {lab_pin.sym} 2280 0 2 0 {name=l22 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 2320 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {P2Z = P2D and not PD: a NOR of P2DB and PD, and its inverter} 2340 -50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MNZ2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l25 sig_type=std_logic lab=P2Z}
C {lab_pin.sym} 180 200 2 0 {name=l26 sig_type=std_logic lab=PD}
C {lab_pin.sym} 220 230 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 200 0 0 {name=MPZ1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 0 {name=l29 sig_type=std_logic lab=PZ}
C {lab_pin.sym} 600 200 2 0 {name=l30 sig_type=std_logic lab=P2DB}
C {lab_pin.sym} 640 170 0 0 {name=l31 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 640 200 0 0 {name=l32 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 200 0 0 {name=MPZ2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l33 sig_type=std_logic lab=P2Z}
C {lab_pin.sym} 1020 200 2 0 {name=l34 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1060 170 0 0 {name=l35 sig_type=std_logic lab=PZ}
C {lab_pin.sym} 1060 200 0 0 {name=l36 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 200 0 0 {name=MNZ3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 170 0 0 {name=l37 sig_type=std_logic lab=P2ZB}
C {lab_pin.sym} 1440 200 2 0 {name=l38 sig_type=std_logic lab=P2Z}
C {lab_pin.sym} 1480 230 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 200 0 0 {name=MPZ3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 230 0 0 {name=l41 sig_type=std_logic lab=P2ZB}
C {lab_pin.sym} 1860 200 2 0 {name=l42 sig_type=std_logic lab=P2Z}
C {lab_pin.sym} 1900 170 0 0 {name=l43 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1900 200 0 0 {name=l44 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 200 0 0 {name=MSA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 0 {name=l45 sig_type=std_logic lab=SP}
C {lab_pin.sym} 2280 200 2 0 {name=l46 sig_type=std_logic lab=P2Z}
C {lab_pin.sym} 2320 230 0 0 {name=l47 sig_type=std_logic lab=ON}
C {lab_pin.sym} 2320 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {auto-zero switches, closed while P2Z is high: SP to its own drain ON, SN to OP (each input device diode-connected), so the sum nodes settle to the offset that nulls the stage; smallest devices: their charge at the P2D fall is common to both sides but for its mismatch} 2340 150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=MSAP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l49 sig_type=std_logic lab=ON}
C {lab_pin.sym} 180 400 2 0 {name=l50 sig_type=std_logic lab=P2ZB}
C {lab_pin.sym} 220 370 0 0 {name=l51 sig_type=std_logic lab=SP}
C {lab_pin.sym} 220 400 0 0 {name=l52 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 400 0 0 {name=MSB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 370 0 0 {name=l53 sig_type=std_logic lab=SN}
C {lab_pin.sym} 600 400 2 0 {name=l54 sig_type=std_logic lab=P2Z}
C {lab_pin.sym} 640 430 0 0 {name=l55 sig_type=std_logic lab=OP}
C {lab_pin.sym} 640 400 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 400 0 0 {name=MSBP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 0 {name=l57 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1020 400 2 0 {name=l58 sig_type=std_logic lab=P2ZB}
C {lab_pin.sym} 1060 370 0 0 {name=l59 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1060 400 0 0 {name=l60 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 400 0 0 {name=MDA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 370 0 0 {name=l61 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1440 400 2 0 {name=l62 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1480 430 0 0 {name=l63 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1480 400 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {PD: the sum nodes held at VCM (the summer's reset did this before the preamplifier; pd_nodes_driven)} 1500 350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 400 0 0 {name=MDAP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 430 0 0 {name=l65 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1860 400 2 0 {name=l66 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1900 370 0 0 {name=l67 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1900 400 0 0 {name=l68 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 400 0 0 {name=MDB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 370 0 0 {name=l69 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2280 400 2 0 {name=l70 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2320 430 0 0 {name=l71 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2320 400 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MDBP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l73 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 180 600 2 0 {name=l74 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 220 570 0 0 {name=l75 sig_type=std_logic lab=SN}
C {lab_pin.sym} 220 600 0 0 {name=l76 sig_type=std_logic lab=AVDD}
