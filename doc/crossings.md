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
| noise | at most 30 uV (at temp = 85) | 17.239 uV, met on the schematic | 17.755 uV, met on the schematic | 18.836 uV, met on the schematic | 16.752 uV, met on the schematic |
| settling | at most 30 ns | 21.481 ns, met on the schematic | 22.195 ns, met on the schematic | 19.607 ns, met on the schematic | 26.395 ns, met on the schematic |
| bias_at_ready | at most 1 % | 2.4854e-05 %, met on the schematic | 0.00010433 %, met on the schematic | not measured | 0.00015067 %, met on the schematic |
| pd_current | at most 1 uA | 0.14366 uA, met on the schematic | 0.24408 uA, met on the schematic | 0.13925 uA, met on the schematic | 0.49658 uA, met on the schematic |
| noise_stretch | at most 20 uV (at temp = 85) | 17.239 uV, met on the schematic (stretch) | 17.755 uV, met on the schematic (stretch) | 18.836 uV, met on the schematic (stretch) | 16.752 uV, met on the schematic (stretch) |
| ready_delay | at least 16 and at most 16 cycles | 16 cycles, met on the schematic | 16 cycles, met on the schematic | not measured | 16 cycles, met on the schematic |
| bias_startup | at most 1 % | 2.0325e-14 %, met on the schematic | 0 %, met on the schematic | 0 %, met on the schematic | 1.7962e-14 %, met on the schematic |
| bias_startup_mismatch | at most 1 % | mismatch row, left out | mismatch row, left out | mismatch row, left out | mismatch row, left out |
| ota1_dm_pm | at least 60 deg | 82.389 deg, met on the schematic | 90.997 deg, met on the schematic | 87.719 deg, met on the schematic | 89.987 deg, met on the schematic |
| ota1_cm_pm | at least 45 deg | 94.787 deg, met on the schematic | 96.04 deg, met on the schematic | 95.84 deg, met on the schematic | 95.312 deg, met on the schematic |
| ota2_dm_pm | at least 60 deg | 83.749 deg, met on the schematic | 90.439 deg, met on the schematic | 88.026 deg, met on the schematic | 89.553 deg, met on the schematic |
| ota2_cm_pm | at least 45 deg | 89.126 deg, met on the schematic | 90.327 deg, met on the schematic | 89.998 deg, met on the schematic | 89.776 deg, met on the schematic |
| pd_nodes_driven | at most 5 mV | 0.00079018 mV, met on the schematic | 0.0032168 mV, met on the schematic | 0.0013422 mV, met on the schematic | 0.0028616 mV, met on the schematic |
| comparator_offset | at most 15 mV | mismatch row, left out | mismatch row, left out | mismatch row, left out | mismatch row, left out |

## Figures

Every figure that each bench printed, one nominal run a corner.

### settle

- sf_cold: `build/crossings/sf_cold/spec/settle/sf_cold`, integ1 extracted by Magic; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, strongarm; 2 kit cells from the kit's netlist
- fs_hot: `build/crossings/fs_hot/spec/settle/fs_hot`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, strongarm; 2 kit cells from the kit's netlist
- ss_cold_rc: `build/crossings/ss_cold_rc/spec/settle/ss_cold_rc`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, strongarm; 2 kit cells from the kit's netlist
- ff_hot_rc: `build/crossings/ff_hot_rc/spec/settle/ff_hot_rc`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, strongarm; 2 kit cells from the kit's netlist

| figure | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|
| settle_ns | 21.481 | 22.195 | 19.607 | 26.395 |
| step_v | 0.39764 | 0.39684 | 0.39647 | 0.39735 |
| final_v | 0.39904 | 0.39874 | 0.39823 | 0.39892 |

### ota1_loop

- sf_cold: `build/crossings/sf_cold/spec/ota1_loop/sf_cold`, integ1 extracted by Magic; schematic: bias, sc_int2, summer
- fs_hot: `build/crossings/fs_hot/spec/ota1_loop/fs_hot`, integ1 extracted by the project; schematic: bias, sc_int2, summer
- ss_cold_rc: `build/crossings/ss_cold_rc/spec/ota1_loop/ss_cold_rc`, integ1 extracted by the project; schematic: bias, sc_int2, summer
- ff_hot_rc: `build/crossings/ff_hot_rc/spec/ota1_loop/ff_hot_rc`, integ1 extracted by the project; schematic: bias, sc_int2, summer

| figure | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|
| ugfd | 9.4235e+07 | 9.7994e+07 | 1.1686e+08 | 8.0847e+07 |
| ugfc | 1.4485e+07 | 1.2197e+07 | 1.5855e+07 | 1.1e+07 |
| phd | -97.611 | -89.003 | -92.281 | -90.013 |
| phc | -85.213 | -83.96 | -84.16 | -84.688 |
| iavg | -0.00046686 | -0.00063145 | -0.00054911 | -0.00052653 |
| dm_pm_deg | 82.389 | 90.997 | 87.719 | 89.987 |
| cm_pm_deg | 94.787 | 96.04 | 95.84 | 95.312 |
| a0_db | 73.782 | 71.843 | 74.458 | 72.183 |
| ugf_mhz | 94.235 | 97.994 | 116.86 | 80.847 |
| tau_ns | 1.6889 | 1.6241 | 1.3619 | 1.9686 |
| gm_ms | 2.568 | 2.4289 | 2.7807 | 2.2081 |
| noise_gamma_nf | 1.1834 | 1.3939 | 1.4288 | 1.3404 |
| idd_ua | 466.86 | 631.45 | 549.11 | 526.53 |

### ota2_loop

- sf_cold: `build/crossings/sf_cold/spec/ota2_loop/sf_cold`, schematic: bias, sc_int2, ota2, summer
- fs_hot: `build/crossings/fs_hot/spec/ota2_loop/fs_hot`, schematic: bias, sc_int2, ota2, summer
- ss_cold_rc: `build/crossings/ss_cold_rc/spec/ota2_loop/ss_cold_rc`, schematic: bias, sc_int2, ota2, summer
- ff_hot_rc: `build/crossings/ff_hot_rc/spec/ota2_loop/ff_hot_rc`, schematic: bias, sc_int2, ota2, summer

| figure | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|
| ugfd | 1.2307e+08 | 1.2734e+08 | 1.5129e+08 | 1.0482e+08 |
| ugfc | 1.0729e+07 | 9.4799e+06 | 1.1952e+07 | 8.4469e+06 |
| phd | -96.251 | -89.561 | -91.974 | -90.447 |
| phc | -90.874 | -89.673 | -90.002 | -90.224 |
| iavg | -0.00013769 | -0.00018628 | -0.00016195 | -0.00015534 |
| dm_pm_deg | 83.749 | 90.439 | 88.026 | 89.553 |
| cm_pm_deg | 89.126 | 90.327 | 89.998 | 89.776 |
| a0_db | 74.704 | 71.727 | 75.457 | 72.144 |
| ugf_mhz | 123.07 | 127.34 | 151.29 | 104.82 |
| tau_ns | 1.2932 | 1.2498 | 1.052 | 1.5184 |
| gm_ms | 0.61797 | 0.58364 | 0.66629 | 0.53282 |
| noise_gamma_nf | 1.345 | 1.384 | 1.4064 | 1.3505 |
| idd_ua | 137.69 | 186.28 | 161.95 | 155.34 |

### comparator

- sf_cold: `build/crossings/sf_cold/spec/comparator/sf_cold`, schematic: levelshift, clkgen, summer, strongarm; 2 kit cells from the kit's netlist
- fs_hot: `build/crossings/fs_hot/spec/comparator/fs_hot`, schematic: levelshift, clkgen, summer, strongarm; 2 kit cells from the kit's netlist
- ss_cold_rc: `build/crossings/ss_cold_rc/spec/comparator/ss_cold_rc`, schematic: levelshift, clkgen, summer, strongarm; 2 kit cells from the kit's netlist
- ff_hot_rc: `build/crossings/ff_hot_rc/spec/comparator/ff_hot_rc`, schematic: levelshift, clkgen, summer, strongarm; 2 kit cells from the kit's netlist

| figure | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|
| offset_y_mv | 115.87 | nan | nan | nan |
| decision_ns | 1.82 | nan | nan | nan |
| dac_ns | 3.3712 | nan | nan | nan |
| p2d_ns | 3.2825 | nan | nan | nan |

### startup

- sf_cold: `build/crossings/sf_cold/spec/startup/sf_cold`, schematic: bias, ota1, ota2
- fs_hot: `build/crossings/fs_hot/spec/startup/fs_hot`, schematic: bias, ota1, ota2
- ss_cold_rc: `build/crossings/ss_cold_rc/spec/startup/ss_cold_rc`, schematic: bias, ota1, ota2
- ff_hot_rc: `build/crossings/ff_hot_rc/spec/startup/ff_hot_rc`, schematic: bias, ota1, ota2

| figure | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|
| ib1_final_ua | 8.3347 | 11.341 | 9.8861 | 9.4315 |
| ib2_final_ua | 8.3347 | 11.341 | 9.8861 | 9.4315 |
| bias_error_pct | 2.0325e-14 | 0 | 0 | 1.7962e-14 |

### wakeup

- sf_cold: `build/crossings/sf_cold/spec/wakeup/sf_cold`, integ1 extracted by Magic; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, strongarm; 20 kit cells from the kit's netlist
- fs_hot: `build/crossings/fs_hot/spec/wakeup/fs_hot`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, strongarm; 20 kit cells from the kit's netlist
- ss_cold_rc: `build/crossings/ss_cold_rc/spec/wakeup/ss_cold_rc`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, strongarm; 20 kit cells from the kit's netlist
- ff_hot_rc: `build/crossings/ff_hot_rc/spec/wakeup/ff_hot_rc`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, strongarm; 20 kit cells from the kit's netlist

| figure | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|
| iseq | 3.0953e-06 | 4.3173e-06 | none | 3.8462e-06 |
| seq_power_uw | 3.3429 | 5.6988 | none | 4.1539 |
| ready_cycles | 16, 16 | 16, 16 | none | 16, 16 |
| ib1_final_ua | 8.3347 | 11.341 | none | 9.4315 |
| ib2_final_ua | 8.3347 | 11.341 | none | 9.4315 |
| bias_error_pct | 2.4854e-05 | 0.00010433 | none | 0.00015067 |

### powerdown

- sf_cold: `build/crossings/sf_cold/spec/powerdown/sf_cold`, integ1 extracted by Magic; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, strongarm; 20 kit cells from the kit's netlist
- fs_hot: `build/crossings/fs_hot/spec/powerdown/fs_hot`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, strongarm; 20 kit cells from the kit's netlist
- ss_cold_rc: `build/crossings/ss_cold_rc/spec/powerdown/ss_cold_rc`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, strongarm; 20 kit cells from the kit's netlist
- ff_hot_rc: `build/crossings/ff_hot_rc/spec/powerdown/ff_hot_rc`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, strongarm; 20 kit cells from the kit's netlist

| figure | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|
| ia_a | -4.2908e-09 | -9.003e-09 | -4.7429e-09 | -1.2527e-08 |
| id_a | -1.3937e-07 | -2.3508e-07 | -1.345e-07 | -4.8405e-07 |
| ipd_a_ua | 0.14366 | 0.24408 | 0.13925 | 0.49658 |
| ia_b | -4.2771e-09 | -8.9924e-09 | -4.7315e-09 | -1.2532e-08 |
| id_b | -2.5479e-09 | -6.2415e-08 | -7.1283e-10 | -3.3832e-07 |
| ipd_b_ua | 0.006825 | 0.071407 | 0.0054444 | 0.35085 |
| ipd_ua | 0.14366 | 0.24408 | 0.13925 | 0.49658 |
| m0p | 2.1407e-07 | 1.8997e-06 | 3.5025e-07 | 1.6915e-06 |
| m0n | 2.1407e-07 | 1.8997e-06 | 3.5024e-07 | 1.6915e-06 |
| m1p | 7.6687e-07 | 3.1492e-06 | 1.2876e-06 | 2.805e-06 |
| m1n | 7.6687e-07 | 3.1492e-06 | 1.2875e-06 | 2.805e-06 |
| m2p | 7.9018e-07 | 3.2168e-06 | 1.3422e-06 | 2.8616e-06 |
| m2n | 7.9018e-07 | 3.2168e-06 | 1.3422e-06 | 2.8616e-06 |
| pd_node_dev_mv | 0.00079018 | 0.0032168 | 0.0013422 | 0.0028616 |

### noise

- sf_cold: `build/crossings/sf_cold/spec/noise/sf_cold_temp_85`, integ1 extracted by Magic; schematic: bias
- fs_hot: `build/crossings/fs_hot/spec/noise/fs_hot_temp_85`, integ1 extracted by the project; schematic: bias
- ss_cold_rc: `build/crossings/ss_cold_rc/spec/noise/ss_cold_rc_temp_85`, integ1 extracted by the project; schematic: bias
- ff_hot_rc: `build/crossings/ff_hot_rc/spec/noise/ff_hot_rc_temp_85`, integ1 extracted by the project; schematic: bias

| figure | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|
| switch_sim_uv | 5.716 | 6.241 | 6.903 | 5.758 |
| switch_uv | 9.05 | 9.05 | 9.54 | 8.629 |
| ota_uv | 10.678 | 11.405 | 12.229 | 10.657 |
| flicker_uv | 10.063 | 10.161 | 10.688 | 9.622 |
| c1_gain | 0.9997 | 0.9998 | 0.9997 | 0.9998 |
| ota_white_nv_rthz | 4.206 | 5.132 | 5.022 | 5.178 |
| input_noise_uv | 17.239 | 17.755 | 18.836 | 16.752 |

## Runs that stopped and rows not met

- fs_hot, comparator: no value for offset_y_mv, decision_ns, dac_ns, p2d_ns (build/crossings/fs_hot/spec/comparator/fs_hot)
- fs_hot, comparator: ERROR: the search did not bracket the trip point, or a decision at 1 mV failed (build/crossings/fs_hot/spec/comparator/fs_hot)
- ss_cold_rc, comparator: no value for offset_y_mv, decision_ns, dac_ns, p2d_ns (build/crossings/ss_cold_rc/spec/comparator/ss_cold_rc)
- ss_cold_rc, comparator: ERROR: the search did not bracket the trip point, or a decision at 1 mV failed (build/crossings/ss_cold_rc/spec/comparator/ss_cold_rc)
- ss_cold_rc, wakeup: no figure printed (build/crossings/ss_cold_rc/spec/wakeup/ss_cold_rc)
- ss_cold_rc, wakeup: doAnalyses: TRAN:  Timestep too small; time = 4.07254e-06, timestep = 6.25e-21: trouble with node "xbclk.net1" (build/crossings/ss_cold_rc/spec/wakeup/ss_cold_rc)
- ss_cold_rc, row bias_at_ready: not measured
- ss_cold_rc, row ready_delay: not measured
- ff_hot_rc, comparator: no value for offset_y_mv, decision_ns, dac_ns, p2d_ns (build/crossings/ff_hot_rc/spec/comparator/ff_hot_rc)
- ff_hot_rc, comparator: ERROR: the search did not bracket the trip point, or a decision at 1 mV failed (build/crossings/ff_hot_rc/spec/comparator/ff_hot_rc)

## Findings

**These runs predate the final quantizer and benches.** They were made on the tree before
071c027: the summer's far plates shared by the three comparators, the comparators reset at the
CLK rise, and the wake-up and power-down benches with their earlier drivers. They were not run
again on this tree (signoff/pending, crossings_rerun); the comparator finding below was traced
since, on the sign-off corners (doc/failures.md, entries 20 and 21).

Every binding row that gave a value was met at the four crossings, on the schematic. Two benches
did not give all their figures: the comparator bench found the outer comparator's trip point far
from its threshold, and the wake-up bench stopped in its own clock driver once. The runs at
sf_cold simulated integ1 from Magic's own extraction and those at the other three corners from
its extraction with the fingers merged, since the configuration changed between these runs;
every other cell was its schematic.

**The outer comparator trips far above its threshold.** With no mismatch, the comparator of the
+0.6 V threshold trips at y = 0.716 V at sf_cold. At fs_hot, ss_cold_rc and ff_hot_rc its driver
node stays low through the whole bisection, up to the top of the bench's window (threshold + 0.2
V), so the bench prints nan. The same nominal run at the sign-off corners trips at 0.765 V at tt
and misses the window at ss_hot too (scratch runs, not kept), so the offset of 0.12 to more than
0.2 V referred to y is not special to the crossings. Its cause lies in the quantizer (summer and
StrongARM) or in its bench, and is not traced here.

**The wake-up bench stops in its own clock driver at ss_cold_rc.** ngspice stopped with
'timestep too small' at 4.07 us, at the rising CLK edge 52, on node xbclk.net1: the inside of
the bench's kit buffer that drives CLK, not a node of the macro. The first READY had risen at
edge 18, 16 edges after PD fell. Two changes to a copy of that run each went through to the end
(scratch runs, not kept, post script run by hand: 16 and 16 cycles, bias error 8.2e-5 %): 2 ns
edges in place of 1 ns on the CLK source ahead of the buffer (156,737 Newton iterations), or a 2
ns step limit on the transient (153,731). Neither was tried at the other corners.

**Margins.** The smallest is settling at ff_hot_rc, 26.4 ns against 30 ns, slower than the 21.9
ns at ss_hot in the README's table (schematic). ota1's loop in its phi2 network crosses unity at
80.8 MHz there (tau 1.97 ns), against 89.5 MHz at ss_hot on the same extraction. Power-down
current is largest at ff_hot_rc among the crossings, 0.50 uA, almost all of it the logic's
leakage from DVDD. The differential phase margins are 82.4 deg (ota1) and 83.7 deg (ota2) at
sf_cold, the lowest of the crossings.
