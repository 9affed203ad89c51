# Crossings

The crossings are the corners that the specification's ranges allow beyond the four sign-off corners: slow and cold, fast and hot at low supply, and the passives against the transistors. Each block's shortest bench runs once at each of them, outside CI, on one nominal sample (mismatch rows are left out). You run them with `make crossings`, which writes this page from the runs under `build/crossings`. A row's status is the one that `signoff sim` gave at that corner, and each bench names its run folders and which of its cells were extracted and which schematic (signoff's status reads 'on the schematic' where any cell of the bench is).

## Corners

| corner | process | AVDD (V) | DVDD (V) | temperature (C) | res, cap, hbt |
|---|---|---|---|---|---|
| sf_cold | sf | 3.6 | 1.08 | -40 | typ, typ, typ |
| fs_hot | fs | 3.0 | 1.32 | 85 | typ, typ, typ |
| ss_cold_rc | ss | 3.0 | 1.08 | -40 | bcs, bcs, bcs |
| ff_hot_rc | ff | 3.0 | 1.08 | 85 | wcs, wcs, wcs |

## Rows

| row | limit | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|---|
| noise | at most 30 uV (at temp = 85) | 18.341 uV, met on the schematic | 18.436 uV, met on the schematic | 19.529 uV, met on the schematic | 17.412 uV, met on the schematic |
| settling | at most 30 ns | 15.59 ns, met on the schematic | 18.999 ns, met on the schematic | 15.306 ns, met on the schematic | 19.925 ns, met on the schematic |
| bias_at_ready | at most 1 % | not measured | 0.14374 %, met on the schematic | 0.09897 %, met on the schematic | 0.077141 %, met on the schematic |
| pd_current | at most 1 uA | 0.14374 uA, met on the schematic | 0.26763 uA, met on the schematic | 0.14181 uA, met on the schematic | 0.6187 uA, met on the schematic |
| noise_stretch | at most 20 uV (at temp = 85) | 18.341 uV, met on the schematic (stretch) | 18.436 uV, met on the schematic (stretch) | 19.529 uV, met on the schematic (stretch) | 17.412 uV, met on the schematic (stretch) |
| ready_delay | at least 16 and at most 16 cycles | not measured | 16 cycles, met on the schematic | 16 cycles, met on the schematic | 16 cycles, met on the schematic |
| bias_startup | at most 1 % | 2.0325e-14 %, met on the schematic | 1.4937e-14 %, met on the schematic | 4.421e-12 %, met on the schematic | 0 %, met on the schematic |
| bias_startup_mismatch | at most 1 % | mismatch row, left out | mismatch row, left out | mismatch row, left out | mismatch row, left out |
| ota1_dm_pm | at least 60 deg | 86.965 deg, met on the schematic | 96.479 deg, met on the schematic | 93.457 deg, met on the schematic | 94.937 deg, met on the schematic |
| ota1_cm_pm | at least 45 deg | 95.926 deg, met on the schematic | 97.211 deg, met on the schematic | 97.067 deg, met on the schematic | 96.422 deg, met on the schematic |
| ota2_dm_pm | at least 60 deg | 83.755 deg, met on the schematic | 90.427 deg, met on the schematic | 88.021 deg, met on the schematic | 89.541 deg, met on the schematic |
| ota2_cm_pm | at least 45 deg | 89.115 deg, met on the schematic | 90.316 deg, met on the schematic | 89.985 deg, met on the schematic | 89.765 deg, met on the schematic |
| pd_nodes_driven | at most 5 mV | 0.0045056 mV, met on the schematic | 0.020713 mV, met on the schematic | 0.010378 mV, met on the schematic | 0.017429 mV, met on the schematic |
| pd_tails_driven | at most 5 mV | 0.00046767 mV, met on the schematic | 0.0011978 mV, met on the schematic | 0.00077304 mV, met on the schematic | 0.0031035 mV, met on the schematic |
| comparator_offset | at most 15 mV | mismatch row, left out | mismatch row, left out | mismatch row, left out | mismatch row, left out |
| settling_stretch | at most 27 ns | 15.59 ns, met on the schematic (stretch) | 18.999 ns, met on the schematic (stretch) | 15.306 ns, met on the schematic (stretch) | 19.925 ns, met on the schematic (stretch) |
| comparator_offset_stretch | at most 13.5 mV | mismatch row, left out | mismatch row, left out | mismatch row, left out | mismatch row, left out |

## Figures

Every figure that each bench printed, one nominal run a corner.

### settle

- sf_cold: `build/crossings/sf_cold/spec/settle/sf_cold`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, preamp, strongarm; 2 kit cells from the kit's netlist
- fs_hot: `build/crossings/fs_hot/spec/settle/fs_hot`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, preamp, strongarm; 2 kit cells from the kit's netlist
- ss_cold_rc: `build/crossings/ss_cold_rc/spec/settle/ss_cold_rc`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, preamp, strongarm; 2 kit cells from the kit's netlist
- ff_hot_rc: `build/crossings/ff_hot_rc/spec/settle/ff_hot_rc`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, preamp, strongarm; 2 kit cells from the kit's netlist

| figure | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|
| settle_ns | 15.59 | 18.999 | 15.306 | 19.925 |
| step_v | 0.39746 | 0.39697 | 0.39679 | 0.3975 |
| final_v | 0.39913 | 0.3991 | 0.39901 | 0.39912 |
| cpu_seconds | 0.21 | 0.21 | 0.2 | 0.28 |

### ota1_loop

- sf_cold: `build/crossings/sf_cold/spec/ota1_loop/sf_cold`, integ1 extracted by the project; schematic: bias, sc_int2, summer
- fs_hot: `build/crossings/fs_hot/spec/ota1_loop/fs_hot`, integ1 extracted by the project; schematic: bias, sc_int2, summer
- ss_cold_rc: `build/crossings/ss_cold_rc/spec/ota1_loop/ss_cold_rc`, integ1 extracted by the project; schematic: bias, sc_int2, summer
- ff_hot_rc: `build/crossings/ff_hot_rc/spec/ota1_loop/ff_hot_rc`, integ1 extracted by the project; schematic: bias, sc_int2, summer

| figure | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|
| ugfd | 9.9357e+07 | 1.0537e+08 | 1.2548e+08 | 8.6167e+07 |
| ugfc | 1.6248e+07 | 1.3679e+07 | 1.7689e+07 | 1.2417e+07 |
| phd | -93.035 | -83.521 | -86.543 | -85.063 |
| phc | -84.074 | -82.789 | -82.933 | -83.578 |
| iavg | -0.00053278 | -0.00072142 | -0.00062719 | -0.00060138 |
| dm_pm_deg | 86.965 | 96.479 | 93.457 | 94.937 |
| cm_pm_deg | 95.926 | 97.211 | 97.067 | 96.422 |
| a0_db | 73.558 | 71.673 | 74.195 | 72.003 |
| ugf_mhz | 99.357 | 105.37 | 125.48 | 86.167 |
| tau_ns | 1.6019 | 1.5104 | 1.2684 | 1.8471 |
| gm_ms | 2.6401 | 2.499 | 2.8488 | 2.2748 |
| noise_gamma_nf | 1.5264 | 1.5898 | 1.6256 | 1.534 |
| idd_ua | 532.78 | 721.42 | 627.19 | 601.38 |
| swing_a0 | 4765.8 | 3834.3 | 5127.6 | 3983.7 |
| swing_pos_v | 0.9306 | 0.5468 | 0.8383 | 0.6809 |
| swing_neg_v | 0.932 | 0.5454 | 0.841 | 0.6755 |
| swing_10pct_v | 0.9306 | 0.5454 | 0.8383 | 0.6755 |

### ota2_loop

- sf_cold: `build/crossings/sf_cold/spec/ota2_loop/sf_cold`, schematic: bias, sc_int2, ota2, summer
- fs_hot: `build/crossings/fs_hot/spec/ota2_loop/fs_hot`, schematic: bias, sc_int2, ota2, summer
- ss_cold_rc: `build/crossings/ss_cold_rc/spec/ota2_loop/ss_cold_rc`, schematic: bias, sc_int2, ota2, summer
- ff_hot_rc: `build/crossings/ff_hot_rc/spec/ota2_loop/ff_hot_rc`, schematic: bias, sc_int2, ota2, summer

| figure | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|
| ugfd | 1.2275e+08 | 1.269e+08 | 1.5075e+08 | 1.0453e+08 |
| ugfc | 1.0694e+07 | 9.4488e+06 | 1.1909e+07 | 8.421e+06 |
| phd | -96.245 | -89.573 | -91.979 | -90.459 |
| phc | -90.884 | -89.684 | -90.015 | -90.235 |
| iavg | -0.00013769 | -0.00018628 | -0.00016195 | -0.00015534 |
| dm_pm_deg | 83.755 | 90.427 | 88.021 | 89.541 |
| cm_pm_deg | 89.115 | 90.316 | 89.985 | 89.765 |
| a0_db | 74.704 | 71.727 | 75.457 | 72.144 |
| ugf_mhz | 122.75 | 126.9 | 150.75 | 104.53 |
| tau_ns | 1.2966 | 1.2541 | 1.0557 | 1.5226 |
| gm_ms | 0.61799 | 0.58364 | 0.66629 | 0.53282 |
| noise_gamma_nf | 1.3449 | 1.384 | 1.4064 | 1.3505 |
| idd_ua | 137.69 | 186.28 | 161.95 | 155.34 |

### comparator

- sf_cold: `build/crossings/sf_cold/spec/comparator/sf_cold`, schematic: levelshift, clkgen, bias, summer, preamp, strongarm; 2 kit cells from the kit's netlist
- fs_hot: `build/crossings/fs_hot/spec/comparator/fs_hot`, schematic: levelshift, clkgen, bias, summer, preamp, strongarm; 2 kit cells from the kit's netlist
- ss_cold_rc: `build/crossings/ss_cold_rc/spec/comparator/ss_cold_rc`, schematic: levelshift, clkgen, bias, summer, preamp, strongarm; 2 kit cells from the kit's netlist
- ff_hot_rc: `build/crossings/ff_hot_rc/spec/comparator/ff_hot_rc`, schematic: levelshift, clkgen, bias, summer, preamp, strongarm; 2 kit cells from the kit's netlist

| figure | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|
| offset_y_mv | 26.416 | 23.193 | 24.463 | 22.119 |
| decision_ns | 2.5814 | 4.9046 | 4.0636 | 4.1818 |
| dac_ns | 3.4789 | 5.4275 | 4.5208 | 4.9975 |
| p2d_ns | 3.3863 | 5.2824 | 4.404 | 4.864 |

### startup

- sf_cold: `build/crossings/sf_cold/spec/startup/sf_cold`, schematic: bias, ota1, ota2
- fs_hot: `build/crossings/fs_hot/spec/startup/fs_hot`, schematic: bias, ota1, ota2
- ss_cold_rc: `build/crossings/ss_cold_rc/spec/startup/ss_cold_rc`, schematic: bias, ota1, ota2
- ff_hot_rc: `build/crossings/ff_hot_rc/spec/startup/ff_hot_rc`, schematic: bias, ota1, ota2

| figure | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|
| ib1_final_ua | 8.3347 | 11.341 | 9.8861 | 9.4315 |
| ib2_final_ua | 8.3347 | 11.341 | 9.8861 | 9.4315 |
| bias_error_pct | 2.0325e-14 | 1.4937e-14 | 4.421e-12 | 0 |
| cpu_seconds | 0.17 | 0.18 | 0.21 | 0.2 |

### wakeup

- sf_cold: `build/crossings/sf_cold/spec/wakeup/sf_cold`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, preamp, strongarm; 4 kit cells from the kit's netlist
- fs_hot: `build/crossings/fs_hot/spec/wakeup/fs_hot`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, preamp, strongarm; 4 kit cells from the kit's netlist
- ss_cold_rc: `build/crossings/ss_cold_rc/spec/wakeup/ss_cold_rc`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, preamp, strongarm; 4 kit cells from the kit's netlist
- ff_hot_rc: `build/crossings/ff_hot_rc/spec/wakeup/ff_hot_rc`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, preamp, strongarm; 4 kit cells from the kit's netlist

| figure | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|
| ready_cycles | none | 16, 16 | 16, 16 | 16, 16 |
| ib1_final_ua | none | 11.341 | 9.8854 | 9.4311 |
| ib2_final_ua | none | 11.341 | 9.8855 | 9.4311 |
| bias_error_pct | none | 0.14374 | 0.09897 | 0.077141 |
| cpu_seconds | none | 0.25 | 0.31 | 0.27 |

### powerdown

- sf_cold: `build/crossings/sf_cold/spec/powerdown/sf_cold`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, preamp, strongarm; 23 kit cells from the kit's netlist
- fs_hot: `build/crossings/fs_hot/spec/powerdown/fs_hot`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, preamp, strongarm; 23 kit cells from the kit's netlist
- ss_cold_rc: `build/crossings/ss_cold_rc/spec/powerdown/ss_cold_rc`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, preamp, strongarm; 23 kit cells from the kit's netlist
- ff_hot_rc: `build/crossings/ff_hot_rc/spec/powerdown/ff_hot_rc`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, preamp, strongarm; 23 kit cells from the kit's netlist

| figure | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|
| ia_a | -3.4068e-09 | -8.0257e-09 | -3.3607e-09 | -1.4602e-08 |
| id_a | -1.4033e-07 | -2.5961e-07 | -1.3845e-07 | -6.041e-07 |
| ipd_a_ua | 0.14374 | 0.26763 | 0.14181 | 0.6187 |
| ia_b | -3.4312e-09 | -8.2448e-09 | -3.4657e-09 | -1.4772e-08 |
| id_b | -3.372e-09 | -8.4799e-08 | -9.3801e-10 | -4.5385e-07 |
| ipd_b_ua | 0.0068032 | 0.093043 | 0.0044037 | 0.46862 |
| ipd_ua | 0.14374 | 0.26763 | 0.14181 | 0.6187 |
| m0p | 4.2724e-06 | 2.0713e-05 | 1.0351e-05 | 1.7429e-05 |
| m0n | 4.0239e-06 | 2.0087e-05 | 9.894e-06 | 1.681e-05 |
| m1p | 4.5056e-06 | 2.0632e-05 | 1.0378e-05 | 1.7385e-05 |
| m1n | 4.4557e-06 | 2.046e-05 | 1.0278e-05 | 1.7221e-05 |
| m2p | 4.3934e-06 | 2.0475e-05 | 1.0274e-05 | 1.7222e-05 |
| m2n | 4.4437e-06 | 2.0658e-05 | 1.0378e-05 | 1.7394e-05 |
| pd_node_dev_mv | 0.0045056 | 0.020713 | 0.010378 | 0.017429 |
| ta1x1 | 5.0287e-08 | 1.0663e-06 | 4.1221e-10 | 3.0951e-06 |
| ta1n1 | 4.9232e-08 | 1.0648e-06 | 3.0427e-12 | 3.0938e-06 |
| ta1x2 | 4.1651e-08 | 2.5213e-07 | 1.2581e-09 | 1.2468e-06 |
| ta1n2 | 3.8572e-08 | 2.4757e-07 | 3.8174e-13 | 1.243e-06 |
| ta1x3 | 4.6764e-07 | 1.1964e-06 | 7.73e-07 | 6.704e-07 |
| ta1n3 | 3.2432e-07 | 7.7364e-07 | 5.4649e-07 | 3.5071e-07 |
| ta1x4 | 4.6767e-07 | 1.1965e-06 | 7.7304e-07 | 6.7043e-07 |
| ta1n4 | 3.2427e-07 | 7.7364e-07 | 5.4649e-07 | 3.5071e-07 |
| ta1x5 | 4.6764e-07 | 1.1964e-06 | 7.73e-07 | 6.704e-07 |
| ta1n5 | 3.2432e-07 | 7.7364e-07 | 5.4649e-07 | 3.5071e-07 |
| tb1x1 | 5.3678e-08 | 1.0749e-06 | 4.2416e-09 | 3.1035e-06 |
| tb1n1 | 5.2591e-08 | 1.0723e-06 | 3.0439e-09 | 3.101e-06 |
| tb1x2 | 4.0374e-08 | 2.5005e-07 | 6.2537e-12 | 1.2453e-06 |
| tb1n2 | 4.0374e-08 | 2.5005e-07 | 6.2134e-12 | 1.2453e-06 |
| tb1x3 | 4.5736e-07 | 1.197e-06 | 7.7049e-07 | 6.7003e-07 |
| tb1n3 | 3.2662e-07 | 7.8118e-07 | 5.4936e-07 | 3.5598e-07 |
| tb1x4 | 4.5926e-07 | 1.1978e-06 | 7.7139e-07 | 6.7079e-07 |
| tb1n4 | 3.2781e-07 | 7.8155e-07 | 5.4982e-07 | 3.5637e-07 |
| tb1x5 | 4.5895e-07 | 1.1978e-06 | 7.7136e-07 | 6.7076e-07 |
| tb1n5 | 3.276e-07 | 7.8154e-07 | 5.498e-07 | 3.5635e-07 |
| pd_tail_dev_mv | 0.00046767 | 0.0011978 | 0.00077304 | 0.0031035 |
| pd_tail_move_mv | 0.0001434 | 0.00042281 | 0.00022655 | 0.00031972 |

### noise

- sf_cold: `build/crossings/sf_cold/spec/noise/sf_cold_temp_85`, integ1 extracted by the project; schematic: bias
- fs_hot: `build/crossings/fs_hot/spec/noise/fs_hot_temp_85`, integ1 extracted by the project; schematic: bias
- ss_cold_rc: `build/crossings/ss_cold_rc/spec/noise/ss_cold_rc_temp_85`, integ1 extracted by the project; schematic: bias
- ff_hot_rc: `build/crossings/ff_hot_rc/spec/noise/ff_hot_rc_temp_85`, integ1 extracted by the project; schematic: bias

| figure | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|
| switch_sim_uv | 5.72 | 6.24 | 6.903 | 5.758 |
| switch_uv | 9.05 | 9.05 | 9.54 | 8.629 |
| ota_uv | 11.943 | 12.056 | 12.885 | 11.297 |
| flicker_uv | 10.575 | 10.612 | 11.151 | 10.055 |
| c1_gain | 0.9997 | 0.9997 | 0.9996 | 0.9998 |
| ota_white_nv_rthz | 4.726 | 5.353 | 5.213 | 5.417 |
| input_noise_uv | 18.341 | 18.436 | 19.529 | 17.412 |
| cpu_seconds | 0.71 | 0.64 | 0.66 | 0.64 |

## Runs that stopped and rows not met

- sf_cold, wakeup: no figure printed (build/crossings/sf_cold/spec/wakeup/sf_cold)
- sf_cold, wakeup: doAnalyses: TRAN:  Timestep too small; time = 6.10956e-08, timestep = 2.5e-21: cause unrecorded. (build/crossings/sf_cold/spec/wakeup/sf_cold)
- sf_cold, row bias_at_ready: not measured
- sf_cold, row ready_delay: not measured

## Findings

**What ran.** The crossings target's command (`signoff sim crossings/column.toml` with the
eight benches, one corner a call, two runs at a time) on the tree of 67dd3fe (ota1's 100 uA
output branch with integ1 redrawn, each comparator a preamplifier with auto-zero ahead of its
StrongARM, and a PD device on each input pair's tail), the four corners at once on an
otherwise idle machine, 04:52 to 05:11 UTC on 2026-12-26; this page was written from the four
corners' folders by the target's last step. integ1 was its extraction with the fingers merged
in every bench that holds it; every other cell was its schematic (the lists under each bench
below).

**One run stopped, on the circuit.** The wake-up bench at sf_cold stopped with 'timestep too
small' 61 ns into its supply ramp, while PD is high, so bias_at_ready and ready_delay have no
value there, as on the tree before the tails' PD devices. In scratch runs of an earlier tree,
pull-ups on the preamplifiers' outputs in PD took it past that point: in PD those outputs and
the preamplifiers' tail nodes are held only by leakage (doc/failures.md, entry 50;
signoff/pending, preamp_pd_outputs). Every other run gave its figures and every other row was
met. The mismatch row (comparator_offset) is left out, as the crossings run one nominal sample.

**Margins.** Settling is at most 19.93 ns (ff_hot_rc) against 30 ns and the 27 ns stretch.
Noise is largest at ss_cold_rc, 19.53 uV at 85 C against 30 (the stretch 20). Power-down
current is largest at ff_hot_rc, 0.62 uA; in PD the sum nodes stay within 0.021 mV of VCM and
the five input-pair tails within 0.0031 mV of their rails. The lowest differential phase
margins are at sf_cold, 87.0 deg (ota1) and 83.8 deg (ota2). ota1's 10 % swing is 0.931,
0.545, 0.838 and 0.676 V at sf_cold, fs_hot, ss_cold_rc and ff_hot_rc, and its noise excess
gamma*n_f 1.526 to 1.626 (signoff/pending, ota1_swing and ota1_noise_excess).

**Comparator timing, the closest margin.** At 1 mV overdrive the outer comparator decides
2.58 ns (sf_cold), 4.90 ns (fs_hot), 4.06 ns (ss_cold_rc) and 4.18 ns (ff_hot_rc) after the CLK
fall, and P2D rises 0.80, 0.38, 0.34 and 0.68 ns later. Before the preamplifier, fs_hot, the
latest, decided 1.0 ns before P2D. The project's DAC-gate slack row (at least 0.3 ns) is
judged by the clkgen bench at the sign-off corners only (0.571 ns at least there, CI of
67dd3fe); at ss_cold_rc and fs_hot the decision's lead over P2D is within 0.1 ns of it. Not
traced: at AVDD = 3.0 V with slow PMOS loads the preamplifier's output level, AVDD - Vsg, is
lowest, and with it the StrongARM's gate drive.

**The outer comparator's systematic offset.** With no mismatch, the comparator of the +0.6 V
threshold trips 22.1 mV (ff_hot_rc) to 26.4 mV (sf_cold) outward of its threshold, referred to
y, against 17.9 to 48.1 mV with the StrongARM alone; the ten mismatch samples at tt have a mean
of 25.6 mV (CI of 67dd3fe). The model's ramp bench puts the thresholds at +-45 mV, three times
the row's bound, in the sign pattern worst in rms (design review R14), which covers this shift.
