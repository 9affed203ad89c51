Design review
=============

This is the project's one review table. It holds each finding of the plan's reviews (R1 to R9
before the first circuit, R10 to R16 after the first landing, R17 to R21 from the third review,
after the third landing) and the two cases of the second review of the first landing, with what
the design does about each, the test or run that shows it, and what that run showed. Runs
outside CI are make targets. Every figure names its run and says whether it comes from the
schematic or the extracted integ1 (the rest of the macro is schematic everywhere). CI means
`signoff run signoff/column.toml` on a clean clone. The latest whole CI runs, the clean-clone CI
of 46feff6 and that of 38d4d99, gave equal figures (README.md, results), quoted here in
signoff's words as the CI of 38d4d99. Those runs converted once a run, so the converter rows
will be refreshed from the next CI, which converts twice (R17).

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
     - The summer's sum nodes and far plates reset on P2D in every phi2, never on RST_INT
       (xschem/summer.sch). clkgen passes RST_INT through a latch that is transparent only in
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
   * - R2
     - high
     - Each StrongARM ends in a NOR SR latch with no invalid state and one full-swing driver
       node D, which both clkgen's DAC gates and the down-shift to the sequencer read.
     - The project's row code_matches_dac (CI, every converter run): cycles whose CODE differs
       from the popcount of the three driver nodes. `make review-u0`: u = 0 exactly, a tie.
     - code_mismatches is 0 in every review run (seven runs at tt, recorded with d55ea69) and in
       every converter run of the CI of 38d4d99 (clean clone, one conversion a run):
       code_matches_dac 0 count (at most 0) at tt u=-0.79; 12 values from 0 to 0 [pass].

       `make review-u0`, recorded with d55ea69 (tt, extracted integ1): u = 0 exactly gives first
       code 1 (the middle comparator's input +0.06 mV at the first strobe), u_hat = 0 in both
       frames and no cycle whose CODE differs from the DAC's driver nodes.
   * - R3
     - high
     - Residue u - u_hat = (x2[N] + c2*x1[N])/(c1*c2*2080).
     - tests/test_decimate.py (CI): the identity on the ideal loop over many inputs, to 1e-12.
     - Passes (pytest in the CI of 38d4d99, clean clone).
   * - R4
     - high
     - Reference span 0.9 V (VCM +- 0.45 V in every bench); gains chosen so that the swings
       hold over 100% FS (column/gains.py).
     - The converter at u = -0.79 V (CI, every corner and sample); `make review-edge`
       (u = -0.798 and +0.798 V at tt).
     - `make review-edge`, recorded with d55ea69 (tt, extracted integ1, build/review/edge): u =
       -0.798 and +0.798 V give u_hat -0.79702 and +0.79702 V (0.0613 %FS), largest \|x1\| 0.614
       and 0.593 V, \|x2\| 0.396 and 0.394 V, under the swing the gains were chosen for.

       The CI of 38d4d99 (clean clone, one conversion a run) converts u = -0.79 V at every corner
       and sample. function: 0.0661 %FS (at most 1) at tt u=-0.79; 12 values from 0.0012 to 0.0661
       [pass]. function_mismatch: 0.2825 %FS (at most 1) at tt u=0.61 sample 4; 12 values from
       0.012 to 0.2825 [pass].
   * - R5
     - medium
     - CLK is gated at the pin by sg13g2_lgcp_1 (enable = not PD) ahead of the sequencer and
       the level shifters; the powerdown bench runs the sequencer as kit cells on transistors,
       so that its leakage counts.
     - powerdown (CI, every corner): current from both supplies with CLK running.
     - In the CI of 38d4d99 (clean clone) pd_current has no value at ss_cold [error]. ngspice
       stops the bench there at 2.43 us, a CLK edge, inside the bench's CLK buffer ('timestep too
       small', node xbclk.net1). The runs at the other corners printed 0.168, 0.149 and 0.619 uA
       against 1 uA at tt, ss_hot and ff_hot (read from their logs in the CI of 46feff6, as
       signoff leaves a row with a stopped run out of its values).

       At ss_cold, scratch runs of the committed deck with one numerical setting changed went
       through with 0.1383 uA (pivrel 1e-2) and 0.1386 uA (abstol 1e-10), schematic with extracted
       integ1 (doc/failures.md, entry 37). The row stays in signoff/pending as a 'tool:' row.
   * - R6
     - high
     - The bias start-up is a PD-gated pull-up: off while PD is high, armed whenever PD is low,
       so each PD fall re-arms it.
     - powerdown; wakeup with two PD cycles (CI, ss_cold among the corners); startup with PD
       low through the supply ramp (CI, every corner and 10 samples).
     - CI of 38d4d99 (clean clone). bias_startup: 2.48076e-14 % (at most 1) at ff_hot; 4 values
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
     - CI of 38d4d99 (clean clone, extracted integ1). noise: 18.535 uV (at most 30) at ff_hot
       temp=85; 4 values from 17.043 to 18.535 [pass].
   * - R9
     - high
     - gains.py holds the swings under +-3 sigma threshold shifts referred to y and +-1% gain
       errors; the comparator's offset referred to y has its own row (R16).
     - tests/test_gains.py (CI); the comparator bench (R16).
     - tests/test_gains.py passes (pytest in the CI of 38d4d99, clean clone). It takes the
       comparator of doc/failures.md entry 22, attempt 3 (outer thresholds 32.7 mV outward, sigma
       16.35 mV), whose sigma is larger than the committed comparator's 14.70 mV (R16). With +-3
       sigma on every threshold and +-1 % gain errors over 401 inputs, the largest \|x1\| is 0.703
       V and \|x2\| 0.477 V. With the same shifts inward they are 0.7999 and 0.734 V against the
       0.8 V swing limit, so the swings hold with no margin left (the test's figures, computed
       with column/gains.py).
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

       In the CI of 38d4d99 (clean clone, one conversion a run) every one of the 24 converter runs
       went through. function: 0.0661 %FS (at most 1) at tt u=-0.79; 12 values from 0.0012 to
       0.0661 [pass]. The wake-up bench went through at every corner. The power-down bench stops
       at ss_cold (doc/failures.md, entries 27, 35 and 37; signoff/pending).
   * - R11
     - medium
     - Each bench budgeted in CPU minutes; wakeup ends at the second READY; integ1.toml runs
       beside column.toml.
     - CI on a clean clone, total and per bench, in README.md.
     - The clean-clone CI of d55ea69 took 122 minutes, past the 120 allowed, and the converter
       bench was cut to one conversion (doc/failures.md, entry 28). The landing CI of 64a0048 took
       5615 s (94 minutes) against 90 (signoff/pending, ci_runtime). The clean-clone CI of 46feff6
       took two hours on a machine that also ran other work, so that time is not CI's own. Its
       converter runs took 531 of the counted analysis minutes (24 runs). Per bench: README.md,
       run time.
   * - R12
     - medium
     - integ1 exposes its virtual grounds (VGP, VGN) and the OTA's input pins (VGPA, VGNA) as
       ports; the noise bench instantiates integ1 and puts its probe source between VGP and
       VGPA, so settle, noise and the converter all hold the drawn core.
     - Each bench's run.sp and cells.spice in CI: the extracted integ1.
     - In the CI of 38d4d99 (clean clone) the results table marks settling, noise, function and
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
     - tests/test_model_agreement.py passes (pytest in the CI of 38d4d99, clean clone). A scratch
       converter run at ss_cold, u = -0.79 V (extracted integ1) first printed nan with its reason
       (no header file; doc/failures.md, entry 36) and kept its transistor figures, as designed.
       After the fix its post gave model_diff_pct_fs 0.0000.

       CI of 38d4d99 (clean clone, one conversion a run). model_agreement: 0.0541 %FS (at most
       0.3) at tt u=-0.79; 12 values from 0 to 0.0541 [pass].
   * - R14
     - medium
     - model_ramp takes the unit sigma from the kit's cap_cmim mismatch card (read from the
       kit's capacitor mismatch library beside the corner's cornerCAP.lib) for the unit as drawn
       (23.5 x 23.5 um a half, both halves averaged), puts the three first-DAC units at +-3
       sigma and the comparator thresholds at +-45 mV (three times the comparator row's
       bound), and keeps the worst of the 64 sign patterns (column/model.py).
     - model_ramp in CI prints dac_unit_sigma_pct, the offsets, the DAC errors and the swings.
     - A scratch model_ramp run at tt (block runs on the extracted integ1) printed 0.0301 % a unit
       (+-903 ppm at 3 sigma). Its worst pattern gives 0.142 mV rms, 0.660 mV peak, \|x1\| 0.730 V
       and \|x2\| 0.530 V.

       CI of 38d4d99 (clean clone, extracted integ1). ramp_rms: 0.143975 mV (at most 0.25) at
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
     - CI of 38d4d99 (clean clone, schematic). comparator_offset: 14.69556 mV (at most 15) at tt,
       sigma of 10 samples [pass]. It is met with 2 % to spare, and ten samples give a sigma only
       to about +-24 % (doc/failures.md, entry 22). The margin is R20's.
   * - case 1
     - high
     - Bias currents are measured in the real mirror loads, with a band around the design
       value; startup holds PD low through the whole supply ramp.
     - startup and wakeup (CI): a final current outside 6 to 16 uA prints a bias error of
       100 %.
     - CI of 38d4d99 (clean clone). bias_startup: 2.48076e-14 % (at most 1) at ff_hot; 4 values
       from 0 to 2.4808e-14 [pass]. bias_at_ready: 0.0753699 % (at most 1) at ff_hot; 4 values
       from 0.00017669 to 0.07537 [pass].
   * - case 2
     - medium
     - clkgen gates CLK with PD, so PD forces the phi2 state: summer reset closed and the
       comparators in reset, whatever CLK does.
     - powerdown part B (CI, every corner): CLK stops high before PD rises; the project's row
       pd_nodes_driven (at most 5 mV).
     - In the CI of 38d4d99 (clean clone) pd_nodes_driven has no value at ss_cold [error], from
       the same stop of the power-down bench as R5. The runs at the other corners printed 0.0037,
       0.0079 and 0.0040 mV against 5 mV at tt, ss_hot and ff_hot (read from their logs in the CI
       of 46feff6). At ss_cold the two scratch runs of doc/failures.md, entry 37, that went
       through gave 0.0032 mV. The row stays in signoff/pending as a 'tool:' row.
   * - R17
     - high
     - The converter bench converts twice back to back at every corner and judges both frames
       (benches/converter.sp, `.param frames`, 2 unless a row sets it). Its post script prints
       each frame's u_hat, its first-strobe figures, and the integrator states at each frame's
       first and last strobe. The mismatch samples convert once, as the lock's function_mismatch
       row passes frames = 1.
     - function, function_tt, active_power, model_agreement and code_matches_dac on the
       two-conversion runs at 4 corners (CI).
     - CI has not yet run two conversions a run. The review's five held-out DC inputs were run at
       tt with two conversions each (a scratch copy of the deck, run at that review). Both frames
       of each run gave the same u_hat, the worst error was 0.064 %FS, no cycle's code differed
       from the DAC, and the model agreed within 0.054 %FS.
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
     - The landing CI of 64a0048 took 5615 s (94 minutes) with one conversion a run, against 90
       (README.md, run time; signoff/pending, ci_runtime). At the review, 30 cycles of the
       converter at tt (scratch runs) took 20 % fewer iterations under gear reltol 2e-4 than under
       1e-4. itl4 = 30 changed nothing, and chgtol 1e-13 stopped at 63 ns.
   * - R19
     - high
     - Element rotation, the specification's later item (architecture, section 9), is not built
       yet, and signoff/pending lists it. The plan merges the rotation into clkgen's P2D gate, one
       complex gate a unit and rail, so that the decision-to-DAC path keeps one gate level. ROT
       low is the same gate with R = 1-0-0.
     - A clkgen bench printing the D-to-DP/DN delay at ss_cold for a 1 mV decision, ROT high and
       low, against the P2D rise.
     - Not built yet (signoff/pending).
   * - R20
     - medium
     - ota1 is the settling lever (its 60 uA output branch slews), with integ1 redrawn by its
       script. The comparator itself is the offset lever, under a decision deadline of a 1 mV
       decision and the DAC gate at least 0.3 ns before P2D at ss_cold. The summer stays as it is,
       and its division of y is quoted as measured (6.62). The targets are settling within 27 ns
       at every corner on the extracted integ1 and an offset sigma within 13.5 mV.
     - settle at 4 corners on the extracted integ1; the comparator bench (sigma and decision
       time).
     - CI of 38d4d99 (clean clone): settling 29.81 ns at ss_cold against 30 (extracted integ1),
       comparator offset sigma 14.70 mV against 15 (schematic). The margins are pending
       (signoff/pending, settling_margin).
   * - R21
     - medium
     - No swing target. The gains' 0.8 V budget already leaves 0.2 V to the OTA's +-1 V. ota1's
       linear swing at ss_cold is to be measured against the largest x1 seen on transistors.
     - ota1_loop or settle printing the swing at which ota1's gain falls by 10 % at ss_cold,
       against the largest x1 of the transistor runs.
     - The linear swing is not measured yet; it comes with the margins (R20). The largest x1 seen
       on transistors is 0.94 V, a transient at ss_cold, u = 0.61 V, cycle 66 (CI of 38d4d99,
       clean clone, extracted integ1).
