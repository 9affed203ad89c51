# Review table

Each finding of the plan's design review (R1 to R9, "abode-column: design review of the
architecture") and each case of the second review (cases 1 and 2; see doc/design_review.rst),
with the test or run that shows it and what that showed. Runs outside CI are make targets; a
finding whose run has not been made says so.

| id | what the design does | test or run | what it showed |
|---|---|---|---|
| R1 | The summer's sum nodes and far plates reset on P2D, every phi2, never on RST_INT (xschem/summer.sch). clkgen passes RST_INT through a latch that is transparent only in phi1, so the Ci1/Ci2 reset releases in phi1, before the frame's first phi2 (xschem/clkgen.sch). | converter bench (CI, every corner): first_code_1..6, the first code of each frame. The review's own case (u = +-0.72 V, comparator input at the first strobe) has no run yet. | tt, schematic: first codes 0, 2, 2 for -0.79, +0.013, +0.61 V (0 is the ideal loop's; +0.61 V lies 10 mV above the +0.6 V threshold). ss_cold: 1, 2, 2: the first sum at -0.79 V read above -0.6 V; not traced yet (signoff/pending, review_runs). The +-0.72 V run is not made. |
| R2 | Each StrongARM ends in a NOR SR latch (both inputs high gives Q = 0, a valid level) and one full-swing driver node D. clkgen's DAC gates (DP = P2D and D, DN = P2D and not D) and the down-shift to the sequencer both read that one node (xschem/strongarm.sch, clkgen.sch). | `make review-u0`: the converter bench at tt with its middle input at 0 V exactly (frames 3 and 4), decimated by column.converter --partial. | tt, schematic: ngspice stopped 24.3 us into the run, inside frame 5 (the stop of docs/failures.md, entry 17); frames 1 to 4 decimate to -0.789808, -0.789808, 0.000000, 0.000000 V (first codes 0, 0, 2, 2): at the tie both conversions give 0 V to the printed 1 uV. |
| R3 | Residue u - u_hat = (x2[N] + c2*x1[N])/(c1*c2*2080). | tests/test_decimate.py (CI): the identity on the ideal loop over many inputs, to 1e-12. | passes. |
| R4 | Reference span 0.9 V (VCM +- 0.45 V in every bench); gains chosen so that the swings hold over 100% FS (column/gains.py). | converter bench includes u = -0.79 V (CI); `make review-edge`: the converter bench at tt with -0.798 and +0.798 V in place of -0.79 and +0.61 V. | tt: -0.789808 V out (0.012 %FS); ss_cold 0.006 %FS; largest |x2| 0.39 V (tt), 0.61 V (ss_cold). review-edge (tt, schematic): ngspice stopped with 'timestep too small' 5.71 us into the run, in the first conversion at -0.798 V, so it gives no value (the stop of docs/failures.md, entry 17). |
| R5 | CLK is gated at the pin by sg13g2_lgcp_1 (enable = not PD) ahead of the sequencer and the level shifters; the sequencer is the synthesised netlist of kit cells in every bench of the macro (spice/adc_column.spice). | powerdown bench (CI, every corner, ff_hot included): current from both supplies over ten cycles with CLK running. | 0.195 uA at tt, 0.705 uA at ff_hot (limit 1 uA). |
| R6 | The bias start-up is a PD-gated pull-up sensing VBN: off (no current) while PD is high, armed whenever PD is low, so each PD fall re-arms it (xschem/bias.sch). | powerdown (CI); wakeup with two PD cycles (CI, ss_cold among the corners); startup with PD low through the whole supply ramp (CI, and 10 mismatch samples). | startup: within 2e-14 % of final at 1.25 us at every corner and in 10 samples; wakeup (gear, reltol 1e-4): within 0.0002 % of final at READY and READY on the 16th edge in both PD cycles, at every corner (ss_cold included). |
| R7 | The converter bench's cost was measured on 12-cycle scratch runs before the other benches were written, and whole in the signoff run. | README, "Run time". | 67 minutes at tt in CI (eight cores shared) against the 10-minute budget: unmet, in signoff/pending (converter_runtime). Looser integration stops with 'timestep too small' (docs/failures.md, entry 17). |
| R8 | Cs1 = 3 units of 0.832 pF a side (2.5 pF). | ff_hot: switch 9.5, OTA 12.5, flicker 11.0, total 19.2 uV; ss_hot: 8.6, 11.0, 10.6, total 17.6 uV (limit 30). |
| R9 | gains.py holds the swings under +-3 sigma threshold shifts (sigma 15 mV referred to y) and +-1% gain errors; StrongARM input pair 8 um2 a device. | tests/test_gains.py (CI); a comparator mismatch run for its sigma is not made in this issue. | the ideal-loop check passes (max x1 0.751 V, x2 0.652 V); the comparator's sigma is not measured yet. |
| case 1 | Bias currents measured in the real mirror loads, with a band around the design value; startup with PD low throughout. | final currents 7.1 (ss_cold) to 13.7 uA (ff_hot), inside the 6 to 16 uA band; the tests pass. |
| case 2 | clkgen gates CLK with PD: PD forces the phi2 state, summer reset closed, comparators in reset, whatever CLK does. | comparator inputs within 0.09 mV of VCM at every corner (limit 5 mV); current 0.019 to 0.45 uA. |
