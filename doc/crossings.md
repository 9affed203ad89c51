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
| noise | at most 30 uV (at temp = 85) | 17.635 uV, met on the schematic | 17.755 uV, met on the schematic | 18.836 uV, met on the schematic | 16.752 uV, met on the schematic |
| settling | at most 30 ns | 21.562 ns, met on the schematic | 22.39 ns, met on the schematic | 19.797 ns, met on the schematic | 26.551 ns, met on the schematic |
| bias_at_ready | at most 1 % | 0.036863 %, met on the schematic | 0.0056223 %, met on the schematic | 0.0050379 %, met on the schematic | 0.0076421 %, met on the schematic |
| pd_current | at most 1 uA | not measured | 0.24521 uA, met on the schematic | not measured | 0.49793 uA, met on the schematic |
| noise_stretch | at most 20 uV (at temp = 85) | 17.635 uV, met on the schematic (stretch) | 17.755 uV, met on the schematic (stretch) | 18.836 uV, met on the schematic (stretch) | 16.752 uV, met on the schematic (stretch) |
| ready_delay | at least 16 and at most 16 cycles | 16 cycles, met on the schematic | 16 cycles, met on the schematic | 16 cycles, met on the schematic | 16 cycles, met on the schematic |
| bias_startup | at most 1 % | 2.0325e-14 %, met on the schematic | 0 %, met on the schematic | 0 %, met on the schematic | 1.7962e-14 %, met on the schematic |
| bias_startup_mismatch | at most 1 % | mismatch row, left out | mismatch row, left out | mismatch row, left out | mismatch row, left out |
| ota1_dm_pm | at least 60 deg | 82.23 deg, met on the schematic | 90.993 deg, met on the schematic | 87.717 deg, met on the schematic | 89.984 deg, met on the schematic |
| ota1_cm_pm | at least 45 deg | 94.802 deg, met on the schematic | 96.038 deg, met on the schematic | 95.838 deg, met on the schematic | 95.31 deg, met on the schematic |
| ota2_dm_pm | at least 60 deg | 83.756 deg, met on the schematic | 90.426 deg, met on the schematic | 88.021 deg, met on the schematic | 89.54 deg, met on the schematic |
| ota2_cm_pm | at least 45 deg | 89.115 deg, met on the schematic | 90.315 deg, met on the schematic | 89.983 deg, met on the schematic | 89.765 deg, met on the schematic |
| pd_nodes_driven | at most 5 mV | not measured | 0.006553 mV, met on the schematic | not measured | 0.0056907 mV, met on the schematic |
| comparator_offset | at most 15 mV | mismatch row, left out | mismatch row, left out | mismatch row, left out | mismatch row, left out |

## Figures

Every figure that each bench printed, one nominal run a corner.

### settle

- sf_cold: `build/crossings/sf_cold/spec/settle/sf_cold`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, strongarm; 2 kit cells from the kit's netlist
- fs_hot: `build/crossings/fs_hot/spec/settle/fs_hot`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, strongarm; 2 kit cells from the kit's netlist
- ss_cold_rc: `build/crossings/ss_cold_rc/spec/settle/ss_cold_rc`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, strongarm; 2 kit cells from the kit's netlist
- ff_hot_rc: `build/crossings/ff_hot_rc/spec/settle/ff_hot_rc`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, strongarm; 2 kit cells from the kit's netlist

| figure | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|
| settle_ns | 21.562 | 22.39 | 19.797 | 26.551 |
| step_v | 0.39799 | 0.39661 | 0.39617 | 0.3974 |
| final_v | 0.39947 | 0.39917 | 0.39854 | 0.39947 |

### ota1_loop

- sf_cold: `build/crossings/sf_cold/spec/ota1_loop/sf_cold`, integ1 extracted by the project; schematic: bias, sc_int2, summer
- fs_hot: `build/crossings/fs_hot/spec/ota1_loop/fs_hot`, integ1 extracted by the project; schematic: bias, sc_int2, summer
- ss_cold_rc: `build/crossings/ss_cold_rc/spec/ota1_loop/ss_cold_rc`, integ1 extracted by the project; schematic: bias, sc_int2, summer
- ff_hot_rc: `build/crossings/ff_hot_rc/spec/ota1_loop/ff_hot_rc`, integ1 extracted by the project; schematic: bias, sc_int2, summer

| figure | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|
| ugfd | 9.389e+07 | 9.7902e+07 | 1.1675e+08 | 8.0781e+07 |
| ugfc | 1.4463e+07 | 1.2187e+07 | 1.584e+07 | 1.0992e+07 |
| phd | -97.77 | -89.007 | -92.283 | -90.016 |
| phc | -85.198 | -83.962 | -84.162 | -84.69 |
| iavg | -0.00046686 | -0.00063145 | -0.00054911 | -0.00052653 |
| dm_pm_deg | 82.23 | 90.993 | 87.717 | 89.984 |
| cm_pm_deg | 94.802 | 96.038 | 95.838 | 95.31 |
| a0_db | 73.78 | 71.843 | 74.458 | 72.183 |
| ugf_mhz | 93.889 | 97.902 | 116.75 | 80.781 |
| tau_ns | 1.6951 | 1.6257 | 1.3632 | 1.9702 |
| gm_ms | 2.568 | 2.4289 | 2.7807 | 2.2081 |
| noise_gamma_nf | 1.3326 | 1.3939 | 1.4288 | 1.3404 |
| idd_ua | 466.86 | 631.45 | 549.11 | 526.53 |

### ota2_loop

- sf_cold: `build/crossings/sf_cold/spec/ota2_loop/sf_cold`, schematic: bias, sc_int2, ota2, summer
- fs_hot: `build/crossings/fs_hot/spec/ota2_loop/fs_hot`, schematic: bias, sc_int2, ota2, summer
- ss_cold_rc: `build/crossings/ss_cold_rc/spec/ota2_loop/ss_cold_rc`, schematic: bias, sc_int2, ota2, summer
- ff_hot_rc: `build/crossings/ff_hot_rc/spec/ota2_loop/ff_hot_rc`, schematic: bias, sc_int2, ota2, summer

| figure | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|
| ugfd | 1.2271e+08 | 1.2684e+08 | 1.5067e+08 | 1.045e+08 |
| ugfc | 1.0695e+07 | 9.4475e+06 | 1.1907e+07 | 8.4212e+06 |
| phd | -96.244 | -89.574 | -91.979 | -90.46 |
| phc | -90.885 | -89.685 | -90.017 | -90.235 |
| iavg | -0.00013769 | -0.00018628 | -0.00016195 | -0.00015534 |
| dm_pm_deg | 83.756 | 90.426 | 88.021 | 89.54 |
| cm_pm_deg | 89.115 | 90.315 | 89.983 | 89.765 |
| a0_db | 74.704 | 71.727 | 75.457 | 72.144 |
| ugf_mhz | 122.71 | 126.84 | 150.67 | 104.5 |
| tau_ns | 1.297 | 1.2548 | 1.0563 | 1.523 |
| gm_ms | 0.61799 | 0.58364 | 0.66626 | 0.53282 |
| noise_gamma_nf | 1.3449 | 1.384 | 1.4064 | 1.3505 |
| idd_ua | 137.69 | 186.28 | 161.95 | 155.34 |

### comparator

- sf_cold: `build/crossings/sf_cold/spec/comparator/sf_cold`, schematic: levelshift, clkgen, summer, strongarm; 2 kit cells from the kit's netlist
- fs_hot: `build/crossings/fs_hot/spec/comparator/fs_hot`, schematic: levelshift, clkgen, summer, strongarm; 2 kit cells from the kit's netlist
- ss_cold_rc: `build/crossings/ss_cold_rc/spec/comparator/ss_cold_rc`, schematic: levelshift, clkgen, summer, strongarm; 2 kit cells from the kit's netlist
- ff_hot_rc: `build/crossings/ff_hot_rc/spec/comparator/ff_hot_rc`, schematic: levelshift, clkgen, summer, strongarm; 2 kit cells from the kit's netlist

| figure | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|
| offset_y_mv | 28.857 | 23.779 | 53.076 | 13.721 |
| decision_ns | 2.2227 | 3.1152 | 2.7046 | 2.867 |
| dac_ns | 3.4601 | 5.3929 | 4.493 | 4.972 |
| p2d_ns | 3.3653 | 5.2471 | 4.3742 | 4.8355 |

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

- sf_cold: `build/crossings/sf_cold/spec/wakeup/sf_cold`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, strongarm; 4 kit cells from the kit's netlist
- fs_hot: `build/crossings/fs_hot/spec/wakeup/fs_hot`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, strongarm; 4 kit cells from the kit's netlist
- ss_cold_rc: `build/crossings/ss_cold_rc/spec/wakeup/ss_cold_rc`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, strongarm; 4 kit cells from the kit's netlist
- ff_hot_rc: `build/crossings/ff_hot_rc/spec/wakeup/ff_hot_rc`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, strongarm; 4 kit cells from the kit's netlist

| figure | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|
| ready_cycles | 16, 16 | 16, 16 | 16, 16 | 16, 16 |
| ib1_final_ua | 8.3347 | 11.341 | 9.8861 | 9.4315 |
| ib2_final_ua | 8.3347 | 11.341 | 9.8861 | 9.4315 |
| bias_error_pct | 0.036863 | 0.0056223 | 0.0050379 | 0.0076421 |

### powerdown

- sf_cold: `build/crossings/sf_cold/spec/powerdown/sf_cold`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, strongarm; 20 kit cells from the kit's netlist
- fs_hot: `build/crossings/fs_hot/spec/powerdown/fs_hot`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, strongarm; 20 kit cells from the kit's netlist
- ss_cold_rc: `build/crossings/ss_cold_rc/spec/powerdown/ss_cold_rc`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, strongarm; 20 kit cells from the kit's netlist
- ff_hot_rc: `build/crossings/ff_hot_rc/spec/powerdown/ff_hot_rc`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, strongarm; 20 kit cells from the kit's netlist

| figure | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|
| ia_a | none | -9.2687e-09 | none | -1.2897e-08 |
| id_a | none | -2.3594e-07 | none | -4.8503e-07 |
| ipd_a_ua | none | 0.24521 | none | 0.49793 |
| ia_b | none | -9.273e-09 | none | -1.2862e-08 |
| id_b | none | -6.2406e-08 | none | -3.3832e-07 |
| ipd_b_ua | none | 0.071679 | none | 0.35118 |
| ipd_ua | none | 0.24521 | none | 0.49793 |
| m0p | none | 5.1853e-06 | none | 4.4773e-06 |
| m0n | none | 5.1853e-06 | none | 4.4773e-06 |
| m1p | none | 6.5355e-06 | none | 5.6752e-06 |
| m1n | none | 6.5355e-06 | none | 5.6752e-06 |
| m2p | none | 6.553e-06 | none | 5.6907e-06 |
| m2n | none | 6.553e-06 | none | 5.6907e-06 |
| pd_node_dev_mv | none | 0.006553 | none | 0.0056907 |

### noise

- sf_cold: `build/crossings/sf_cold/spec/noise/sf_cold_temp_85`, integ1 extracted by the project; schematic: bias
- fs_hot: `build/crossings/fs_hot/spec/noise/fs_hot_temp_85`, integ1 extracted by the project; schematic: bias
- ss_cold_rc: `build/crossings/ss_cold_rc/spec/noise/ss_cold_rc_temp_85`, integ1 extracted by the project; schematic: bias
- ff_hot_rc: `build/crossings/ff_hot_rc/spec/noise/ff_hot_rc_temp_85`, integ1 extracted by the project; schematic: bias

| figure | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|
| switch_sim_uv | 5.721 | 6.241 | 6.903 | 5.758 |
| switch_uv | 9.05 | 9.05 | 9.54 | 8.629 |
| ota_uv | 11.237 | 11.405 | 12.229 | 10.657 |
| flicker_uv | 10.14 | 10.161 | 10.688 | 9.622 |
| c1_gain | 0.9997 | 0.9998 | 0.9997 | 0.9998 |
| ota_white_nv_rthz | 4.506 | 5.132 | 5.022 | 5.178 |
| input_noise_uv | 17.635 | 17.755 | 18.836 | 16.752 |

## Runs that stopped and rows not met

- sf_cold, powerdown: no figure printed (build/crossings/sf_cold/spec/powerdown/sf_cold)
- sf_cold, powerdown: doAnalyses: TRAN:  Timestep too small; time = 3.17376e-06, timestep = 2.5e-21: trouble with node "xbclk.net1" (build/crossings/sf_cold/spec/powerdown/sf_cold)
- sf_cold, row pd_current: not measured
- sf_cold, row pd_nodes_driven: not measured
- ss_cold_rc, powerdown: no figure printed (build/crossings/ss_cold_rc/spec/powerdown/ss_cold_rc)
- ss_cold_rc, powerdown: doAnalyses: TRAN:  Timestep too small; time = 3.54656e-06, timestep = 2.5e-21: trouble with node "xbpd.net1" (build/crossings/ss_cold_rc/spec/powerdown/ss_cold_rc)
- ss_cold_rc, row pd_current: not measured
- ss_cold_rc, row pd_nodes_driven: not measured

## Findings

**What ran.** `make crossings CROSSINGS_JOBS=3` on the tree of c110a61 (the quantizer with far
plates of its own for each comparator, the wake-up bench with the sequencer co-simulated):
eight benches at each of the four corners, one nominal sample each. integ1 was its extraction
with the fingers merged in every bench that holds it; every other cell was its schematic (the
lists under each bench below). The power-down bench was then changed (its CLK sources in series
drive the bench's kit buffer directly; doc/failures.md, entry 35) and run again at the four
crossings on the tree of 63e4e40: its figures on this page are those of the committed deck.

**Every run of the committed benches gave its figures, and every row was met, except the
power-down bench at sf_cold and ss_cold_rc.** There ngspice stopped with 'timestep too small'
at a clock edge while PD was low (sf_cold at 3.17 us inside the bench's CLK buffer, ss_cold_rc
at 3.55 us inside the bench's PD buffer), the stop of doc/failures.md, entries 27 and 35: each
deck tried so far stopped at one corner or another, always in the 1.2 V clock and PD path
while the sequencer's kit cells switch on transistors. The deck before 63e4e40 (a B-source
through 1 kOhm and 50 fF into the CLK buffer) went through at all four crossings: 0.143, 0.245,
0.139 and 0.498 uA, and at most 0.0066 mV at the comparator inputs (sf_cold, fs_hot,
ss_cold_rc, ff_hot_rc), but stopped at the sign-off corner ss_hot, so the committed deck is the
one that serves CI. The mismatch row (comparator_offset) is left out, as the crossings run one
nominal sample.

**Margins.** Settling is the closest row: 26.55 ns at ff_hot_rc against 30 ns (ota1's loop
crosses unity at 80.8 MHz there, tau 1.97 ns, the slowest of the crossings); at the sign-off
corners ss_cold is closer still (29.89 ns, signoff/pending, settling_margin). Power-down
current is largest at ff_hot_rc, about 0.50 uA, nearly all of it the logic's leakage from DVDD
(id_a against ia_a in the table). The lowest differential phase margins are at sf_cold,
82.2 deg (ota1) and 83.8 deg (ota2). Noise is largest at ss_cold_rc, 18.84 uV at 85 C (the
best-case capacitors are the smallest).

**The outer comparator's systematic offset.** With no mismatch, the comparator of the +0.6 V
threshold trips 13.7 mV (ff_hot_rc) to 53.1 mV (ss_cold_rc) above its threshold, referred to y;
the mismatch samples at tt had a mean of 36 mV (doc/failures.md, entry 22). The shift is
outward, which holds the integrator swings lower: with both outer thresholds 53 mV outward and
every comparator +-49 mV (3 times the measured sigma) in the worst sign pattern, the ideal loop
with the committed gains keeps |x1| under 0.65 V and |x2| under 0.47 V over 100% of full scale
against 0.8 V (column/decimate.py, a scratch run of this issue). The model's ramp bench puts
the thresholds at 3 times the row's bound, 45 mV, in the worst sign pattern (design review
R14), which covers this shift only in part: the largest systematic offset is not in its figure.

**Comparator timing.** The comparator bench's DAC drivers switch 3.46 to 5.39 ns after the CLK
fall (fs_hot the latest), set by clkgen's P2D delay (3.37 to 5.25 ns), against 4 ns in the
plan's phi2 budget; the settle bench, which times the DAC through the same clkgen, still
settles within 30 ns at every crossing.
