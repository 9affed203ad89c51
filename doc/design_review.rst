Design review
=============

This is the project's one review table. It holds each finding of the plan's reviews (R1 to R9
before the first circuit, R10 to R16 after the first landing, R17 to R21 from the third review,
after the third landing), the two cases of the second review of the first landing and the
floating input-pair tails in PD (PD tails), with what
the design does about each, the test or run that shows it, and what that run showed. Runs
outside CI are make targets. Every figure names its run and says whether it comes from the
schematic or the extracted integ1 (the rest of the macro is schematic everywhere). CI means
`signoff run signoff/column.toml` on a clean clone. The latest whole CI run is the clean-clone
CI of 67dd3fe (README.md, results): ota1's 100 uA output branch with integ1 redrawn, each
comparator a preamplifier with auto-zero ahead of its StrongARM, and a PD device on each input
pair's tail. Rows R1, R9, R11, R16, R20, R21 and PD tails quote it. The rotation's rows (R19)
quote the CI of 56f0a89 and the others the CI of e00a90b; where later changes moved their
figures (settling, noise, function, power, the ramp rows), the present ones are in README.md's
results, from the CI of 67dd3fe.
Figures are quoted in signoff's words.

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 25 30

   * - id
     - severity
     - what the design does
     - test or run
     - what it showed
   * - R1
     - high
     - The summer's far plates reset on P2D in every phi2 (xschem/summer.sch), and its sum nodes
       with them through each comparator preamplifier's auto-zero, closed while P2D is high and
       PD low (xschem/preamp.sch); never on RST_INT. clkgen passes RST_INT through a latch that is transparent only in
       phi1, so the Ci1 and Ci2 reset releases in phi1, before the frame's first phi2.
     - `make review-r1` (the converter at tt, u = -0.72 and +0.72 V): first_y_v, the middle
       comparator's input at the first strobe referred to y, first_code and max_abs_x2_v. The
       converter bench prints the same figures in every CI run.
     - `make review-r1`, recorded with d55ea69 (tt, extracted integ1, two conversions a run,
       build/review/r1): at u = -0.72 V the first code of both frames is 0, the middle
       comparator's input at the first strobe -118.9 mV (first_y_v -0.595 V on the summer's
       nominal 1/5 scale: its parasitics attenuate y by about 17 %, the thresholds' charges
       alike), the outer comparators' inputs -17.5 and -207.9 mV; at +0.72 V the first code is 3
       with the mirror values (+119.1, +17.6, +208.0 mV). Largest \|x2\| 0.267 and 0.251 V. The
       first cycle decides as the ideal loop does in both frames.

       CI of 67dd3fe (the sum nodes reset by the auto-zero; tt, u = -0.79 V, extracted integ1):
       first code 0 in both frames, the comparators' inputs at the first strobe -24.55, -126.45
       and -217.68 mV (first_y_v -0.6323 V).
   * - R2
     - high
     - Each StrongARM ends in a NOR SR latch with no invalid state and one full-swing driver
       node D, which both clkgen's DAC gates and the down-shift to the sequencer read.
     - The project's row code_matches_dac (CI, every converter run): cycles whose CODE differs
       from the popcount of the three driver nodes. `make review-u0`: u = 0 exactly, a tie.
     - code_mismatches is 0 in every review run (seven runs at tt, recorded with d55ea69) and in
       every converter run of the CI of e00a90b (clean clone, both frames of each corner run):
       code_matches_dac 0 count (at most 0) at tt u=-0.79; 12 values from 0 to 0 [pass].

       `make review-u0`, recorded with d55ea69 (tt, extracted integ1): u = 0 exactly gives first
       code 1 (the middle comparator's input +0.06 mV at the first strobe), u_hat = 0 in both
       frames and no cycle whose CODE differs from the DAC's driver nodes.
   * - R3
     - high
     - Residue u - u_hat = (x2[N] + c2*x1[N])/(c1*c2*2080).
     - tests/test_decimate.py (CI): the identity on the ideal loop over many inputs, to 1e-12.
     - Passes (pytest in the CI of e00a90b, clean clone).
   * - R4
     - high
     - Reference span 0.9 V (VCM +- 0.45 V in every bench); gains chosen so that the swings
       hold over 100% FS (column/gains.py).
     - The converter at u = -0.79 V (CI, every corner and sample); `make review-edge`
       (u = -0.798 and +0.798 V at tt).
     - `make review-edge`, recorded with d55ea69 (tt, extracted integ1, build/review/edge): u =
       -0.798 and +0.798 V give u_hat -0.79702 and +0.79702 V (0.0613 %FS), largest \|x1\| 0.614
       and 0.593 V, \|x2\| 0.396 and 0.394 V, under the swing the gains were chosen for.

       The CI of e00a90b (clean clone, two conversions a corner run) converts u = -0.79 V at every corner
       and sample. function: 0.0661 %FS (at most 1) at tt u=-0.79; 12 values from 0.0012 to 0.0661
       [pass]. function_mismatch: 0.2825 %FS (at most 1) at tt u=0.61 sample 4; 12 values from
       0.012 to 0.2825 [pass]. Both frames of each corner run gave the same u_hat.
   * - R5
     - medium
     - CLK is gated at the pin by sg13g2_lgcp_1 (enable = not PD) ahead of the sequencer and
       the level shifters; the powerdown bench runs the sequencer as kit cells on transistors,
       so that its leakage counts.
     - powerdown (CI, every corner): current from both supplies with CLK running.
     - CI of 56f0a89 (clean clone). pd_current: 0.769368 uA (at most 1) at ff_hot; 4 values from
       0.14347 to 0.76937 [pass] (0.619381 uA at ff_hot in the CI of e00a90b: the rotation's
       level shifters and DAC gates leak at 85 C). The bench's CLK edges are drawn in straight pieces, and the run
       at ss_cold goes through (0.1432 uA; doc/failures.md, entry 39), where earlier CI runs
       stopped inside the bench's CLK buffer (entries 27, 35 and 37).
   * - R6
     - high
     - The bias start-up is a PD-gated pull-up: off while PD is high, armed whenever PD is low,
       so each PD fall re-arms it.
     - powerdown; wakeup with two PD cycles (CI, ss_cold among the corners); startup with PD
       low through the supply ramp (CI, every corner and 10 samples).
     - CI of e00a90b (clean clone). bias_startup: 2.48076e-14 % (at most 1) at ff_hot; 4 values
       from 0 to 2.4808e-14 [pass]. bias_startup_mismatch: 1.81135e-10 % (at most 1) at tt sample
       8; 10 values from 0 to 1.8113e-10 [pass]. bias_at_ready: 0.0753699 % (at most 1) at ff_hot;
       4 values from 0.00017669 to 0.07537 [pass]. ready_delay: 16 cycles (at least 16, at most
       16) at tt; 4 values from 16 to 16 [pass]. The wake-up bench, with its two PD cycles, went
       through at all four corners.
   * - R7
     - medium
     - Superseded by R10 and R11: the converter bench runs one DC input a run.
     - README.md, run time.
     - See R10 and R11.
   * - R8
     - medium
     - Cs1 = 3 units of 0.832 pF a side (2.5 pF); the noise bench prints the switch, OTA and
       flicker shares.
     - noise (CI, every corner at 85 C, extracted integ1).
     - CI of e00a90b (clean clone, extracted integ1). noise: 18.535 uV (at most 30) at ff_hot
       temp=85; 4 values from 17.043 to 18.535 [pass].
   * - R9
     - high
     - gains.py holds the swings under +-3 sigma threshold shifts referred to y and +-1% gain
       errors; the comparator's offset referred to y has its own row (R16).
     - tests/test_gains.py (CI); the comparator bench (R16).
     - tests/test_gains.py passes (pytest in the CI of 67dd3fe, clean clone). It holds the
       committed gains against two comparators. The one of doc/failures.md entry 22, attempt 3
       (outer thresholds 32.7 mV outward, sigma 16.35 mV): with +-3 sigma on every threshold and
       +-1 % gain errors over 401 inputs, the largest \|x1\| is 0.703 V and \|x2\| 0.477 V, and
       with the same shifts inward 0.7999 and 0.734 V against the 0.8 V swing limit. The
       committed one, a preamplifier with auto-zero ahead of the StrongARM (R16; mean 25.6 mV
       outward, sigma 7.85 mV over the comparator bench's ten samples in the CI of 67dd3fe):
       0.654/0.425 V outward and 0.751/0.477 V inward. With the StrongARM alone (22.65 mV,
       entry 47) x2 reaches 1.09 V inward, and the test checks that this case breaks the limit.
   * - R10
     - high
     - Gear with reltol 1e-4 in every transient bench; the converter converts one DC input a
       run; the sequencer's synthesised netlist is co-simulated (d_cosim, Icarus) behind
       bridges and kit buffers in the converter and wakeup benches, on transistors in
       powerdown.
     - Every converter run of CI (4 corners, 4 samples, 3 inputs); `make review-phase` (the
       clock and stimuli shifted by 13.7 and 41.3 ns).
     - `make review-phase`, recorded with d55ea69 (tt, extracted integ1, two conversions a run,
       build/review/phase): with t0 = 23.7 and 51.3 ns both runs went through and gave the same
       u_hat as t0 = 10 ns (0.012981 V, 0.0012 %FS) and no code mismatch.

       In the CI of e00a90b (clean clone) every one of the 24 converter runs went through, the
       twelve corner runs with two conversions each. function: 0.0661 %FS (at most 1) at tt
       u=-0.79; 12 values from 0.0012 to 0.0661 [pass]. The wake-up and power-down benches went
       through at every corner. `make review-phase` was run again on the two-conversion bench
       with its sources in pieces and xtrtol 40 (doc/failures.md, entry 38): both shifted runs
       went through.
   * - R11
     - medium
     - Each bench budgeted in CPU minutes; wakeup ends at the second READY; integ1.toml runs
       beside column.toml.
     - CI on a clean clone, total and per bench, in README.md.
     - The clean-clone CI of 67dd3fe took 4467 s (74 minutes): spec phase 3869 s, faults phase
       573 s. Every bench's minutes are counted, commands by their CPU time: the converter's 26
       runs take 347 of the 504 counted minutes (319 of 458 in the CI of 56f0a89, 67 minutes;
       the preamplifiers add 57 PSP devices to each converter run). column.toml and integ1.toml
       ended in SIGNOFF PASS. The block runs
       shared within a run, KLU in the converter deck and the rotation's rows queued first among
       the project's own took back what the rotation's 93 PSP devices cost (doc/failures.md,
       entry 42) (README.md, run time; signoff/pending, ci_runtime).
   * - R12
     - medium
     - integ1 exposes its virtual grounds (VGP, VGN) and the OTA's input pins (VGPA, VGNA) as
       ports; the noise bench instantiates integ1 and puts its probe source between VGP and
       VGPA, so settle, noise and the converter all hold the drawn core.
     - Each bench's run.sp and cells.spice in CI: the extracted integ1.
     - In the CI of e00a90b (clean clone) the results table marks settling, noise, function and
       the model's rows E, runs that hold the extracted integ1 (README.md, results). Each
       converter, settle and noise run's cells.spice was read with grep in the CI of d55ea69,
       where each opens integ1 with signoff's header 'integ1, extracted by the project'.
   * - R13
     - medium
     - The converter's post script prints the transistor figures first, then, in corner runs
       only (a mismatch sample has SIGNOFF_SEED set), runs the model's block steps and the
       model at the run's u; any failure prints model_diff_pct_fs = nan with its reason and
       leaves the transistor figures and the exit status as they were (column/converter.py).
     - tests/test_model_agreement.py (a failing model prints nan and its reason, the
       transistor figures stand, samples skip); the converter runs of CI (model_agreement).
     - tests/test_model_agreement.py passes (pytest in the CI of e00a90b, clean clone). A scratch
       converter run at ss_cold, u = -0.79 V (extracted integ1) first printed nan with its reason
       (no header file; doc/failures.md, entry 36) and kept its transistor figures, as designed.
       After the fix its post gave model_diff_pct_fs 0.0000.

       CI of e00a90b (clean clone, every frame of the corner runs). model_agreement: 0.0541 %FS
       (at most 0.3) at tt u=-0.79; 12 values from 0 to 0.0541 [pass].
   * - R14
     - medium
     - model_ramp takes the unit sigma from the kit's cap_cmim mismatch card (read from the
       kit's capacitor mismatch library beside the corner's cornerCAP.lib) for the unit as drawn
       (23.5 x 23.5 um a half, both halves averaged), puts the three first-DAC units at +-3
       sigma and the comparator thresholds at +-45 mV (three times the comparator row's
       bound), and keeps the one of the 64 sign patterns worst in rms (column/model.py).
     - model_ramp in CI prints dac_unit_sigma_pct, the offsets, the DAC errors and the swings.
     - A scratch model_ramp run at tt (block runs on the extracted integ1) printed 0.0301 % a unit
       (+-903 ppm at 3 sigma). Its worst pattern gives 0.142 mV rms, 0.660 mV peak, \|x1\| 0.730 V
       and \|x2\| 0.530 V.

       CI of e00a90b (clean clone, extracted integ1). ramp_rms: 0.143975 mV (at most 0.25) at
       ss_hot; 4 values from 0.14233 to 0.14397 [pass]. ramp_peak: 0.662021 mV (at most 1.2) at
       ff_hot; 4 values from 0.45178 to 0.66202 [pass].
   * - R15
     - low
     - One documentation folder, doc/, and this one review table.
     - This table.
     - docs/ is gone; its review table is merged here.
   * - R16
     - high
     - A comparator bench with 10 fixed-seed samples and the project's own row
       comparator_offset (sigma referred to y at most 15 mV).
     - comparator (CI, 10 samples at tt, and the corners without mismatch).
     - CI of 67dd3fe (clean clone, schematic). comparator_offset: 7.846886 mV (at most 15) at tt,
       sigma of 10 samples [pass]; comparator_offset_stretch (13.5 mV) met. The samples trip
       11.6 to 41.7 mV outward of the threshold referred to y (mean 25.6 mV). Each comparator is
       a preamplifier with input offset storage ahead of the StrongARM (R20; doc/failures.md,
       entry 48). The StrongARM alone on the sum nodes read 14.70 mV (CI of e00a90b) and
       22.65 mV (CI of 56f0a89) from two draws of the same devices.
   * - case 1
     - high
     - Bias currents are measured in the real mirror loads, with a band around the design
       value; startup holds PD low through the whole supply ramp.
     - startup and wakeup (CI): a final current outside 6 to 16 uA prints a bias error of
       100 %.
     - CI of e00a90b (clean clone). bias_startup: 2.48076e-14 % (at most 1) at ff_hot; 4 values
       from 0 to 2.4808e-14 [pass]. bias_at_ready: 0.0753699 % (at most 1) at ff_hot; 4 values
       from 0.00017669 to 0.07537 [pass].
   * - case 2
     - medium
     - clkgen gates CLK with PD, so PD forces the phi2 state: summer reset closed and the
       comparators in reset, whatever CLK does.
     - powerdown part B (CI, every corner): CLK stops high before PD rises; the project's row
       pd_nodes_driven (at most 5 mV).
     - CI of e00a90b (clean clone). pd_nodes_driven: 0.0078491 mV (at most 5) at ss_hot; 4 values
       from 0.0031869 to 0.0078491 [pass], ss_cold among them (the same bench as R5).
   * - R17
     - high
     - The converter bench converts twice back to back at every corner and judges both frames
       (benches/converter.sp, `.param frames`, 2 unless a row sets it). Its post script prints
       each frame's u_hat, its first-strobe figures, and the integrator states at each frame's
       first and last strobe. The mismatch samples convert once, as the lock's function_mismatch
       row passes frames = 1.
     - function, function_tt, active_power, model_agreement and code_matches_dac on the
       two-conversion runs at 4 corners (CI).
     - CI of e00a90b (clean clone, extracted integ1): every corner run converted twice and
       both frames gave the same u_hat at every corner and input (for example 0.610096 and
       0.610096 V at ss_cold, u = 0.61 V); function: 0.0661 %FS (at most 1) at tt u=-0.79; 12
       values from 0.0012 to 0.0661 [pass]; active_power: 2.7582 mW (at most 5.3) at tt u=0.013
       [pass]; model_agreement: 0.0541 %FS (at most 0.3) at tt u=-0.79 [pass]; code_matches_dac:
       0 count in all 12 runs [pass]. function_mismatch (one conversion, frames = 1): 0.2825 %FS
       at tt u=0.61 sample 4 [pass].
   * - R18
     - medium
     - Corner runs convert twice and the mismatch samples once (the lock's function_mismatch row
       passes frames = 1). CI is budgeted in CPU minutes on a full machine with every bench
       counted. The converter's Newton iterations a cycle are to be cut at least 1.6 times, each
       change proven by every converter run of CI and the two shifted-phase runs going through
       (R10). If three recorded attempts find no such cut, the second conversion runs at every
       corner as a recorded make target and stays listed in signoff/pending.
     - CI time and CPU minutes a bench in README.md. Every converter run of CI and the two
       shifted-phase runs (`make review-phase`) go through.
     - Three recorded attempts and the kept change are in doc/failures.md, entry 38 (30 cycles at
       tt, scratch runs): reltol 2e-4 72,241 iterations against 90,542; xtrtol 20 66,325; xtrtol
       40 52,789; xtrtol 40 with the sources in straight pieces 51,750, kept. CI of e00a90b at tt,
       u = 0.013 V: 280,167 iterations over 154.25 cycles, 1,816 a cycle against 3,163 (1.74
       times fewer), and every one of its 24 converter runs went through; `make review-phase`
       went through with both shifts. CI time: R11.
   * - R19
     - high
     - Element rotation is the mode ROT (architecture, section 9). The rotation is merged into
       clkgen's P2D gate, one complex gate a unit and rail, DPb_j = NOT(P2D AND (R0 d_j + R1
       d_(j-1) + R2 d_(j-2))) and DNb_j alike on the d_b (xschem/clkgen.sch), so that the
       decision-to-DAC path keeps one gate level. R reaches the gates through pass gates open in
       phi1 and is held through phi2 (doc/failures.md, entry 40); the R0 group of the pull-up
       sits next to the output (entry 41). ROT low is the same gate with R = 1-0-0, measured
       again.
     - The clkgen bench (benches/clkgen.sp, column/clkgen.py; CI, every corner): a 1 mV decision
       on the middle comparator, the pointer stepped through its three states, ROT high and low;
       the time from the driver node d crossing mid-rail to the P2D rise (dac_gate_slack, at
       least 0.3 ns, the worse mode; stretch 0.33 ns), wrong selections and glitches
       (dac_gate_selection, dac_gate_glitches). The converter with ROT high at tt and ss_cold
       (function_rot, code_matches_dac_rot against the rotated selection, model_agreement_rot),
       model_ramp with ROT high at every corner, the logic bench's ROT cases and the fault
       seq_pointer_no_frame_reset.
     - CI of 56f0a89 (clean clone). dac_gate_slack: 0.3319 ns (at least 0.3) at ff_hot; 4 values
       from 0.3319 to 1.2127 [pass] (ROT low 0.6537, 0.8899, 1.216 and 0.3352 ns at tt,
       ss_cold, ss_hot and ff_hot; ROT high 0.6498, 0.8866, 1.213 and 0.3319 ns; schematic);
       dac_gate_selection and dac_gate_glitches 0 at every corner [pass]; the stretch row met at
       ff_hot with 0.0019 ns to spare. function_rot: 0.024 %FS at tt, 0.012 %FS at ss_cold
       [pass]; code_matches_dac_rot 0 [pass]; model_agreement_rot 0.018 %FS [pass];
       ramp_rms_rot 0.0930148 mV at ff_hot, 4 values from 0.092296 [pass], ramp_peak_rot
       0.334628 mV [pass]; the fault fails the logic bench [pass]. ROT low keeps every locked
       row (README.md, results).
   * - R20
     - medium
     - ota1 is the settling lever: its output branch from 60 to 100 uA a side (cascodes and sinks
       scaled, input pair and compensation unchanged), integ1 redrawn by its script (333.1 x
       222.3 um; doc/failures.md, entry 44). The offset comes from the comparator: no resize of
       the StrongARM got under 21.89 mV (entry 46), so each comparator gained a continuously
       biased preamplifier (gain about 4.9) whose auto-zero in P2D stores its offset on the sum
       node, and the StrongARM's offset and strobe kick reach y divided by its gain (entry 48).
       The summer's capacitors are as they were; its sum-node resets moved into the
       preamplifier. Targets: settling within 27 ns at every corner on the extracted integ1, an
       offset sigma within 13.5 mV, a 1 mV decision with the DAC gate at least 0.3 ns before P2D.
     - settle at 4 corners on the extracted integ1; the comparator bench (sigma and decision
       time); the clkgen bench (DAC-gate slack); the stretch rows settling_stretch and
       comparator_offset_stretch (CI).
     - CI of 67dd3fe (clean clone). settling: 23.488 ns (at most 30) at ss_hot; 4 values from
       13.109 to 23.488 [pass], settling_stretch (27 ns) met (extracted integ1; 29.823 ns at
       ss_cold in the CI of 56f0a89). comparator_offset: 7.846886 mV (at most 15) [pass],
       comparator_offset_stretch (13.5 mV) met (schematic); decisions at 1 mV 3.43 to 3.46 ns
       after the CLK fall at tt. dac_gate_slack: 0.5711 ns (at least 0.3) at ss_hot; 4 values
       from 0.5711 to 0.7368 [pass]. active_power 3.2255 mW at tt (at most 5.3, the issue's cap
       3.5). The preamplifiers use up the plan's 0.2 mW quantizer estimate (signoff/pending,
       quantizer_power), and ota1's noise excess passes its 1.5 (ota1_noise_excess).
   * - R21
     - medium
     - No swing target. The gains' 0.8 V budget already leaves 0.2 V to the OTA's +-1 V. ota1's
       linear swing at ss_cold is to be measured against the largest x1 seen on transistors.
     - ota1_loop prints the differential swing at which ota1's gain falls by 10 % (its output
       swept through its DC loop, column/swing.py, tests/test_swing.py) at every corner;
       column/results.py --swing puts it beside the largest \|x1\| of the converter runs at
       that corner in the datasheet.
     - CI of 67dd3fe (clean clone; ota1_loop on the extracted integ1): ota1's 10 % swing 0.749,
       0.991, 0.565 and 0.454 V at tt, ss_cold, ss_hot and ff_hot; the largest \|x1\| of the
       converter runs 0.934, 0.888, 0.845 and 0.621 V. At ss_cold, the corner R21 names, 0.103 V
       is left; at the other three corners x1 passes the 10 % level in the converter runs,
       whose function rows are met. The plan's +-1 V for ota1 stays open (signoff/pending,
       ota1_swing).
   * - PD tails
     - medium
     - A PD device holds each input pair's tail: ota1's and ota2's at VSS, each StrongARM's at AVDD.
     - powerdown (CI, every corner): pd_tails_driven.
     - CI of 67dd3fe: at most 0.0042 mV from the rail (at most 5) [pass].
