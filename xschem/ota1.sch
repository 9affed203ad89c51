v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota1: fully differential folded-cascode OTA of integ1, PMOS input, SC CMFB, power-down} -600 -1400 0 0 0.4 0.4 {}
T {Currents (IB = 10 uA): tail 400 uA, output branches 2 x 100 uA, sinks 2 x 300 uA, bias 40 uA: 640 uA, 2.11 mW at 3.3 V.} -600 -1330 0 0 0.25 0.25 {}
T {Bias: IB enters the PMOS diode M1; VBN (sink diode), VCN (cascode replica on a triode device) and VCP (PMOS diode) are derived inside.} -600 -1300 0 0 0.25 0.25 {}
T {Folding: INP lowers the current into FN, so OUTN falls: Ci from INP to OUTN closes the loop. Output 1.0 to 2.0 V a side (+-1 V differential). Slew: a rising output gets at most its output branch (100 uA), a falling one 200 uA.} -600 -1270 0 0 0.25 0.25 {}
T {SC CMFB: Cc senses the outputs on CMC; each P2 charges Cs to VCM - VBN, each P1 puts Cs across Cc, so OUT CM = VCM + (CMC - VBN).} -600 -1240 0 0 0.25 0.25 {}
T {PD = 1 (PDB = 0): PMOS gates and SN/SP to AVDD, NMOS gates, CMC, FN/FP, TAIL and the outputs to VSS; P2 = 1 keeps Cs at VCM and VBN = 0.} -600 -1210 0 0 0.25 0.25 {}
T {Loop and budgets: benches/ota1_loop.sp (Ci1 2 to 6 units, Cs1 2.5 pF): gm >= 1.6 mS, A0 >= 66 dB, tau <= 3 ns at ss_hot, gamma*n_f <= 1.5 (1.53 to 1.58 measured: the 100 uA output branch), <= 2.2 mW (2.11 mW).} -600 -1180 0 0 0.25 0.25 {}
C {ipin.sym} -600 -900 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 -860 0 0 {name=p2 lab=INN}
C {opin.sym} -600 -820 0 0 {name=p3 lab=OUTP}
C {opin.sym} -600 -780 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -600 -740 0 0 {name=p5 lab=VCM}
C {iopin.sym} -600 -700 0 0 {name=p6 lab=IB}
C {ipin.sym} -600 -660 0 0 {name=p7 lab=P1}
C {ipin.sym} -600 -620 0 0 {name=p8 lab=P1B}
C {ipin.sym} -600 -580 0 0 {name=p9 lab=P2}
C {ipin.sym} -600 -540 0 0 {name=p10 lab=P2B}
C {ipin.sym} -600 -500 0 0 {name=p11 lab=PD}
C {ipin.sym} -600 -460 0 0 {name=p12 lab=PDB}
C {iopin.sym} -600 -420 0 0 {name=p13 lab=AVDD}
C {iopin.sym} -600 -380 0 0 {name=p14 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -900 0 0 {name=M1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -930 0 1 {name=l101 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 180 -900 0 0 {name=l102 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 -870 0 1 {name=l103 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 -900 0 1 {name=l104 sig_type=std_logic lab=AVDD}
T {IB diode: one PMOS unit (10u/1u) takes the 10 uA that the bias cell sinks; every PMOS current source mirrors it} 290 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -700 0 0 {name=M2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -730 0 1 {name=l105 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 180 -700 0 0 {name=l106 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 -670 0 1 {name=l107 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 -700 0 1 {name=l108 sig_type=std_logic lab=AVDD}
T {bias branch: 10 uA into the VBN diode (cheap)} 290 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -500 0 0 {name=M3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l109 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 180 -500 0 0 {name=l110 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 -470 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -500 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {VBN diode: one finger of the sinks, at their current} 290 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=M4 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l113 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 180 -300 0 0 {name=l114 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 -270 0 1 {name=l115 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 220 -300 0 1 {name=l116 sig_type=std_logic lab=AVDD}
T {bias branch: 10 uA into the VCN stack} 290 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=M5 l=0.7u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l117 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 180 -100 0 0 {name=l118 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 220 -70 0 1 {name=l119 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 220 -100 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {VCN diode: a cascode replica at the cascodes' current density, so VCN - VGS(cascode) = V(VCS)} 290 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M6 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l121 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 180 0 0 0 {name=l122 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 220 30 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {in triode under VCN: V(VCS) = 0.58 V at tt, the sinks' VDS (VDS,sat 0.49 V + margin); tracks their overdrive over corners} 290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=M7 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l125 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 180 100 0 0 {name=l126 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 130 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {bias branch: one sink finger, 10 uA out of the VCP diode} 290 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 300 0 0 {name=M8 l=1u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l129 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 180 300 0 0 {name=l130 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 220 330 0 1 {name=l131 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 220 300 0 1 {name=l132 sig_type=std_logic lab=AVDD}
T {VCP diode, small W/L: AVDD - VCP = VSG(PMOS cascode) + 0.35 V of top-source VSD} 290 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -900 0 0 {name=M9 l=1u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -930 0 1 {name=l133 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1280 -900 0 0 {name=l134 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1320 -870 0 1 {name=l135 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1320 -900 0 1 {name=l136 sig_type=std_logic lab=AVDD}
T {tail: 40 units, 400 uA; the unit's density keeps VSD,sat near 0.2 V for AVDD 3.0 V, -40 C} 1390 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -700 0 0 {name=M10 l=0.5u w=480u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -730 0 1 {name=l137 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1280 -700 0 0 {name=l138 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1320 -670 0 1 {name=l139 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1320 -700 0 1 {name=l140 sig_type=std_logic lab=AVDD}
T {input: 200 uA, gm/Id about 13 (moderate inversion) for gm and noise; W*L = 240 um2 for flicker and offset} 1390 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -700 0 0 {name=M11 l=0.5u w=480u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -730 0 1 {name=l141 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2380 -700 0 0 {name=l142 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2420 -670 0 1 {name=l143 sig_type=std_logic lab=FP}
C {lab_pin.sym} 2420 -700 0 1 {name=l144 sig_type=std_logic lab=AVDD}
T {input, pair of the one at left (interdigitated)} 2490 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -500 0 0 {name=M12 l=4u w=36u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -530 0 1 {name=l145 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1280 -500 0 0 {name=l146 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1320 -470 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -500 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {fixed sink: 18 fingers of 2u/4u at 180 uA, gm/Id about 3: low noise; long L: gain} 1390 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -500 0 0 {name=M13 l=4u w=36u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -530 0 1 {name=l149 sig_type=std_logic lab=FP}
C {lab_pin.sym} 2380 -500 0 0 {name=l150 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2420 -470 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -500 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {fixed sink, pair} 2490 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -300 0 0 {name=M14 l=2u w=12u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l153 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1280 -300 0 0 {name=l154 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1320 -270 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -300 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {CMFB sink: 12 fingers of 1u/2u on CMC, 120 uA, 40% of the sink current; short L: a small load on CMC, so Cc/(Cc + CMC load) stays near 0.5} 1390 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -300 0 0 {name=M15 l=2u w=12u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 1 {name=l157 sig_type=std_logic lab=FP}
C {lab_pin.sym} 2380 -300 0 0 {name=l158 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 2420 -270 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -300 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {CMFB sink, pair} 2490 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -100 0 0 {name=M16 l=0.7u w=36u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l161 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1280 -100 0 0 {name=l162 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1320 -70 0 1 {name=l163 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1320 -100 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {NMOS cascode: 100 uA, 6 fingers of 6u/0.7u, below the VCN replica's density (FN a little above VCS): folding-node pole; L for gain at the low output (1.0 V)} 1390 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -100 0 0 {name=M17 l=0.7u w=36u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 1 {name=l165 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2380 -100 0 0 {name=l166 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2420 -70 0 1 {name=l167 sig_type=std_logic lab=FP}
C {lab_pin.sym} 2420 -100 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {NMOS cascode, pair} 2490 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 100 0 0 {name=M18 l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l169 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1280 100 0 0 {name=l170 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1320 130 0 1 {name=l171 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1320 100 0 1 {name=l172 sig_type=std_logic lab=AVDD}
T {PMOS cascode: 100 uA, 8 fingers of 10u/0.5u, short L, VSD,sat about 0.2 V} 1390 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 100 0 0 {name=M19 l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l173 sig_type=std_logic lab=SP}
C {lab_pin.sym} 2380 100 0 0 {name=l174 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2420 130 0 1 {name=l175 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2420 100 0 1 {name=l176 sig_type=std_logic lab=AVDD}
T {PMOS cascode, pair} 2490 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 300 0 0 {name=M20 l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l177 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1280 300 0 0 {name=l178 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1320 330 0 1 {name=l179 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1320 300 0 1 {name=l180 sig_type=std_logic lab=AVDD}
T {top source: 10 units, 100 uA: output branch, the rising output's slew current (6 units: the 0.4 V step at ss_cold overshot 11 %, 29.8 ns; 10: 20.7 ns); gamma*n_f at ss_cold 1.38 with 6, 1.58 with 10} 1390 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 300 0 0 {name=M21 l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l181 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2380 300 0 0 {name=l182 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2420 330 0 1 {name=l183 sig_type=std_logic lab=SP}
C {lab_pin.sym} 2420 300 0 1 {name=l184 sig_type=std_logic lab=AVDD}
T {top source, pair} 2490 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 -900 0 0 {name=C1 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -930 0 1 {name=l185 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 3500 -870 0 1 {name=l186 sig_type=std_logic lab=OUTP}
T {Cc sense: 9u x 9u, 123 fF, top plate on CMC; Cc/(Cc + CMC load) sets the CM loop gain} 3590 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 -700 0 0 {name=C2 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -730 0 1 {name=l187 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 3500 -670 0 1 {name=l188 sig_type=std_logic lab=OUTN}
T {Cc sense, pair} 3590 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 -500 0 0 {name=C3 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -530 0 1 {name=l189 sig_type=std_logic lab=CBP}
C {lab_pin.sym} 3500 -470 0 1 {name=l190 sig_type=std_logic lab=CTP}
T {Cs refresh: 123 fF = Cc: the CM error halves in each P1} 3590 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 -300 0 0 {name=C4 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -330 0 1 {name=l191 sig_type=std_logic lab=CBN}
C {lab_pin.sym} 3500 -270 0 1 {name=l192 sig_type=std_logic lab=CTN}
T {Cs refresh, pair} 3590 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 -900 0 0 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 -930 0 1 {name=l193 sig_type=std_logic lab=CTP}
C {lab_pin.sym} 4580 -900 0 0 {name=l194 sig_type=std_logic lab=P1}
C {lab_pin.sym} 4620 -870 0 1 {name=l195 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 4620 -900 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {P1: Cs across Cc (refresh in the hold phase, none in the integrating phase); TGs 1u/2u: charge small against Cs} 4690 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 -800 0 0 {name=M23 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 -830 0 1 {name=l197 sig_type=std_logic lab=CTP}
C {lab_pin.sym} 4580 -800 0 0 {name=l198 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 4620 -770 0 1 {name=l199 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 4620 -800 0 1 {name=l200 sig_type=std_logic lab=AVDD}
T {TG pair (PMOS), gate P1B} 4690 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 -700 0 0 {name=M24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 -730 0 1 {name=l201 sig_type=std_logic lab=CBP}
C {lab_pin.sym} 4580 -700 0 0 {name=l202 sig_type=std_logic lab=P1}
C {lab_pin.sym} 4620 -670 0 1 {name=l203 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 4620 -700 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {P1: Cs bottom to CMC} 4690 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 -600 0 0 {name=M25 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 -630 0 1 {name=l205 sig_type=std_logic lab=CBP}
C {lab_pin.sym} 4580 -600 0 0 {name=l206 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 4620 -570 0 1 {name=l207 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 4620 -600 0 1 {name=l208 sig_type=std_logic lab=AVDD}
T {TG pair (PMOS), gate P1B} 4690 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 -500 0 0 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 -530 0 1 {name=l209 sig_type=std_logic lab=CTN}
C {lab_pin.sym} 4580 -500 0 0 {name=l210 sig_type=std_logic lab=P1}
C {lab_pin.sym} 4620 -470 0 1 {name=l211 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 4620 -500 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {P1: pair} 4690 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 -400 0 0 {name=M27 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 -430 0 1 {name=l213 sig_type=std_logic lab=CTN}
C {lab_pin.sym} 4580 -400 0 0 {name=l214 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 4620 -370 0 1 {name=l215 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 4620 -400 0 1 {name=l216 sig_type=std_logic lab=AVDD}
T {TG pair (PMOS), gate P1B} 4690 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 -300 0 0 {name=M28 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 -330 0 1 {name=l217 sig_type=std_logic lab=CBN}
C {lab_pin.sym} 4580 -300 0 0 {name=l218 sig_type=std_logic lab=P1}
C {lab_pin.sym} 4620 -270 0 1 {name=l219 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 4620 -300 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {P1: pair} 4690 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 -200 0 0 {name=M29 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 -230 0 1 {name=l221 sig_type=std_logic lab=CBN}
C {lab_pin.sym} 4580 -200 0 0 {name=l222 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 4620 -170 0 1 {name=l223 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 4620 -200 0 1 {name=l224 sig_type=std_logic lab=AVDD}
T {TG pair (PMOS), gate P1B} 4690 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5700 -900 0 0 {name=M30 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 -930 0 1 {name=l225 sig_type=std_logic lab=CTP}
C {lab_pin.sym} 5680 -900 0 0 {name=l226 sig_type=std_logic lab=P2}
C {lab_pin.sym} 5720 -870 0 1 {name=l227 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 5720 -900 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {P2: Cs to VCM (output side)} 5790 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5700 -800 0 0 {name=M31 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5720 -830 0 1 {name=l229 sig_type=std_logic lab=CTP}
C {lab_pin.sym} 5680 -800 0 0 {name=l230 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 5720 -770 0 1 {name=l231 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 5720 -800 0 1 {name=l232 sig_type=std_logic lab=AVDD}
T {TG pair (PMOS), gate P2B} 5790 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5700 -700 0 0 {name=M32 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 -730 0 1 {name=l233 sig_type=std_logic lab=CBP}
C {lab_pin.sym} 5680 -700 0 0 {name=l234 sig_type=std_logic lab=P2}
C {lab_pin.sym} 5720 -670 0 1 {name=l235 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5720 -700 0 1 {name=l236 sig_type=std_logic lab=VSS}
T {P2: Cs to VBN (the sink bias: CMC = VBN when OUT CM = VCM)} 5790 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5700 -600 0 0 {name=M33 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5720 -630 0 1 {name=l237 sig_type=std_logic lab=CBP}
C {lab_pin.sym} 5680 -600 0 0 {name=l238 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 5720 -570 0 1 {name=l239 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5720 -600 0 1 {name=l240 sig_type=std_logic lab=AVDD}
T {TG pair (PMOS), gate P2B} 5790 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5700 -500 0 0 {name=M34 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 -530 0 1 {name=l241 sig_type=std_logic lab=CTN}
C {lab_pin.sym} 5680 -500 0 0 {name=l242 sig_type=std_logic lab=P2}
C {lab_pin.sym} 5720 -470 0 1 {name=l243 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 5720 -500 0 1 {name=l244 sig_type=std_logic lab=VSS}
T {P2: pair} 5790 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5700 -400 0 0 {name=M35 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5720 -430 0 1 {name=l245 sig_type=std_logic lab=CTN}
C {lab_pin.sym} 5680 -400 0 0 {name=l246 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 5720 -370 0 1 {name=l247 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 5720 -400 0 1 {name=l248 sig_type=std_logic lab=AVDD}
T {TG pair (PMOS), gate P2B} 5790 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5700 -300 0 0 {name=M36 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 -330 0 1 {name=l249 sig_type=std_logic lab=CBN}
C {lab_pin.sym} 5680 -300 0 0 {name=l250 sig_type=std_logic lab=P2}
C {lab_pin.sym} 5720 -270 0 1 {name=l251 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5720 -300 0 1 {name=l252 sig_type=std_logic lab=VSS}
T {P2: pair} 5790 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5700 -200 0 0 {name=M37 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5720 -230 0 1 {name=l253 sig_type=std_logic lab=CBN}
C {lab_pin.sym} 5680 -200 0 0 {name=l254 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 5720 -170 0 1 {name=l255 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5720 -200 0 1 {name=l256 sig_type=std_logic lab=AVDD}
T {TG pair (PMOS), gate P2B} 5790 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6800 -900 0 0 {name=M38 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6820 -930 0 1 {name=l257 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 6780 -900 0 0 {name=l258 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 6820 -870 0 1 {name=l259 sig_type=std_logic lab=IB}
C {lab_pin.sym} 6820 -900 0 1 {name=l260 sig_type=std_logic lab=AVDD}
T {PD (small, leakage only): IB and every PMOS source gate to AVDD} 6890 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6800 -700 0 0 {name=M39 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6820 -730 0 1 {name=l261 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 6780 -700 0 0 {name=l262 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 6820 -670 0 1 {name=l263 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 6820 -700 0 1 {name=l264 sig_type=std_logic lab=AVDD}
T {PD: VCP to AVDD} 6890 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6800 -500 0 0 {name=M40 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6820 -530 0 1 {name=l265 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 6780 -500 0 0 {name=l266 sig_type=std_logic lab=PD}
C {lab_pin.sym} 6820 -470 0 1 {name=l267 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6820 -500 0 1 {name=l268 sig_type=std_logic lab=VSS}
T {PD: VBN to VSS} 6890 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6800 -300 0 0 {name=M41 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6820 -330 0 1 {name=l269 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 6780 -300 0 0 {name=l270 sig_type=std_logic lab=PD}
C {lab_pin.sym} 6820 -270 0 1 {name=l271 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6820 -300 0 1 {name=l272 sig_type=std_logic lab=VSS}
T {PD: VCN to VSS} 6890 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6800 -100 0 0 {name=M42 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6820 -130 0 1 {name=l273 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 6780 -100 0 0 {name=l274 sig_type=std_logic lab=PD}
C {lab_pin.sym} 6820 -70 0 1 {name=l275 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6820 -100 0 1 {name=l276 sig_type=std_logic lab=VSS}
T {PD: CMC to VSS} 6890 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6800 100 0 0 {name=M43 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6820 70 0 1 {name=l277 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 6780 100 0 0 {name=l278 sig_type=std_logic lab=PD}
C {lab_pin.sym} 6820 130 0 1 {name=l279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6820 100 0 1 {name=l280 sig_type=std_logic lab=VSS}
T {PD: OUTP to VSS} 6890 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6800 300 0 0 {name=M44 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6820 270 0 1 {name=l281 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 6780 300 0 0 {name=l282 sig_type=std_logic lab=PD}
C {lab_pin.sym} 6820 330 0 1 {name=l283 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6820 300 0 1 {name=l284 sig_type=std_logic lab=VSS}
T {PD: OUTN to VSS} 6890 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6800 500 0 0 {name=M45 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6820 470 0 1 {name=l285 sig_type=std_logic lab=FP}
C {lab_pin.sym} 6780 500 0 0 {name=l286 sig_type=std_logic lab=PD}
C {lab_pin.sym} 6820 530 0 1 {name=l287 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6820 500 0 1 {name=l288 sig_type=std_logic lab=VSS}
T {PD: folding node FP to VSS (no node floats)} 6890 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6800 700 0 0 {name=M46 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6820 670 0 1 {name=l289 sig_type=std_logic lab=FN}
C {lab_pin.sym} 6780 700 0 0 {name=l290 sig_type=std_logic lab=PD}
C {lab_pin.sym} 6820 730 0 1 {name=l291 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6820 700 0 1 {name=l292 sig_type=std_logic lab=VSS}
T {PD: folding node FN to VSS} 6890 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6800 900 0 0 {name=M47 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6820 870 0 1 {name=l293 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 6780 900 0 0 {name=l294 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 6820 930 0 1 {name=l295 sig_type=std_logic lab=SP}
C {lab_pin.sym} 6820 900 0 1 {name=l296 sig_type=std_logic lab=AVDD}
T {PD: cascode source SP to AVDD} 6890 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6800 1100 0 0 {name=M48 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6820 1070 0 1 {name=l297 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 6780 1100 0 0 {name=l298 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 6820 1130 0 1 {name=l299 sig_type=std_logic lab=SN}
C {lab_pin.sym} 6820 1100 0 1 {name=l300 sig_type=std_logic lab=AVDD}
T {PD: cascode source SN to AVDD} 6890 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6800 1300 0 0 {name=M49 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6820 1270 0 1 {name=l401 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 6780 1300 0 0 {name=l402 sig_type=std_logic lab=PD}
C {lab_pin.sym} 6820 1330 0 1 {name=l403 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6820 1300 0 1 {name=l404 sig_type=std_logic lab=VSS}
T {PD: the input pair's tail to VSS. Its gates (the virtual grounds, shorted to the outputs) and drains (FN, FP) sit at VSS, so the pair stays off; to AVDD it would conduct into FN/FP} 6890 1280 0 0 0.2 0.2 {}
