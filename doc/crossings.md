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
| noise | at most 30 uV (at temp = 85) | 18.341 uV, met on the schematic | 18.437 uV, met on the schematic | 19.53 uV, met on the schematic | 17.413 uV, met on the schematic |
| settling | at most 30 ns | 15.57 ns, met on the schematic | 18.964 ns, met on the schematic | 15.241 ns, met on the schematic | 19.932 ns, met on the schematic |
| bias_at_ready | at most 1 % | not measured | 0.14281 %, met on the schematic | 0.10026 %, met on the schematic | 0.077793 %, met on the schematic |
| pd_current | at most 1 uA | 0.14795 uA, met on the schematic | 0.2745 uA, met on the schematic | 0.14667 uA, met on the schematic | 0.62381 uA, met on the schematic |
| noise_stretch | at most 20 uV (at temp = 85) | 18.341 uV, met on the schematic (stretch) | 18.437 uV, met on the schematic (stretch) | 19.53 uV, met on the schematic (stretch) | 17.413 uV, met on the schematic (stretch) |
| ready_delay | at least 16 and at most 16 cycles | not measured | 16 cycles, met on the schematic | 16 cycles, met on the schematic | 16 cycles, met on the schematic |
| bias_startup | at most 1 % | 3.6017e-11 %, met on the schematic | 0 %, met on the schematic | 1.7136e-14 %, met on the schematic | 0 %, met on the schematic |
| bias_startup_mismatch | at most 1 % | mismatch row, left out | mismatch row, left out | mismatch row, left out | mismatch row, left out |
| ota1_dm_pm | at least 60 deg | 87.006 deg, met on the schematic | 96.532 deg, met on the schematic | 93.509 deg, met on the schematic | 94.985 deg, met on the schematic |
| ota1_cm_pm | at least 45 deg | 95.577 deg, met on the schematic | 96.877 deg, met on the schematic | 96.715 deg, met on the schematic | 96.101 deg, met on the schematic |
| ota2_dm_pm | at least 60 deg | 83.755 deg, met on the schematic | 90.427 deg, met on the schematic | 88.021 deg, met on the schematic | 89.541 deg, met on the schematic |
| ota2_cm_pm | at least 45 deg | 89.116 deg, met on the schematic | 90.316 deg, met on the schematic | 89.985 deg, met on the schematic | 89.766 deg, met on the schematic |
| pd_nodes_driven | at most 5 mV | 0.0045826 mV, met on the schematic | 0.021068 mV, met on the schematic | 0.010361 mV, met on the schematic | 0.017667 mV, met on the schematic |
| comparator_offset | at most 15 mV | mismatch row, left out | mismatch row, left out | mismatch row, left out | mismatch row, left out |
| settling_stretch | at most 27 ns | 15.57 ns, met on the schematic (stretch) | 18.964 ns, met on the schematic (stretch) | 15.241 ns, met on the schematic (stretch) | 19.932 ns, met on the schematic (stretch) |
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
| settle_ns | 15.57 | 18.964 | 15.241 | 19.932 |
| step_v | 0.39742 | 0.39694 | 0.39674 | 0.39747 |
| final_v | 0.39913 | 0.3991 | 0.39901 | 0.39912 |
| cpu_seconds | 0.22 | 0.31 | 0.29 | 0.29 |

### ota1_loop

- sf_cold: `build/crossings/sf_cold/spec/ota1_loop/sf_cold`, integ1 extracted by the project; schematic: bias, sc_int2, summer
- fs_hot: `build/crossings/fs_hot/spec/ota1_loop/fs_hot`, integ1 extracted by the project; schematic: bias, sc_int2, summer
- ss_cold_rc: `build/crossings/ss_cold_rc/spec/ota1_loop/ss_cold_rc`, integ1 extracted by the project; schematic: bias, sc_int2, summer
- ff_hot_rc: `build/crossings/ff_hot_rc/spec/ota1_loop/ff_hot_rc`, integ1 extracted by the project; schematic: bias, sc_int2, summer

| figure | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|
| ugfd | 9.9456e+07 | 1.0551e+08 | 1.2564e+08 | 8.6264e+07 |
| ugfc | 1.6298e+07 | 1.3724e+07 | 1.7745e+07 | 1.2453e+07 |
| phd | -92.994 | -83.468 | -86.491 | -85.015 |
| phc | -84.423 | -83.123 | -83.285 | -83.899 |
| iavg | -0.00053278 | -0.00072142 | -0.00062719 | -0.00060138 |
| dm_pm_deg | 87.006 | 96.532 | 93.509 | 94.985 |
| cm_pm_deg | 95.577 | 96.877 | 96.715 | 96.101 |
| a0_db | 73.558 | 71.673 | 74.195 | 72.003 |
| ugf_mhz | 99.456 | 105.51 | 125.64 | 86.264 |
| tau_ns | 1.6002 | 1.5085 | 1.2668 | 1.845 |
| gm_ms | 2.64 | 2.499 | 2.8488 | 2.2748 |
| noise_gamma_nf | 1.5263 | 1.5898 | 1.6256 | 1.534 |
| idd_ua | 532.78 | 721.42 | 627.19 | 601.38 |
| swing_a0 | 4765.7 | 3834.2 | 5127.6 | 3983.7 |
| swing_pos_v | 0.9314 | 0.5447 | 0.837 | 0.6782 |
| swing_neg_v | 0.9281 | 0.5453 | 0.8352 | 0.6774 |
| swing_10pct_v | 0.9281 | 0.5447 | 0.8352 | 0.6774 |

### ota2_loop

- sf_cold: `build/crossings/sf_cold/spec/ota2_loop/sf_cold`, schematic: bias, sc_int2, ota2, summer
- fs_hot: `build/crossings/fs_hot/spec/ota2_loop/fs_hot`, schematic: bias, sc_int2, ota2, summer
- ss_cold_rc: `build/crossings/ss_cold_rc/spec/ota2_loop/ss_cold_rc`, schematic: bias, sc_int2, ota2, summer
- ff_hot_rc: `build/crossings/ff_hot_rc/spec/ota2_loop/ff_hot_rc`, schematic: bias, sc_int2, ota2, summer

| figure | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|
| ugfd | 1.2273e+08 | 1.269e+08 | 1.5075e+08 | 1.0453e+08 |
| ugfc | 1.0697e+07 | 9.4515e+06 | 1.1913e+07 | 8.4232e+06 |
| phd | -96.245 | -89.573 | -91.979 | -90.459 |
| phc | -90.884 | -89.684 | -90.015 | -90.234 |
| iavg | -0.00013769 | -0.00018628 | -0.00016195 | -0.00015534 |
| dm_pm_deg | 83.755 | 90.427 | 88.021 | 89.541 |
| cm_pm_deg | 89.116 | 90.316 | 89.985 | 89.766 |
| a0_db | 74.704 | 71.727 | 75.457 | 72.144 |
| ugf_mhz | 122.73 | 126.9 | 150.75 | 104.53 |
| tau_ns | 1.2968 | 1.2541 | 1.0557 | 1.5226 |
| gm_ms | 0.61799 | 0.58364 | 0.66629 | 0.53284 |
| noise_gamma_nf | 1.345 | 1.384 | 1.4064 | 1.3504 |
| idd_ua | 137.69 | 186.28 | 161.95 | 155.34 |

### comparator

- sf_cold: `build/crossings/sf_cold/spec/comparator/sf_cold`, schematic: levelshift, clkgen, bias, summer, preamp, strongarm; 2 kit cells from the kit's netlist
- fs_hot: `build/crossings/fs_hot/spec/comparator/fs_hot`, schematic: levelshift, clkgen, bias, summer, preamp, strongarm; 2 kit cells from the kit's netlist
- ss_cold_rc: `build/crossings/ss_cold_rc/spec/comparator/ss_cold_rc`, schematic: levelshift, clkgen, bias, summer, preamp, strongarm; 2 kit cells from the kit's netlist
- ff_hot_rc: `build/crossings/ff_hot_rc/spec/comparator/ff_hot_rc`, schematic: levelshift, clkgen, bias, summer, preamp, strongarm; 2 kit cells from the kit's netlist

| figure | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|
| offset_y_mv | 26.416 | 23.193 | 24.463 | 22.119 |
| decision_ns | 2.5807 | 4.9024 | 4.063 | 4.1846 |
| dac_ns | 3.4808 | 5.4255 | 4.5228 | 4.9957 |
| p2d_ns | 3.3868 | 5.2817 | 4.4014 | 4.8672 |

### startup

- sf_cold: `build/crossings/sf_cold/spec/startup/sf_cold`, schematic: bias, ota1, ota2
- fs_hot: `build/crossings/fs_hot/spec/startup/fs_hot`, schematic: bias, ota1, ota2
- ss_cold_rc: `build/crossings/ss_cold_rc/spec/startup/ss_cold_rc`, schematic: bias, ota1, ota2
- ff_hot_rc: `build/crossings/ff_hot_rc/spec/startup/ff_hot_rc`, schematic: bias, ota1, ota2

| figure | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|
| ib1_final_ua | 8.3347 | 11.341 | 9.8861 | 9.4315 |
| ib2_final_ua | 8.3347 | 11.341 | 9.8861 | 9.4315 |
| bias_error_pct | 3.6017e-11 | 0 | 1.7136e-14 | 0 |
| cpu_seconds | 0.2 | 0.23 | 0.27 | 0.22 |

### wakeup

- sf_cold: `build/crossings/sf_cold/spec/wakeup/sf_cold`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, preamp, strongarm; 4 kit cells from the kit's netlist
- fs_hot: `build/crossings/fs_hot/spec/wakeup/fs_hot`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, preamp, strongarm; 4 kit cells from the kit's netlist
- ss_cold_rc: `build/crossings/ss_cold_rc/spec/wakeup/ss_cold_rc`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, preamp, strongarm; 4 kit cells from the kit's netlist
- ff_hot_rc: `build/crossings/ff_hot_rc/spec/wakeup/ff_hot_rc`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, preamp, strongarm; 4 kit cells from the kit's netlist

| figure | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|
| ready_cycles | none | 16, 16 | 16, 16 | 16, 16 |
| ib1_final_ua | none | 11.341 | 9.8854 | 9.4311 |
| ib2_final_ua | none | 11.341 | 9.8854 | 9.4311 |
| bias_error_pct | none | 0.14281 | 0.10026 | 0.077793 |
| cpu_seconds | none | 0.38 | 0.45 | 0.35 |

### powerdown

- sf_cold: `build/crossings/sf_cold/spec/powerdown/sf_cold`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, preamp, strongarm; 23 kit cells from the kit's netlist
- fs_hot: `build/crossings/fs_hot/spec/powerdown/fs_hot`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, preamp, strongarm; 23 kit cells from the kit's netlist
- ss_cold_rc: `build/crossings/ss_cold_rc/spec/powerdown/ss_cold_rc`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, preamp, strongarm; 23 kit cells from the kit's netlist
- ff_hot_rc: `build/crossings/ff_hot_rc/spec/powerdown/ff_hot_rc`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, preamp, strongarm; 23 kit cells from the kit's netlist

| figure | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|
| ia_a | -7.6128e-09 | -1.4892e-08 | -8.224e-09 | -1.9712e-08 |
| id_a | -1.4033e-07 | -2.5961e-07 | -1.3845e-07 | -6.041e-07 |
| ipd_a_ua | 0.14795 | 0.2745 | 0.14667 | 0.62381 |
| ia_b | -7.6979e-09 | -1.5215e-08 | -8.3964e-09 | -2.0003e-08 |
| id_b | -3.3724e-09 | -8.4798e-08 | -9.3607e-10 | -4.5385e-07 |
| ipd_b_ua | 0.01107 | 0.10001 | 0.0093325 | 0.47385 |
| ipd_ua | 0.14795 | 0.2745 | 0.14667 | 0.62381 |
| m0p | 4.3886e-06 | 2.1068e-05 | 1.0361e-05 | 1.7667e-05 |
| m0n | 4.2192e-06 | 2.0473e-05 | 1.0025e-05 | 1.7109e-05 |
| m1p | 4.5826e-06 | 2.0686e-05 | 1.0221e-05 | 1.7383e-05 |
| m1n | 4.5325e-06 | 2.048e-05 | 1.011e-05 | 1.7203e-05 |
| m2p | 4.4737e-06 | 2.0499e-05 | 1.011e-05 | 1.7207e-05 |
| m2n | 4.5231e-06 | 2.0715e-05 | 1.0223e-05 | 1.7394e-05 |
| pd_node_dev_mv | 0.0045826 | 0.021068 | 0.010361 | 0.017667 |

### noise

- sf_cold: `build/crossings/sf_cold/spec/noise/sf_cold_temp_85`, integ1 extracted by the project; schematic: bias
- fs_hot: `build/crossings/fs_hot/spec/noise/fs_hot_temp_85`, integ1 extracted by the project; schematic: bias
- ss_cold_rc: `build/crossings/ss_cold_rc/spec/noise/ss_cold_rc_temp_85`, integ1 extracted by the project; schematic: bias
- ff_hot_rc: `build/crossings/ff_hot_rc/spec/noise/ff_hot_rc_temp_85`, integ1 extracted by the project; schematic: bias

| figure | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|
| switch_sim_uv | 5.721 | 6.241 | 6.903 | 5.758 |
| switch_uv | 9.05 | 9.05 | 9.54 | 8.629 |
| ota_uv | 11.944 | 12.058 | 12.886 | 11.298 |
| flicker_uv | 10.575 | 10.612 | 11.151 | 10.055 |
| c1_gain | 0.9997 | 0.9997 | 0.9996 | 0.9998 |
| ota_white_nv_rthz | 4.726 | 5.353 | 5.213 | 5.417 |
| input_noise_uv | 18.341 | 18.437 | 19.53 | 17.413 |
| cpu_seconds | 0.58 | 0.68 | 0.73 | 1.02 |

## Runs that stopped and rows not met

- sf_cold, wakeup: no figure printed (build/crossings/sf_cold/spec/wakeup/sf_cold)
- sf_cold, wakeup: doAnalyses: TRAN:  Timestep too small; time = 6.10976e-08, timestep = 2.5e-21: cause unrecorded. (build/crossings/sf_cold/spec/wakeup/sf_cold)
- sf_cold, row bias_at_ready: not measured
- sf_cold, row ready_delay: not measured

## Findings

**What ran.** `make crossings CROSSINGS_JOBS=3` on the tree of 69eb76e (the margins: ota1's
100 uA output branch with integ1 redrawn, and each comparator a preamplifier with auto-zero
ahead of its StrongARM), at the lowest priority beside a CI run: it gave sf_cold whole, but
its wakeup run at fs_hot ran out of signoff's 45-minute budget while starved by the CI and was
stopped, and the target was stopped during ss_cold_rc. fs_hot, ss_cold_rc and ff_hot_rc were
then run again by the target's own command (`signoff sim crossings/column.toml` with the eight
benches, one corner a call, three runs at a time: ff_hot_rc from the CI's last minutes at low
priority, fs_hot and ss_cold_rc after it on an otherwise idle machine), and
this page was written from the four corners' folders by the target's last step. integ1 was its
extraction with the fingers merged in every bench that holds it; every other cell was its
schematic (the lists under each bench below).

**One run stopped, on the circuit.** The wake-up bench at sf_cold stopped with 'timestep too
small' 61 ns into its supply ramp, while PD is high, so bias_at_ready and ready_delay have no
value there. The tree before the margins and this tree with pull-ups on the preamplifiers'
outputs in PD went past that point in scratch runs: in PD those outputs and the preamplifiers'
tail nodes are held only by leakage (doc/failures.md, entry 50; signoff/pending,
preamp_pd_outputs). Every other run gave its figures and every other row was met. The mismatch
row (comparator_offset) is left out, as the crossings run one nominal sample.

**Margins.** Settling is at most 19.93 ns (ff_hot_rc) against 30 ns and the 27 ns stretch
(26.50 ns there before ota1's output branch grew). Noise is largest at ss_cold_rc, 19.53 uV at
85 C against 30 (the stretch 20). Power-down current is largest at ff_hot_rc, 0.62 uA, and the
sum nodes stay within 0.021 mV of VCM in PD. The lowest differential phase margins are at
sf_cold, 87.0 deg (ota1) and 83.8 deg (ota2). ota1's 10 % swing is 0.928, 0.545, 0.835 and
0.677 V at sf_cold, fs_hot, ss_cold_rc and ff_hot_rc, and its noise excess gamma*n_f 1.526 to
1.626 (signoff/pending, ota1_swing and ota1_noise_excess).

**Comparator timing, the closest margin.** At 1 mV overdrive the outer comparator decides
2.58 ns (sf_cold), 4.90 ns (fs_hot), 4.06 ns (ss_cold_rc) and 4.18 ns (ff_hot_rc) after the CLK
fall, and P2D rises 0.81, 0.38, 0.34 and 0.68 ns later. Before the preamplifier, fs_hot, the
latest, decided 1.0 ns before P2D. The project's DAC-gate slack row (at least 0.3 ns) is
judged by the clkgen bench at the sign-off corners only (0.571 ns at least there, CI of
a71cf28); at ss_cold_rc and fs_hot the decision's lead over P2D is within 0.1 ns of it. Not
traced: at AVDD = 3.0 V with slow PMOS loads the preamplifier's output level, AVDD - Vsg, is
lowest, and with it the StrongARM's gate drive.

**The outer comparator's systematic offset.** With no mismatch, the comparator of the +0.6 V
threshold trips 22.1 mV (ff_hot_rc) to 26.4 mV (sf_cold) outward of its threshold, referred to
y, against 17.9 to 48.1 mV with the StrongARM alone; the ten mismatch samples at tt have a mean
of 24.2 mV (CI of a71cf28). The model's ramp bench puts the thresholds at +-45 mV, three times
the row's bound, in the worst sign pattern (design review R14), which covers this shift.
