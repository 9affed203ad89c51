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
| settling | at most 30 ns | 21.52 ns, met on the schematic | 22.33 ns, met on the schematic | 19.735 ns, met on the schematic | 26.497 ns, met on the schematic |
| bias_at_ready | at most 1 % | 0.02469 %, met on the schematic | 0.005572 %, met on the schematic | 0.0050461 %, met on the schematic | 0.0078296 %, met on the schematic |
| pd_current | at most 1 uA | 0.14395 uA, met on the schematic | 0.24564 uA, met on the schematic | 0.14319 uA, met on the schematic | 0.49728 uA, met on the schematic |
| noise_stretch | at most 20 uV (at temp = 85) | 17.635 uV, met on the schematic (stretch) | 17.755 uV, met on the schematic (stretch) | 18.836 uV, met on the schematic (stretch) | 16.752 uV, met on the schematic (stretch) |
| ready_delay | at least 16 and at most 16 cycles | 16 cycles, met on the schematic | 16 cycles, met on the schematic | 16 cycles, met on the schematic | 16 cycles, met on the schematic |
| bias_startup | at most 1 % | 2.0325e-14 %, met on the schematic | 0 %, met on the schematic | 0 %, met on the schematic | 1.7962e-14 %, met on the schematic |
| bias_startup_mismatch | at most 1 % | mismatch row, left out | mismatch row, left out | mismatch row, left out | mismatch row, left out |
| ota1_dm_pm | at least 60 deg | 82.229 deg, met on the schematic | 90.995 deg, met on the schematic | 87.718 deg, met on the schematic | 89.985 deg, met on the schematic |
| ota1_cm_pm | at least 45 deg | 94.802 deg, met on the schematic | 96.039 deg, met on the schematic | 95.839 deg, met on the schematic | 95.311 deg, met on the schematic |
| ota2_dm_pm | at least 60 deg | 83.755 deg, met on the schematic | 90.427 deg, met on the schematic | 88.021 deg, met on the schematic | 89.541 deg, met on the schematic |
| ota2_cm_pm | at least 45 deg | 89.116 deg, met on the schematic | 90.316 deg, met on the schematic | 89.985 deg, met on the schematic | 89.766 deg, met on the schematic |
| pd_nodes_driven | at most 5 mV | 0.0018043 mV, met on the schematic | 0.006534 mV, met on the schematic | 0.003248 mV, met on the schematic | 0.0056806 mV, met on the schematic |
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
| settle_ns | 21.52 | 22.33 | 19.735 | 26.497 |
| step_v | 0.39866 | 0.39693 | 0.39647 | 0.39821 |
| final_v | 0.39951 | 0.39918 | 0.39856 | 0.39947 |
| cpu_seconds | 0.25 | 0.2 | 0.21 | 0.27 |

### ota1_loop

- sf_cold: `build/crossings/sf_cold/spec/ota1_loop/sf_cold`, integ1 extracted by the project; schematic: bias, sc_int2, summer
- fs_hot: `build/crossings/fs_hot/spec/ota1_loop/fs_hot`, integ1 extracted by the project; schematic: bias, sc_int2, summer
- ss_cold_rc: `build/crossings/ss_cold_rc/spec/ota1_loop/ss_cold_rc`, integ1 extracted by the project; schematic: bias, sc_int2, summer
- ff_hot_rc: `build/crossings/ff_hot_rc/spec/ota1_loop/ff_hot_rc`, integ1 extracted by the project; schematic: bias, sc_int2, summer

| figure | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|
| ugfd | 9.3911e+07 | 9.7936e+07 | 1.1679e+08 | 8.0804e+07 |
| ugfc | 1.4467e+07 | 1.219e+07 | 1.5845e+07 | 1.0995e+07 |
| phd | -97.771 | -89.005 | -92.282 | -90.015 |
| phc | -85.198 | -83.961 | -84.161 | -84.689 |
| iavg | -0.00046686 | -0.00063145 | -0.00054911 | -0.00052653 |
| dm_pm_deg | 82.229 | 90.995 | 87.718 | 89.985 |
| cm_pm_deg | 94.802 | 96.039 | 95.839 | 95.311 |
| a0_db | 73.78 | 71.843 | 74.458 | 72.183 |
| ugf_mhz | 93.912 | 97.936 | 116.79 | 80.804 |
| tau_ns | 1.6947 | 1.6251 | 1.3627 | 1.9696 |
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
| offset_y_mv | 29.639 | 26.416 | 48.096 | 17.92 |
| decision_ns | 3.018 | 4.2236 | 3.5839 | 3.8696 |
| dac_ns | 3.47 | 5.406 | 4.5031 | 4.9759 |
| p2d_ns | 3.3756 | 5.2563 | 4.383 | 4.8429 |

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
| cpu_seconds | 0.16 | 0.19 | 0.16 | 0.19 |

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
| bias_error_pct | 0.02469 | 0.005572 | 0.0050461 | 0.0078296 |
| cpu_seconds | 0.26 | 0.28 | 0.35 | 0.28 |

### powerdown

- sf_cold: `build/crossings/sf_cold/spec/powerdown/sf_cold`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, strongarm; 20 kit cells from the kit's netlist
- fs_hot: `build/crossings/fs_hot/spec/powerdown/fs_hot`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, strongarm; 20 kit cells from the kit's netlist
- ss_cold_rc: `build/crossings/ss_cold_rc/spec/powerdown/ss_cold_rc`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, strongarm; 20 kit cells from the kit's netlist
- ff_hot_rc: `build/crossings/ff_hot_rc/spec/powerdown/ff_hot_rc`, integ1 extracted by the project; schematic: levelshift, clkgen, bias, sc_int2, ota2, summer, strongarm; 20 kit cells from the kit's netlist

| figure | sf_cold | fs_hot | ss_cold_rc | ff_hot_rc |
|---|---|---|---|---|
| ia_a | -4.4783e-09 | -9.2689e-09 | -4.904e-09 | -1.2897e-08 |
| id_a | -1.3947e-07 | -2.3637e-07 | -1.3828e-07 | -4.8438e-07 |
| ipd_a_ua | 0.14395 | 0.24564 | 0.14319 | 0.49728 |
| ia_b | -4.4384e-09 | -9.2725e-09 | -4.9093e-09 | -1.2862e-08 |
| id_b | -2.5464e-09 | -6.2411e-08 | -7.1199e-10 | -3.3832e-07 |
| ipd_b_ua | 0.0069848 | 0.071684 | 0.0056212 | 0.35118 |
| ipd_ua | 0.14395 | 0.24564 | 0.14319 | 0.49728 |
| m0p | 9.9267e-07 | 5.1807e-06 | 1.8175e-06 | 4.4772e-06 |
| m0n | 9.9267e-07 | 5.1808e-06 | 1.8175e-06 | 4.4772e-06 |
| m1p | 1.7939e-06 | 6.5206e-06 | 3.2396e-06 | 5.6683e-06 |
| m1n | 1.7939e-06 | 6.5206e-06 | 3.2396e-06 | 5.6683e-06 |
| m2p | 1.8043e-06 | 6.534e-06 | 3.248e-06 | 5.6805e-06 |
| m2n | 1.8043e-06 | 6.534e-06 | 3.248e-06 | 5.6805e-06 |
| pd_node_dev_mv | 0.0018043 | 0.006534 | 0.003248 | 0.0056806 |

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
| cpu_seconds | 0.57 | 0.49 | 0.7 | 0.78 |

## Runs that stopped and rows not met

None.

## Findings

**What ran.** `make crossings CROSSINGS_JOBS=4` on the tree of ae98508 (the power-down bench
with its CLK and PD edges drawn in straight pieces, doc/failures.md, entry 39): eight benches at
each of the four corners, one nominal sample each. integ1 was its extraction with the fingers
merged in every bench that holds it; every other cell was its schematic (the lists under each
bench below).

**Every run gave its figures and every row was met.** The power-down bench, which had stopped
with 'timestep too small' at sf_cold (and earlier decks at other crossings, doc/failures.md,
entries 27, 35 and 37), went through at all four, at 0.144, 0.246, 0.143 and 0.497 uA. The
mismatch row (comparator_offset) is left out, as the crossings run one nominal sample.

**Margins.** Settling is the closest row: 26.50 ns at ff_hot_rc against 30 ns (ota1's loop
crosses unity at 80.8 MHz there, tau 1.97 ns, the slowest of the crossings); at the sign-off
corners ss_cold is closer still (29.81 ns, signoff/pending, settling_margin). Power-down
current is largest at ff_hot_rc, about 0.50 uA, nearly all of it the logic's leakage from DVDD
(id_a against ia_a in the table). The lowest differential phase margins are at sf_cold,
82.2 deg (ota1) and 83.8 deg (ota2). Noise is largest at ss_cold_rc, 18.84 uV at 85 C (the
best-case capacitors are the smallest).

**The outer comparator's systematic offset.** With no mismatch, the comparator of the +0.6 V
threshold trips 17.9 mV (ff_hot_rc) to 48.1 mV (ss_cold_rc) above its threshold, referred to y;
the mismatch samples at tt had a mean of 36.3 mV (doc/failures.md, entry 22). The shift is
outward, which holds the integrator swings lower: with both outer thresholds 53 mV outward (more than the 48.1 mV seen) and
every comparator +-49 mV (3 times 16.35 mV, the sigma measured before issue 7's quantizer,
and more than 3 times today's 14.70 mV) in the worst sign pattern, the ideal loop
with the committed gains keeps |x1| under 0.65 V and |x2| under 0.47 V over 100% of full scale
against 0.8 V (column/decimate.py, a scratch run of this issue). The model's ramp bench puts
the thresholds at 3 times the row's bound, 45 mV, in the worst sign pattern (design review
R14), which covers this shift only in part: the largest systematic offset is not in its figure.

**Comparator timing.** The comparators decide 3.02 to 4.22 ns after the CLK fall at 1 mV
overdrive (fs_hot the latest, 1.0 ns before P2D there), and the DAC drivers switch 3.47 to
5.41 ns after it, set by clkgen's P2D delay (3.38 to 5.26 ns), against 4 ns in the
plan's phi2 budget; the settle bench, which times the DAC through the same clkgen, still
settles within 30 ns at every crossing.
