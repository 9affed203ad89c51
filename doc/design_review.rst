Design review
=============

This is the project's one review table. It holds each finding of the plan's reviews (R1 to R9
before the first circuit, R10 to R16 after the first landing) and the two cases of the second
review of the first landing, with what the design does about each, the test or run that shows
it, and what that run showed. Runs outside CI are make targets. Every figure names its run and
says whether it comes from the schematic or the extracted integ1 (the rest of the macro is
schematic everywhere). CI below means `signoff run signoff/column.toml` on a clean clone.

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
     - `make review-r1` on this tree (tt, extracted integ1, build/review/r1): at u = -0.72 V the
       first code of both frames is 0, the middle comparator's input at the first strobe
       -118.9 mV (first_y_v -0.595 V on the summer's nominal 1/5 scale: its parasitics
       attenuate y by about 17 %, the thresholds' charges alike), the outer comparators'
       inputs -17.5 and -207.9 mV; at +0.72 V the first code is 3 with the mirror values
       (+119.1, +17.6, +208.0 mV). Largest |x2| 0.267 and 0.251 V. The first cycle decides as
       the ideal loop does in both frames.
   * - R2
     - high
     - Each StrongARM ends in a NOR SR latch with no invalid state and one full-swing driver
       node D, which both clkgen's DAC gates and the down-shift to the sequencer read.
     - The project's row code_matches_dac (CI, every converter run): cycles whose CODE differs
       from the popcount of the three driver nodes. `make review-u0`: u = 0 exactly, a tie.
     - code_mismatches 0 in every review run (seven runs at tt, build/review) and in CI (CI run of d55ea69 (clean clone, two frames a converter run)): code_matches_dac: 0 count (at most 0) at tt u=-0.79; 12 values from 0 to 0 [pass].
       `make review-u0` (tt, extracted integ1): u = 0 exactly gives first code 1 (the middle
       comparator's input +0.06 mV at the first strobe), u_hat = 0 in both frames and no
       cycle whose CODE differs from the DAC's driver nodes.
   * - R3
     - high
     - Residue u - u_hat = (x2[N] + c2*x1[N])/(c1*c2*2080).
     - tests/test_decimate.py (CI): the identity on the ideal loop over many inputs, to 1e-12.
     - Passes.
   * - R4
     - high
     - Reference span 0.9 V (VCM +- 0.45 V in every bench); gains chosen so that the swings
       hold over 100% FS (column/gains.py).
     - The converter at u = -0.79 V (CI, every corner and sample); `make review-edge`
       (u = -0.798 and +0.798 V at tt).
     - `make review-edge` (tt, extracted integ1, build/review/edge): u = -0.798 and +0.798 V
       give u_hat -0.79702 and +0.79702 V (0.0613 %FS), largest |x1| 0.614 and 0.593 V, |x2|
       0.396 and 0.394 V, under the swing the gains were chosen for. CI (CI run of d55ea69 (clean clone, two frames a converter run)), u = -0.79 V at every corner and sample: function: 0.0661 %FS (at most 1) at ff_hot u=-0.79; 12 values from 0.0012 to 0.0661 [pass]; function_mismatch: 0.2644 %FS (at most 1) at tt u=0.61 sample 4; 12 values from 0.006 to 0.2644 [pass].
   * - R5
     - medium
     - CLK is gated at the pin by sg13g2_lgcp_1 (enable = not PD) ahead of the sequencer and
       the level shifters; the powerdown bench runs the sequencer as kit cells on transistors,
       so that its leakage counts.
     - powerdown (CI, every corner): current from both supplies with CLK running.
     - CI (CI run of d55ea69 (clean clone, two frames a converter run)): pd_current: 1 of 4 runs gave no value: at ss_hot, ngspice: doAnalyses: TRAN:  Timestep too small; time = 3.44729e-06, timestep = 2.5e-21: trouble with node "clkxr", run simulation(s) aborted; see build/signoff/column/spec/powerdown/ss_hot/run.log [error]
   * - R6
     - high
     - The bias start-up is a PD-gated pull-up: off while PD is high, armed whenever PD is low,
       so each PD fall re-arms it.
     - powerdown; wakeup with two PD cycles (CI, ss_cold among the corners); startup with PD
       low through the supply ramp (CI, every corner and 10 samples).
     - CI (CI run of d55ea69 (clean clone, two frames a converter run)): bias_startup: 2.48076e-14 % (at most 1) at ff_hot; 4 values from 0 to 2.4808e-14 [pass]; bias_startup_mismatch: 1.81135e-10 % (at most 1) at tt sample 8; 10 values from 0 to 1.8113e-10 [pass]; bias_at_ready: 0.0754588 % (at most 1) at ff_hot; 4 values from 0.00018952 to 0.075459 [pass]; ready_delay: 16 cycles (at least 16, at most 16) at tt; 4 values from 16 to 16 [pass]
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
     - CI (CI run of d55ea69 (clean clone, two frames a converter run)), extracted integ1: noise: 18.535 uV (at most 30) at ff_hot temp=85; 4 values from 17.043 to 18.535 [pass]
   * - R9
     - high
     - gains.py holds the swings under +-3 sigma threshold shifts referred to y and +-1% gain
       errors; the comparator's offset referred to y has its own row (R16).
     - tests/test_gains.py (CI); the comparator bench (R16).
     - tests/test_gains.py (pytest in CI): with the measured comparator (outer thresholds
       32.7 mV outward, sigma 16.35 mV), +-3 sigma on every threshold and +-1 % gain errors
       over 401 inputs, the largest |x1| is 0.703 V and |x2| 0.477 V; with the same shifts
       inward, 0.7999 and 0.734 V against the 0.8 V swing limit: held, with no margin left
       (computed with column/gains.py on this tree).
   * - R10
     - high
     - Gear with reltol 1e-4 in every transient bench; the converter converts one DC input a
       run; the sequencer's synthesised netlist is co-simulated (d_cosim, Icarus) behind
       bridges and kit buffers in the converter and wakeup benches, on transistors in
       powerdown.
     - Every converter run of CI (4 corners, 4 samples, 3 inputs); `make review-phase` (the
       clock and stimuli shifted by 13.7 and 41.3 ns).
     - `make review-phase` (tt, extracted integ1, build/review/phase): with t0 = 23.7 and
       51.3 ns both runs went through and gave the same u_hat as t0 = 10 ns (0.012981 V,
       0.0012 %FS) and no code mismatch. CI (CI run of d55ea69 (clean clone, two frames a converter run)): every one of the 24 converter runs went through; function: 0.0661 %FS (at most 1) at ff_hot u=-0.79; 12 values from 0.0012 to 0.0661 [pass]. The wake-up and power-down benches still stop
       at some corners (doc/failures.md, entry 27; signoff/pending).
   * - R11
     - medium
     - Each bench budgeted in CPU minutes; wakeup ends at the second READY; integ1.toml runs
       beside column.toml.
     - CI on a clean clone, total and per bench, in README.md.
     - CI (d55ea69, clean clone, eight cores) took 122 minutes, past the 120 allowed; the converter bench now ends after its first frame (doc/failures.md, entry 28), and the landing CI of 1df21b9 took 61 minutes. Per bench: README, run time.
   * - R12
     - medium
     - integ1 exposes its virtual grounds (VGP, VGN) and the OTA's input pins (VGPA, VGNA) as
       ports; the noise bench instantiates integ1 and puts its probe source between VGP and
       VGPA, so settle, noise and the converter all hold the drawn core.
     - Each bench's run.sp and cells.spice in CI: the extracted integ1.
     - In that CI run every converter, settle and noise run's cells.spice opens integ1 with signoff's header 'integ1, extracted by the project' (checked with grep on each run folder).
   * - R13
     - medium
     - The converter's post script prints the transistor figures first, then, in corner runs
       only (a mismatch sample has SIGNOFF_SEED set), runs the model's block steps and the
       model at the run's u; any failure prints model_diff_pct_fs = nan with its reason and
       leaves the transistor figures and the exit status as they were (column/converter.py).
     - tests/test_model_agreement.py (a failing model prints nan and its reason, the
       transistor figures stand, samples skip); the converter runs of CI (model_agreement).
     - tests pass. A scratch converter run at ss_cold, u = -0.79 V (extracted integ1) first
       printed nan with its reason (no header file; doc/failures.md, entry 36) and kept its
       transistor figures, as designed; after the fix its post gave model_diff_pct_fs 0.0000.
       Every corner: the datasheet's table.
   * - R14
     - medium
     - model_ramp takes the unit sigma from the kit's cap_cmim mismatch card (read from the
       kit's capacitor mismatch library beside the corner's cornerCAP.lib) for the unit as drawn
       (23.5 x 23.5 um a half, both halves averaged), puts the three first-DAC units at +-3
       sigma and the comparator thresholds at +-45 mV (three times the comparator row's
       bound), and keeps the worst of the 64 sign patterns (column/model.py).
     - model_ramp in CI prints dac_unit_sigma_pct, the offsets, the DAC errors and the swings.
     - 0.0301 % a unit (+-903 ppm at 3 sigma); at tt the worst pattern gives 0.142 mV rms,
       0.660 mV peak, |x1| 0.730 V and |x2| 0.530 V (model with block runs on the extracted
       integ1, build/hmodel/mr_tt, a scratch run of this issue). Every corner: the datasheet.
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
     - CI (CI run of d55ea69 (clean clone, two frames a converter run)): comparator_offset: 16.35384 mV (at most 15) at tt, sigma of 10 samples [fail] (signoff/pending; doc/failures.md, entry 22)
   * - case 1
     - high
     - Bias currents are measured in the real mirror loads, with a band around the design
       value; startup holds PD low through the whole supply ramp.
     - startup and wakeup (CI): a final current outside 6 to 16 uA prints a bias error of
       100 %.
     - CI (CI run of d55ea69 (clean clone, two frames a converter run)): bias_startup: 2.48076e-14 % (at most 1) at ff_hot; 4 values from 0 to 2.4808e-14 [pass]; bias_at_ready: 0.0754588 % (at most 1) at ff_hot; 4 values from 0.00018952 to 0.075459 [pass]
   * - case 2
     - medium
     - clkgen gates CLK with PD, so PD forces the phi2 state: summer reset closed and the
       comparators in reset, whatever CLK does.
     - powerdown part B (CI, every corner): CLK stops high before PD rises; the project's row
       pd_nodes_driven (at most 5 mV).
     - CI (CI run of d55ea69 (clean clone, two frames a converter run)): pd_nodes_driven: 1 of 4 runs gave no value: at ss_hot, ngspice: doAnalyses: TRAN:  Timestep too small; time = 3.44729e-06, timestep = 2.5e-21: trouble with node "clkxr", run simulation(s) aborted; see build/signoff/column/spec/powerdown/ss_hot/run.log [error]
