# Design failures, their causes and fixes

Each entry: what did not work, why, and what changed. Figures are schematic simulations at the
corner named (ngspice, kit models), unless an entry says otherwise.

## The first cut of the whole converter

1. **StrongARM: the same decision at +25 mV and -25 mV.** The first comparator read its
   output nodes straight into a NAND SR latch. The latch's input capacitance depends on its
   state (the NMOS whose source sits on a conducting device has its channel formed), so OA
   and OB carried unequal loads, and the faster side always won: the comparator gave OB low
   for both signs of a 25 mV input (tt, 3.0 V). Fix: one equal inverter on each output (a
   load that does not depend on the latch state), then a NOR SR latch. Decision 0.83 ns at
   1 mV (tt), 1.12 ns at ss_hot.
2. **clkgen: phases stuck or inverted.** Internal nodes named p1b, p1e, p2b beside the
   outputs P1B, P1E, P2B: ngspice folds case, so each pair was one node. Fix: internal nodes
   renamed (x1n, x2n, ...), and a check in the drafting step that no two nets of a cell differ
   only in case.
3. **clkgen: P2D high in phi1, and 10.8 ns late.** One inversion too many after the NAND that
   makes P2D, and a delay pair of L = 4 um inverters. Fix: the NAND drives P2D through one
   inverter; delay inverters L = 1.5 um: P2D rises 1.5 ns after P2, 7 ns after the CLK fall.
   The non-overlap came out at 2 to 3.3 ns with 0.6 pF loads, above the plan's 1 ns: the
   delay chains were shortened to one NOR and two drivers a side (1.95 ns, tt).
4. **Bias: 43 uA in place of 10 uA.** The first rppd (1 x 40 um) followed the square law only
   roughly (I ~ R^-1.6 here). Fix: 1 x 100 um: 9.7 uA at tt, 7.1 uA at ss_cold, 13.6 uA at
   ff_hot.
5. **Converter bench: no operating point.** The DC operating point failed (gmin and source
   stepping) on the bench's clock buffer: the macro holds bistable elements (level shifters,
   SR and RST latches, the sequencer's flops) that DC analysis can't settle. Fix: every
   transistor bench of the macro starts with both supplies ramping from zero in 100 ns under
   `uic`, with PD high, as a real power-up does; no operating point is needed.
6. **Converter bench: a false clock pulse through the clock gate.** With trtol = 20 (tried to
   cut the run time, see README), the kit's sg13g2_lgcp_1 latch flipped at a rising CLK edge
   with its GATE low, and a gated clock pulse reached the sequencer during power-down. The
   same deck with trtol 7 or 10, or reltol 1e-4, gives no pulse: a time step too long across
   the edge, not the cell. Fix: trtol stays at its default (7); a note in the benches says why.
   An earlier full run with trtol = 20 also ended in 'timestep too small' at 16.6 us.
   With reltol 1e-3 and steps of 3 to 5 ns (trap or gear) the sequencer alone counted READY
   on the 18th edge in place of the 16th, while reltol 1e-4 with 0.25 ns steps, reltol 5e-4
   with 5 ns steps, or reltol 1e-3 with 2 ns steps all gave the 16th. The macro's benches use
   trap with reltol 5e-4 (about as fast as the loosest setting that still gave right logic).
7. **Noise: the kit's switches read about half of kT/C.** A lone transmission gate and a
   0.832 pF cap_cmim give 56.6 uV in .noise at 85 C against sqrt(kT/C) = 77.1 uV: the MOS
   model gives a switch in deep triode about half of 4kT*g_ds. Fix (of the estimate, not the
   circuit): the switch share of the noise bench takes the larger of the .noise figure and
   kT/Cs1 of the nominal array, and prints both.
8. **Noise: the OTA share read from x1 and the flicker through the network's noise gain.** The
   first noise post script integrated x1 in phase 2 (39.3 uV in all at tt, 85 C). x1 also
   carries the OTA's momentary input noise times (Ci+Cs+Cp)/Ci, which the next cycle drops,
   and a slow OTA offset moves Cs1's charge once a cycle exactly as an input offset does, not
   times the noise gain. Fix: phase 2 is read as the voltage across Ci1 (the charge a cycle
   keeps), and the flicker density is the OTA's own input-referred one (a source at its pin):
   18.2 uV in all (switch 9.05, OTA 11.1, flicker 11.2).
9. **Gains: the plan's starting set breaks the x2 swing.** With c1 = 1, c2 = 0.5, k1 = k2 = 2,
   x2 reaches 1.155 V against the 0.8 V limit under +-3 sigma threshold shifts and +-1% gain
   errors (ideal loop, column/gains.py). Fix: c2 = 3/7 (k2*c1*c2 = 6/7): max |x2| 0.652 V at
   0.0913 mV rms quantisation error.
10. **Converter bench: 'timestep too small' in the bench's clock buffer.** Four of five runs
    (tt and mismatch samples) stopped at 0.02 to 6 us, each at the internal node of the kit
    buffer that drives CLK from an ideal pulse source. One stop reproduced in seconds. It went
    away when the buffers' supply ramps with the others, when the pulse reaches the buffer
    through 1 kOhm and 50 fF, with gear, or with 1 ns steps (gmin did not help). Fix: the
    bench drivers' supply ramps with AVDD and DVDD, and each stimulus reaches its buffer
    through 1 kOhm and 50 fF (both bench-only; the macro is unchanged).
11. **integ1 settled in 36.6 to 36.8 ns at ss_hot against 30.** The switch resistance, not the
    OTA, set it: with 3/6 um DAC switches and a 6/12 um virtual-ground switch the RC sat inside
    the integrating loop. Fix: DAC switches 10/20 um, virtual-ground switch 20/40 um, bottom
    plate switch 10/20 um; sc_int2's phase-2 switches 4/8 um (1/2 um had given 27 ns). Settle
    bench at ss_hot: 21.9 ns.
12. **Settling read against a final value that the phase change had already moved.** In the
    last nanosecond before P2 falls, the comparators' reset and the phase drivers move x1 by
    about 2 mV; a final value read 0.5 ns before P2 fell lay outside the settled level and the
    band was never met before 37 ns. Fix: the settling window closes at the CLK rise that ends
    phi2 (column/settle.py).
13. **Sequencer: 64 kit cells against a budget of 60.** yosys's dfflibmap puts a PD inverter
    in front of every flop's reset pin (12 in all). Fix: opt_merge before abc, and the frame
    state decoded from the one counter in place of a busy register: 47 cells.
14. **Sequencer bench: the reset test passed on no reset.** PD declared as 1 gives no rising
    edge, so no reset happened and every output was unknown. Fix: PD starts unknown and is
    then raised, which is the reset test itself. A transistor-level checker that skipped the
    samples after a run stopped early also passed; it now fails a run that stops short.
15. **OTAs (first cuts).** Noise: folding sinks at L = 2 um (gm/Id 4.4) gave gamma*n_f 1.47;
    L = 4 um sinks, a 400 uA tail and a 480 um input pair gave 1.30 to 1.43. The longer sinks
    then sat in triode (folding node 0.47 V against a 0.49 V saturation voltage; A0 63.6 dB):
    VCN re-derived from a cascode replica on a triode device, cascode L = 0.7 um (A0 at least
    66.7 dB at +-1 V). CMFB sinks at L = 4 um loaded CMC with 0.5 pF (CM crossover 6 MHz):
    1/2 um fingers, about 17 MHz. ota2's output common mode sat 55 mV low from unequal sink
    geometries: all 1/4 um at 5 uA, -9 mV. In power-down SN sat 0.14 V above AVDD and the
    folding nodes at about 1.4 V: pull-downs and pull-ups added on them.
16. **OTA loop benches.** The CMFB loop can't be broken at a pin (the sense caps are inside the
    OTA): a Norton-form injection at CMC through a replica of the sense cap. 1e12 H inductors
    for the DC loop closure stopped a transient at ff_hot: 1 GOhm paths instead. A deck's own
    .temp line would have overridden the corner: removed.
17. **Converter and wake-up benches: ngspice stops at ss_hot, ff_hot and in the mismatch
    samples; looser settings stop sooner.** ngspice stops with 'timestep too small' and names a
    node of the bench's clock or PD buffer. The named node is only the first unknown in
    ngspice's node order that has not converged: with the DUT placed first in the deck the same
    stop names the DUT's first node (xdut.pdn), and with PD fed to three loads through separate
    resistors it still named the pin. Cutting the circuit down (scratch decks, not kept: tt,
    gear with reltol 1e-3 and vntol 1e-5, steps up to 1 ns, a smooth clock source) kept the
    stop without the integrators, the quantizer, the sequencer, the bias and the clock gate,
    and lost it only without the clock generator's 3.3 V switching: the stop comes from sg13_hv
    MOS switching, not from any one block. A chain of twenty sg13_hv inverters alone
    (benches/sim/hv_chain.sp, `make ngspice-stops`) shows it: under the macro benches' trap
    with reltol 5e-4, 8 of 8 runs at eight clock phases stop within 20 us; under gear with
    reltol 1e-4 (the sign-off default), none; the same hv chain at 1.2 V, none; a chain of
    sg13_lv MOS at 1.2 V, none. In a scratch copy of the kit's hv model card, turning off GIDL,
    impact ionisation, gate current, the junctions, or the bulk and gate resistances changed
    nothing. Newton fails at an hv edge, and every shorter step then fails too; one likely
    reason, not proven, is that ngspice retries a failed step from the last failed
    iterate, which the kit's PSP model (compiled Verilog-A, no voltage limiting) takes as is.
    Left open in the first cut: the converter at tt and ss_cold runs through under trap with
    reltol 5e-4, and the other corners and the samples stay in signoff/pending. The next step
    (corners and mismatch) weighs gear with reltol 1e-4, which did not stop in the chain,
    against its run time.

## Corners and mismatch, the first integrator drawn

18. **Converter bench: 'timestep too small' at ss_hot, ff_hot and in the mismatch samples, and
    hours of run time.** Trap stops on sg13_hv MOS switching at 3.3 V whatever its reltol (entry
    17). The chain of twenty hv inverters of that entry (a reproducer kept in the project until
    this fix) counted: trap stopped at 8 of 8 clock phases at reltol 1e-4, 2e-4 and 5e-4, and
    at 3 or 4 of 8 with xmu 0 to 0.3; gear stopped at 8 of 8 at reltol 3e-4 and 5e-4 and at none
    at 2e-4 and 1e-4. Fix: every transient bench of the macro runs under the sign-off default,
    gear with reltol 1e-4 (signoff/column.toml [spice]); the converter bench converts one DC
    input a run (wake-up and two conversions, 154 cycles), and its sequencer runs as the
    synthesised netlist in Icarus through d_cosim, behind bridges and kit buffers. With the
    XSPICE devices, `.option xtrtol=7` keeps trtol at 7. Counted with `rusage all` (schematic,
    integ1 with estimated wire loads): the converter at tt, u = 0.013 V, 450,482 Newton
    iterations and 124,440 time points for 154 cycles, 17.6 minutes on one core; the same
    bench at ss_hot and ff_hot, u = -0.79 V, ran through (416,501 and 425,859 iterations).
    Tried on the first 40 cycles of that bench (113,011 iterations as it stands): steps up to
    10 ns stopped with 'timestep too small' 62 ns into the run, in the supply ramp; steps up to
    2.5 ns, 113,473; 1 ns bridge edges, 112,528; vntol 1e-5 with abstol 1e-11, 110,063. None
    is worth its change, so the bench keeps steps up to 5 ns. The reproducer
    (flow/ngspice_stops.py, benches/sim/hv_chain.sp, `make ngspice-stops`) has left the
    product: its figures are the ones above.
19. **Wake-up bench: the final bias value needs an awake period, not the end of the record.**
    The wake-up bench now ends at the second READY (run time), where the bias has only just
    come up again, so the bias currents' final values are taken over the 0.5 us before PD
    rises, at the end of the first awake period (14 cycles after the first READY). At tt it
    took 143,878 iterations for 56 cycles, 12.1 minutes.
20. **Quantizer: the outer thresholds 165 mV off, and a first code of 1 at u = -0.79 V.** The
    comparator bench (tt, no mismatch) found the +0.6 V comparator tripping at y = 0.765 V, and
    the converter at ss_hot gave the first code of a frame at u = -0.79 V as 1 where the ideal
    loop gives 0 (design review R1's open question at ss_cold): comparator 0 kept D = 1 with
    -34 mV at its input (schematic). The StrongARM's strobe draws about 50 fC from each sum
    node; the three comparators shared their far plates, so each comparator's kick reached the
    other two sum nodes through the plates' 1/2 um switches, unequally on the two sides.
    Tried: strobing after P1 opens (CK = not P1) left the sum nodes floating and the kick grew
    to 0.6 V with the sign of the decision flipped (reverted); 4 and 8 times wider shared
    switches, 59 and 40 mV at tt. Fix: every comparator has far plates and switches of its own
    (xschem/summer.sch): 17 mV at tt with the first cut's pair; ss_hot and ss_cold now give the
    first code 0 at u = -0.79 V.
21. **Comparator memory.** With a larger input pair the bisection of the comparator bench
    settled on the points one third of the way between its steps (33.3 mV), a sign that each
    decision undid the last. The StrongARM reset at the CLK rise kicked the sum nodes by
    29 mV with the sign of the last decision, and the summer's reset opened 1.2 ns later, 6 mV
    short of VCM (tt). Fix: clkgen resets the comparators at P2D, CK = not (CLK or PD or P2D),
    so that the reset kick lands while the summer reset holds the sum nodes for some 30 ns. The
    driver node keeps the decision in its SR latch. After the fix, sequences of +0.9 V and
    +0.3 V ahead of the same input gave the same decision in every case tried.
22. **Comparator offset sigma above 15 mV referred to y (R16).** Recorded attempts, comparator
    bench, outer comparator, 10 fixed-seed samples at tt (schematic):
    (1) the first cut: mean 150 mV, sigma 43 mV (9 of 10 samples bracketed, one outside the
    bench's window); (2) far plates of their own and reset at P2D, pair 8 um2: sigma 22.9 mV;
    (3) pair 32 um2: sigma 14.4 mV with 1/3 um far-plate switches, and 16.35 mV (mean 36 mV)
    with the 0.5/1.5 um switches that settling allows (the committed design); (4) pair 64 um2:
    17.7 mV, the latch and summer now as large a share as the pair; (5) a PMOS-input StrongARM
    with a self-timed reset and a larger latch: 12.2 mV with 2/8 um far-plate switches on x1,
    but 17.9 mV and 5.8 ns decisions with 0.5/1.5 um switches. The x1 switches' junctions trade
    against integ1's settling (entry 23), so the row stays pending with 16.35 mV. The committed
    gains still hold the swings under the measured comparator (outward 32.7 mV, +-3 sigma of
    16.35 mV: max |x1| 0.70 V, |x2| 0.54 V, tests/test_gains.py).
    More attempts (comparator bench, 10 samples at tt unless said, schematic; device
    shares measured by a 10 mV source in one gate at a time, nominal): the input pair gives
    11.6 mV (its gate capacitance raises the summer's division from 5.33 to 6.62), the NMOS
    latch at 2/0.45 um 8.6 mV, the PMOS latch 3.1 mV, an x1 far-plate NMOS 2.75 mV a device.
    (6) latch 4/1 um, nominal: the NMOS latch share 5.2 mV, decisions 2.58 to 3.48 ns; (7) pair
    64 um2 with that latch: the pair's share only falls to 9.2 mV (division 7.47); (8) pair
    64 um2, NMOS latch 8/1 um: 18.66 mV measured against 10.7 predicted (not traced; attempt 4
    read high the same way); (9) attempt 6 with the x1, x2 and Cr NMOS switches at 1 um in two
    fingers: 15.36 mV but settling 29.965 ns at ss_cold; (10) attempt 9 with the 8/1 um latch:
    stopped after 6 of 10 samples; (11) latch 4/1 um, the x1 PMOS switch in two fingers with x1
    on the middle diffusion (less junction on x1), the x2 and Cr NMOS switches at 1 um in two
    fingers, x1's NMOS switch as before: **14.70 mV** (mean 36.3 mV), settle 29.814 ns at
    ss_cold (22.019, 26.718 and 16.096 ns at tt, ss_hot, ff_hot), decisions at 1 mV 3.43 to
    3.49 ns at tt and 3.56 ns at ss_cold (P2D about 0.9 ns later there, 1.8 ns before), the
    converter at tt, u = 0.013 V: u_hat 0.012981 V, code_mismatches 0, 2.7576 mW. The committed
    design is (11). Ten samples give a sigma only to about +-24 %, so 14.70 mV meets the row
    with a thin margin. In attempt 8 two samples read 0.15 and 0.44 mV, as if the bisection's
    first decision (at y = +0.6 V exactly) had come out 0 whatever the trip point: a sample
    whose trip point lies below its threshold might then read near 0. Not traced; the ten
    samples of the committed design lie at 12.1 mV and above, so their figure is not affected.
23. **integ1 settling at ss_cold with 0.1 ns to spare.** The drawn integ1 (extracted, fingers
    merged) settled in 29.73 ns at ss_cold; the per-comparator far plates with 1/3 um switches
    added their junctions to x1 and took it to 30.08 ns, so they are 0.5/1.5 um (29.89 ns). A
    shorter P2D delay (L = 1.1 um in place of 1.5 um) gained 0.2 ns and made a 1 mV decision
    fail at ss_cold: reverted. The step at ss_cold overshoots by 11 % before it settles (the
    slew of ota1's 60 uA output branch); more output current means redrawing the OTA, which is
    left open and listed in signoff/pending.
24. **Bench clock buffer stops at two corners.** The powerdown bench at ff_hot and the wakeup
    bench at ss_cold_rc (a crossing) stopped with 'timestep too small' inside the kit buffer
    that drives CLK, fed by a 1 ns source edge through 1 kOhm. Fix: the CLK source ahead of the
    buffer has 2 ns edges in the powerdown, wakeup and converter benches; the buffer still
    shapes CLK.
25. **Extraction: every finger a device.** Magic wrote the drawn integ1 with 343 MOS against the
    schematic's 96, each a PSP evaluation. Fix: flow/merge_fingers.py merges the fingers of each
    MOS into one device with the fingers' total width, their count as ng and each net's own
    junction area (99 devices; the three more are drawn dummies), and the configurations
    simulate that netlist (extracted key). Settling at ss_cold: 29.727 ns merged against
    29.67 ns unmerged.
26. **Drawing integ1 in Magic.** The kit's device generators draw at the cell origin and ignore
    the box, so each device is a generator cell of its own placed with getcell; procedures
    named units, label, array and drop replaced Magic commands and broke the generators
    (renamed); repainted source and drain stripes came within 0.2 um of the gate pads (not
    repainted); taps sat 0.405 um from hv gates against pSD.j1's 0.43 um (moved to 0.9 um);
    TopVia1 enclosure at the inner dummies (tab lengthened); the OTA's power-down PMOS drawn at
    2 um (LVS: redrawn at 1 um); BN and BP tracks of one DAC unit overlapped (own tracks). The
    top-plate track beside the BP2 track gave 11.3 fF from TP to BP2 against 2.4 fF to the
    others, about 1 % weight error on DAC unit 2 (moved behind a VSS track: 2.00, 2.19,
    2.09 fF). The first drawn version settled in 30.50 ns at ss_cold from cross-half couplings
    of 28 to 42 fF; each half's top plates and virtual ground got gaps and risers of their own.
27. **Wake-up and power-down benches: 'timestep too small' at clock edges, wherever the deck is
    changed.** CI on 071c027 (CLK source edges 2 ns, PD 1 ns, steps up to 5 ns, kit buffers
    ahead of CLK and PD, the sequencer on transistors in both benches) stopped the wake-up
    bench at three of its four corners (tt at 3.56 us, node clksr, the buffer's input) and the
    power-down bench at tt (3.13 us, node pdsr); a scratch run of that power-down deck outside
    CI stopped at the same time and node, so the stops repeat from machine to machine. Scratch
    runs since, one corner each (schematic, extracted integ1). Wake-up, sequencer on
    transistors: steps up to 2 ns and PD edges of 2 ns stopped at tt (0.67 us, inside the CLK
    buffer); without the bench buffers (CLK and PD from sources scaled by DVDD) it went through
    at tt, ss_hot and ff_hot and stopped at ss_cold (0.99 us, vcm), and at ss_cold every
    variant of that deck stopped: steps up to 1 ns (1.06 us, the gated clock), reltol 5e-5
    (3.37 us, the clock gate), reltol 5e-5 with 1 ns steps (0.28 us, vcm), 10 pF on VCM and the
    references (0.75 us, vcm), trtol 1 (0.24 us, vcm), backward Euler (maxord 1; 0.75 us, the
    clock level shifter), 4 ns edges (0.24 us, the clock gate). With the sequencer
    co-simulated: the ideal drivers stopped at ss_cold (0.99 us); the converter bench's kit
    buffers and steps of 5 ns stopped at ss_cold (3.64 us); the converter bench's buffers and
    steps up to 2 ns went through at all four corners (150,030 Newton iterations at tt). Fix:
    the wake-up bench is that last deck, and the sequencer's power on transistors, which only
    this bench printed, stands here: 4.31 uW at tt, 3.33 uW at ss_hot and 6.94 uW at ff_hot over
    the wake-up count with the clock running (the buffer-free deck with the sequencer on
    transistors, scratch runs).
    Power-down (it needs the sequencer on transistors for its leakage), six decks: the CI one
    stopped at tt; steps up to 2 ns and PD edges of 2 ns went through at tt, ss_cold and ff_hot
    and stopped at ss_hot (3.45 us, clkxr); without the bench buffers it stopped at ss_cold and
    ss_hot (3.29 and 3.33 us, inside the macro's clock gate); steps up to 1 ns stopped at ss_cold
    (2.98 us, clkxr); CLK source edges of 3 ns stopped at tt, ss_cold and ff_hot; PD edges of
    1 ns with steps up to 2 ns stopped at tt (3.33 us, inside the CLK buffer). Every stop lies on
    a CLK edge in the 0.59 us while PD is low and the sequencer's kit cells switch, most of them
    in the 1.2 V clock path (the bench buffer, the macro's sg13g2_lgcp_1 clock gate, the clock
    level shifter), and the timestep collapses to 1e-21 s: Newton fails to converge there, the
    step control does not ask for it. Part A of the bench (PD high, the clock gated) never
    stopped. The committed deck is the one that stopped at ss_hot alone; pd_current and
    pd_nodes_driven stay in signoff/pending with no value there. Not traced to a device yet.
28. **CI past 120 minutes.** The clean-clone CI of d55ea69 (eight cores, integ1's sign-off beside
    column's) ran the 24 converter runs at 430,000 to 495,000 Newton iterations each, 30 to 38
    minutes of ngspice's clock with eight runs sharing the machine, and the mismatch samples
    started only after 80 minutes: the whole run went past 120 minutes (README, run time). Fix:
    the converter bench ends after its first frame (87.25 cycles in place of 153.5), with every
    source as it was, so each run is the first 57 % of the time points of the run before (a
    record of CI's tt run at u = 0.013 V cut there gives the same u_hat, 0.012981 V, and
    code_mismatches 0; a one-frame run at tt, u = 0.013 V, gave the same in 273,216 iterations
    against 484,859). In every CI and design review run so far the second frame had
    decimated to the first one's value; a frame that follows a full conversion is not
    simulated by CI any more.

## The real-number model, the sequencer's sign-off and flow, the datasheet

29. **CoI2 decimator: the first accumulator wrapped.** rtl/column_decim.sv held acc1 in 7 bits
    although its own comment gives 3 x 64 = 192 as its largest value: any frame whose codes add
    up past 127 (u from about +0.3 V up) gave a wrong SUM (at u = 0.8 V, 3589 in place of
    5893). The scratch bench that first tried it converted only u = 0.013 and -0.79 V, where the
    sum stays under 128. Found by the logic bench (rtl/tb/column_logic_tb.sv), which converts
    the range's edges and every code; fix: acc1 is 8 bits.
30. **Sequencer flow: the power grid stopped on a narrow core.** With CORE_UTILIZATION = 35 the
    stock flow made the core of column_seq 51.36 um wide, and the platform's TopMetal1 stripes
    (40 um of straps plus a 13.6 um offset) did not fit: pdngen stopped with PDN-0185. Fix: an
    explicit die and core area, 61.44 um wide (flow/column_seq/config.mk).
31. **Model: the slew fitted from the settling time.** The first cut of column/model.py lumped
    the settle bench's dead time and overshoot into ota1's slew and got 0.027 V/ns: the model's
    large steps then never settled, 0.74 mV rms and 6.6 mV peak at tt with no mismatch. Fix:
    the slew is the settle record's steepest slope (0.134 V/ns at tt) and the dead time comes off
    the settling window (36.25 - 8.83 ns).
32. **Model: figures fitted on an integrator that did not integrate.** With a ten-times slip in
    the bias cell's sink to ota1 (l = 40 um) x1 never moved in the settle bench, yet the fit
    gave a model at 0.149 mV rms. Fix: a block step whose x1 moves less than half of the 0.4 V
    step fails with its reason; where x1 has not settled when phi2 ends, the window is set so
    that the model's step moves as far as the bench's x1 did.
33. **Model ramp bench: the sequencer never reset.** The ramp testbench started PD at 1, so it
    never rose, column_seq stayed unknown and a wait for READY hung. Fix: PD starts unknown and
    rises, and every wait is bounded by a count of edges. Icarus also has no associative arrays
    and fails at run time on a case over strings: an index array and an if-chain stand in.
34. **Planted model fault: an OTA-gain slip moves no ramp figure.** In the model, ota1's gain
    down to 30 V/V or ota2's to 10 V/V keeps the ramp at 0.137 to 0.142 mV rms: the leak acts
    as a gain error, which the ramp's gain and offset fit removes; and a slip in xschem/ota1.sch
    never reaches the extracted integ1, which layout/integ1.tcl draws. The planted circuit
    fault is a slip in the bias cell's sink to ota1 instead (tests/faults), which the block
    runs carry into the model: ramp_rms 16.7 mV at ss_cold on a patched copy (0.208 mV at tt).
35. **Power-down bench: the stop at ss_hot traced to the bench's clock source.** Every stop of
    entry 27 lay at a CLK edge in the 1.2 V clock path, and most named clkxr, the node between
    the bench's B-source (max() of the pulse train and the final step) and the kit buffer that
    drives CLK, fed through 1 kOhm and 50 fF. Scratch runs (one corner each,
    schematic with extracted integ1): Newton's iteration limit raised (itl4 = 100) stopped at the
    same time and node; a 1 fF shunt capacitor on every node (cshunt) went through at ss_hot,
    tt and ff_hot and stopped at ss_cold (3.49 us, inside the buffer), and raised the measured
    current by about 0.03 uA at tt; 10 fF went through at ss_cold and ss_hot but raised it by
    about 0.28 uA (the shunts charging through leakage), so neither stands; a 1e12 Ohm shunt to
    ground with 1 fF stopped at ss_cold (3.53 us, clkxr); the two sources in series in place of
    the B-source stopped at ss_cold (2.98 us, clkxr). Fix: the two sources in series drive the
    buffer's input directly, without the RC (the buffer is CLK's source impedance): through at
    all four corners, 0.168, 0.138, 0.150 and 0.619 uA at tt, ss_cold, ss_hot and ff_hot, the
    same as CI's figures at the three corners that ran before. After the quantizer of 7ca361c
    (entry 22) the clean-clone CI of 46feff6 stopped this deck at ss_cold (2.43 us, inside the
    bench's CLK buffer) and the crossings at sf_cold: the stop moves with any change to the
    circuit's time points, and pd_current and pd_nodes_driven are pending again at ss_cold.
36. **Model agreement: no value in a real converter run.** The converter's post read the header
    at $SIGNOFF_HEADER, which signoff names for a deck bench's post but writes only into the
    run's run.sp; the first converter run with the model (ss_cold, u = -0.79 V, scratch) printed
    `model_diff_pct_fs = nan` and the reason. The agreement had been tried only on a recorded
    run with the variables set by hand. Fix: where that file is missing, the post writes the
    header from run.sp's lines ahead of `.include cells.spice`, less the run's `.param u`
    (column/converter.py, run_header, with tests). The same run's folder, post run again by
    hand with signoff's start-up file: model_u_hat -0.789808 V against the transistors'
    -0.789808 V, model_diff_pct_fs 0.0000, 3.5 CPU minutes of block runs.
37. **Power-down bench: the stop moves, whatever numerical setting is tried (ten recorded
    attempts).** The committed deck (entry 35) stops at ss_cold at 2.43156 us ('timestep too
    small', node xbclk.net1), the same time and node in the clean-clone CI of 46feff6 and in a
    scratch run, so the stop is deterministic. Scratch runs, one corner each (schematic with
    extracted integ1), each the committed deck with one change: `.option pivrel=1e-2` (Sparse's pivot threshold) went through at tt (0.1681 uA)
    and ss_cold (0.1383 uA) and stopped at ss_hot and ff_hot (3.408 us, node clk); steps up to
    1.7 ns stopped at ss_cold (3.330 us, pdsr); the KLU solver, with and without pivtol
    1e-15, had not reached the end after 18 minutes where the Sparse run stops in 2, and was
    stopped; `nodedamping=1` stopped at the same time and node (ngspice damps only in
    operating points); `vntol=1e-5` stopped at ss_cold (3.330 us); `chgtol=1e-13` went through
    at ss_cold but moved the current to 0.1727 uA from 0.1383 (+25%), so it does not stand;
    `abstol=1e-10` went through at tt (0.1681 uA), ss_cold (0.1386) and ss_hot (0.1499) and
    stopped at ff_hot (3.330 us, xbclk.net1) and at the sf_cold crossing (3.018 us);
    `abstol=1e-10` with steps up to 1 ns went through at ff_hot (0.6195 uA) and stopped at
    sf_cold (3.017 us); `abstol=1e-9` went through at ff_hot (0.6190 uA), stopped at sf_cold
    (3.096 us) and at tt (2.900 us). Every setting that ran through a corner gave the same
    current there within 0.3%, so the figures do not depend on the setting; only where the
    run stops does. Reading the sf_cold stop with every node saved from 2.95 us: no node is
    outside the rails; the stop lies at the start of a CLK source fall (the kit buffer's input
    at 0.677 V, the steps 0.13 to 0.37 ns after the edge's breakpoint), and no step from
    0.37 ns down to 2.5e-21 s converges, although a step 1e11 times shorter than the last
    accepted one should start within roundoff of its own answer. That points at the iterate
    that each retry starts from, not at the circuit (entry 17's reading: ngspice retries a
    failed step from the failed iterate, which the kit's PSP through OSDI takes without
    limiting); it is not proven, as ngspice's source is not in the project. Not fixed:
    the deck stays as committed, and pd_current and pd_nodes_driven stay pending at ss_cold
    (signoff/pending, a 'tool:' row: the simulator, not the design, stops there), with the
    ss_cold figures of the runs that went through standing in (0.1383 and 0.1386 uA against
    1 uA; 0.0032 mV against 5 mV).

## Two conversions at every corner, a cheaper converter run

38. **Converter bench: two conversions a run did not fit CI, and a looser truncation tolerance
    stopped runs at random.** The one-frame bench at tt, u = 0.013 V, took 276,014 Newton
    iterations over 87.25 cycles (3,163 a cycle; CI of 38d4d99), and a second conversion would
    have taken CI past its budget (design review R18). A record of every node over five
    cycles of a scratch run at tt showed where the points go: about 600 accepted points a
    cycle, nearly all in the 4 ns after the rising CLK edge and the 7 ns after the falling one,
    where the clock path's chain of edges (bench buffer, clock gate, level shifter, clkgen's
    non-overlap, P2D, the DAC drivers, the comparators) switches one stage after the other at
    steps of 5 to 30 ps. The fastest edges there are 40 to 60 ps, inside the kit's clock gate.
    Recorded attempts, first 30 cycles at tt, one change each against 90,542 iterations:
    (1) reltol 2e-4, 72,241 (-20 %); (2) the truncation tolerance xtrtol 14, stopped with
    'timestep too small' at 61.6 ns, in the supply ramp; xtrtol 20, 66,325 (-27 %); xtrtol 30,
    stopped at 1.963 us; xtrtol 40, 52,789 (-42 %); (3) reltol 2e-4 with xtrtol 14 stopped at
    0.557 us, with xtrtol 20 went through at 52,225; chgtol 3e-14 with xtrtol 20, 50,478;
    maxord 3, no change; abstol 1e-10 with vntol 1e-5, 86,638 (-4 %). The stops were read from
    a run with every node saved up to the stop at 1.963 us: the step had grown to 0.34 ns on
    the CLK source's straight 2 ns ramp, where nothing moves yet, and the next step of about
    0.7 ns had to carry the bench's kit buffer through its whole switching at once. Newton did
    not converge, and every retry from the failed iterate failed down to the minimum step
    (the mechanism of entry 37). Fix: the bench's sources are drawn so that no step can be
    long where a kit buffer or a latch switches. ngspice cannot step across a corner of a
    source, so each 2 ns CLK edge is eight straight pieces, PD's and START's 1 ns edges four,
    and AVDD's 100 ns ramp 2 ns pieces; the waveforms are the same lines as before. With
    these sources, xtrtol 30 went through where it had stopped, and over the first 3.2 cycles
    (the supply ramp, the PD fall) xtrtol 14, 30 and 40 and chgtol 3e-14 with xtrtol 20 went
    through at all four corners (16 of 16 runs), where the plain ramp stopped 2 of 16. One
    frame at every corner and input (24 scratch runs, xtrtol 40 and chgtol 3e-14 with xtrtol
    20) went through; xtrtol 40 gave the same decimated output as the CI of 38d4d99 at every
    corner's worst input (0.0661, 0.012, 0.03 and 0.0661 %FS at tt, ss_cold, ss_hot and
    ff_hot), the other setting moved three of them by one code's weight, so the bench keeps
    reltol 1e-4 and sets xtrtol 40 alone. Over 11 strobes at tt the integrator outputs moved
    by at most 0.09 mV against the xtrtol 7 run. Two conversions at tt, u = 0.013 V (signoff
    sim, extracted integ1): 280,167 iterations over 154.25 cycles, 1,816 a cycle, 1.74 times
    fewer than before; both frames u_hat 0.012981 V, x1 and x2 at each frame's first strobe
    0.1 mV and 0.0 mV. `make review-phase` (t0 = 23.7 and 51.3 ns, two conversions each) went
    through with the same u_hat. At ss_cold, u = 0.61 V, both frames gave 0.610096 V with the
    largest |x1| 0.942 V. The wake-up and power-down benches keep xtrtol 7.
39. **Power-down bench: the stop at ss_cold was the CLK source's straight edge.** The stop of
    entry 37 (2.43 us, the kit buffer's input at the start of a CLK source edge) is the
    mechanism of entry 38. Fix: the pulse train is four sources in series, each a quarter of
    the swing and each rising and falling in its own 0.5 ns, so that each 2 ns edge has four
    straight pieces; the step that holds CLK high and the PD edges are four pieces too. Scratch
    runs (signoff sim, schematic with extracted integ1): through at tt, ss_cold, ss_hot and
    ff_hot (0.1683, 0.1432, 0.1467 and 0.6194 uA; 0.0037, 0.0032, 0.0078 and 0.0040 mV) and at
    the sf_cold crossing (0.1440 uA), where it had stopped, in about 46,000 to 50,000 Newton
    iterations a run.

## Element rotation in the first DAC

40. **DAC gate: the pointer moved while the DAC was closed.** The first cut of the rotating gate
    took R0..R2 straight from the level shifters. In the macro at tt the pointer, registered at
    the CLK rise, reaches clkgen 0.18 to 0.64 ns before P2D falls, and a rising R 0.13 ns before
    P2 falls, so the gates would swap units while integ1's virtual-ground switch is still
    closed: the clkgen bench at tt counted 16 such swaps while P2D was high. Fix: R passes to
    the gates through pass gates (1u/2u) open only while P1 is high and is held through phi2 on
    the gates' own capacitance; three 1u devices force 1-0-0 while PD is high. In the macro
    the held pointer now moves 0.98 to 1.05 ns after P2D falls; the bench counts 0 at every
    corner (scratch runs, schematic).
41. **DAC gate: the make edge slower than the NAND2's.** With the R0 group of the pull-up stack
    at AVDD, a selected gate's two inner nodes hung on its output, and P2D to DP took 0.38 to
    0.39 ns at ff_hot with ROT low against the old NAND2's 0.303 ns. Fix: the R0 group sits
    next to the output, and the pull-up stack is 1u (from d 2u, R 4u), which also lightens the
    driver nodes: 0.296 to 0.298 ns with ROT low, 0.308 to 0.328 ns rotated. The decision's
    slack to the P2D rise is then least at ff_hot, 0.332 ns against the 0.3 ns row (the old
    gate gave 0.349 ns there); a 2u decision device gave 0.341 ns but slowed the ROT-low make
    edge and was not kept.
42. **Rotation: every converter run 21 % longer, CI past its 90 minutes.** The rotating DAC gate
    (six complex gates of 14 MOS, the pointer's pass gates and PD forcing in clkgen, 110 to 179
    MOS) and three more level shifters add 93 PSP devices to the macro. The kit's PSP costs the
    same in every Newton iteration whether a device switches or not, so one conversion at tt,
    u = 0.013 V with ROT low took 155,977 iterations in 574 s against main's 157,290 in 473 s
    (scratch runs side by side, 2.92 against 2.39 ms of matrix load an iteration). With the two
    function_rot runs and the clkgen bench queued after the comparator's samples, a schedule of
    the release run's measured run times put the spec phase near 95 minutes. Fixes, none of which
    changes a simulated circuit or a tolerance: (1) each converter corner run's post had run
    the four block benches again at its corner (settle about 3.5 minutes), twelve times over
    what model_ramp runs; they are now made once a corner in a sign-off run and shared, keyed by
    the text that is simulated (column/model.py; the shared runs print the same ramp figures,
    0.14318 mV rms and 0.662021 mV peak at ff_hot, as the unshared runs of the CI of e00a90b);
    (2) the converter deck solves its matrix with KLU in place of Sparse 1.3: the same 157,290
    iterations and time points, records within 17 uV, 428 s against 473 s; (3) the rotation's
    rows stand first among the project's own in signoff/column.toml, so that their runs start
    before the short comparator samples; (4) model_ramp runs its 128 model runs three at a time
    and its four block runs at once, which shortens the faults phase, where signoff runs two
    corners at a time. CI time: README.md, run time.
43. **Comparator offset: another draw of the ten samples reads 22.65 mV.** In the CI of 56f0a89
    the comparator bench's ten fixed-seed samples at tt gave a sigma of 22.65 mV referred to y
    (mean 20.1 mV; samples from -23.0 to 65.1 mV) against 14.70 mV (mean 36.3 mV) in the CI of
    e00a90b, and the row (at most 15 mV) failed. The comparator did not change: its nominal
    trip lies 33.1543 mV above the threshold in both trees, and its 1 mV decision takes
    3.52 ns against 3.46 ns (the heavier DAC gates on the driver nodes) (scratch runs, signoff
    sim --samples 0, schematic). ngspice draws each device's mismatch in netlist order, and the
    bench's clkgen, instanced ahead of the quantizer, now holds 69 more MOS, so every sample
    draws other values for the comparator's devices: the two sets are ten samples each of one
    distribution, and together put its sigma near 19 mV (the square root of the mean of the two
    variances). The earlier figure met the row by the draw, not by a margin. Not fixed here:
    the row stands in signoff/pending as not met, with both figures, and the comparator's own
    offset is the next issue's (architecture, section 10). The ramp rows assume thresholds at
    +-3 times the row's bound (+-45 mV), not the measured sigma; the model with +-68 mV (three
    times 22.65 mV) in all 64 sign patterns at tt, on the CI's block runs, gives 0.155 mV rms
    and 0.620 mV peak with ROT low, 0.101 and 0.560 mV with ROT high, swings at most 0.77 V on
    x1 (a scratch run of the model).

## Margins (issue 14, first cut)

44. **integ1 settling: the 60 uA output branch (entry 23), fixed.** ota1's output branch slewed:
    the 0.4 V step at ss_cold overshot 11 % and settled in 29.82 ns against 30. Fix: the top
    sources M20/M21 from 6 to 10 units (100 uA a side), the PMOS cascodes 80u/0.5u and NMOS
    cascodes 36u/0.7u in twice the fingers, the fixed sinks 18 units (180 uA) and the CMFB
    sinks 12 (120 uA, the CMFB's share kept near 40 %); the input pair, tail, compensation and
    IB1 unchanged; integ1 redrawn by layout/integ1.tcl (333.1 x 222.3 um, DRC and LVS clean,
    integ1.toml SIGNOFF PASS). Attempts on the old extraction with the devices rescaled: 120 uA
    20.51 ns (ota1 2.24 mW, over its 2.2 mW budget), 100 uA 20.57 ns; redrawn and extracted,
    100 uA: 11.91, 20.69, 23.35 and 12.82 ns at tt, ss_cold, ss_hot and ff_hot; ss_hot is now
    limited by gm (a linear tail of about 2.6 ns). ota1 draws 640 uA, 2.11 mW; the converter
    at tt, u = 0.013 V: 3.019 mW (scratch runs, schematic with the extracted integ1).
45. **ota1's noise excess over its plan budget.** With the larger top sources and sinks, ota1's
    gamma*n_f reads 1.529 to 1.579 against the plan's 1.5 (1.336 to 1.384 before). The noise row
    holds (19.30 uV at ff_hot against 30; its stretch 20). Not fixed: top-source units of lower
    gm/Id in a row of their own would cost headroom and another redraw (signoff/pending,
    ota1_noise_excess).
46. **Comparator offset: no resize cuts the bench's sigma (attempts 12 to 16 after entry 22).**
    Against the ten samples of the CI of 56f0a89 (22.65 mV), scratch runs at tt on the CI's own
    comparator decks with only the StrongARM swapped, and on a scratch bench of 10 to 20 copies
    of the outer comparator and its summer devices on ideal copies of clkgen's phases (for
    comparing variants; its nominal trip differs): (12) a charge-cancelling PMOS (4/3.5 um) on
    each input, on a locally buffered CK: the sum node's dip at the strobe fell from -236 to
    about -60 mV, but the sigma rose to 29.9 mV (30.4 mV with an 8/1 um NMOS latch), and to
    21.0 mV against 18.7 mV even with the added devices' own mismatch off; (13) pair 24/2 um,
    NMOS latch 6/1 um: 0.877 times the sigma on paired draws; (14) pair 32/2 um, latches 8/1
    and 6/1 um: 0.763 times, but at ff_hot the 1 mV decision took 4.237 ns, the DAC-gate slack
    -0.277 ns and 4 glitches; (15) pair 32/2 um, NMOS latch 6/1 um: 0.831 times on paired draws
    and 0.454 ns of slack at ff_hot, but 21.89 mV (mean 21.55 mV) on the bench's ten samples;
    (16) pair 32/2 um, latches 8/1 and 4/1 um: slack 0.186 ns at ff_hot. With one group's
    mismatch silenced at a time (each silenced device followed by a dummy that takes its draws,
    checked by silencing clkgen, which left both samples as they were): samples 3 (65.09 mV)
    and 6 (-23.00 mV) owe most of their offset to the outer StrongARM's input pair, about
    -46 mV in sample 6, yet doubling the pair's area by width or by length moves sample 6 only
    to -17.0 or -25.0 mV; the area law of entry 22's shares does not hold for that term.
    Likely cause, not proven: at the strobe the pair draws its channel charge from the sum
    nodes (a kick of about 180 mV that the far plates follow, recovering in about 0.6 ns), so the
    decision is taken on a nearly floating node, and a mismatch of that charge, which grows with
    the pair's area, moves it far more than the charge over the far-plate capacitance. Levers
    it points to: a stiff sum node at the strobe (larger far-plate switches, which cost integ1's
    settling) or an input stage whose channel charge does not change at the strobe (a
    continuously biased preamplifier). Not fixed; the committed comparator is unchanged. Also
    seen: sample 4 reads 0.83 mV (0.24 mV with attempt 15), the near-zero pattern of entry 22,
    not traced; if the bisection hides a negative offset there, the sigma is higher still.
47. **The gains' swing check with the measured comparator sigma.** column/gains.py's patterns
    with the committed gains, comparators at +-3 sigma about a mean of 33.15 mV: with sigma
    16.35 mV (the figure tests/test_gains.py takes) the largest swings are 0.703/0.477 V
    (outward) and 0.800/0.734 V (inward) on x1/x2; with 22.65 mV they are 0.727/0.567 V and
    0.840/1.091 V: inward, both pass the gains' 0.8 V budget, and x2 reaches 1.09 V (a scratch
    run of column/gains.py; the test is not changed). The model's ramp rows use +-45 mV and do
    not see it; the transistor runs, with no comparator mismatch, do not either.
48. **Comparator offset: the StrongARM's input pair on the floating sum node (entries 22, 43, 46),
    fixed.** Cause: the StrongARM's gates were the sum nodes themselves. At the strobe the pair
    takes its channel charge from nodes that float in phi1, so a mismatch of that charge, which
    grows with the pair's area, is left on the sum node and seen by y times the summer's
    division (6.62); no size of pair or latch got the bench's ten samples under 21.89 mV
    (entry 46). Fix (attempt 17): a continuously biased preamplifier ahead of each StrongARM
    (xschem/preamp.sch): an NMOS pair of 10/1 um on PMOS diode loads of 2/2 um (gain 4.80 to
    4.91 at the four sign-off corners with a 10 uA reference, scratch DC runs), a 20 uA tail from the bias cell's reference gate VBN (a new
    port of bias and of the quantizer), and input offset storage: while P2D is high each input is
    tied to its own device's drain, so the sum node resets to the stage's own level (about
    1.8 V at tt, 1.48 V at ss_cold, in place of VCM) with the stage's offset stored on it, and
    the StrongARM's offset and strobe kick reach y divided by the gain. The summer's sum-node
    resets to VCM moved into the preamplifier as its auto-zero switches, opened in PD (a NOR of
    P2DB and PD), where its own PD switches hold the sum nodes at VCM. The StrongARM is unchanged.
    Comparator bench, 10 samples at tt (schematic, scratch run of this tree): sigma 6.12 mV,
    samples 13.4 to 33.3 mV (mean 24.2 mV; 26.1 mV with no mismatch), against 22.65 mV for the
    StrongARM alone; the prototype with the same devices in another netlist order drew 6.16 mV.
    Decisions at 1 mV: 3.42 to 3.48 ns at tt; nominal 3.91 ns at ss_cold (3.56 before) and
    3.35 ns at ff_hot; clkgen bench DAC-gate slack 0.609 ns at ss_cold and 0.620 ns at ff_hot
    (0.887 and 0.332 before). Power-down 0.775 uA at ff_hot, pd_nodes_driven 0.012 mV; settle
    19.06 ns at ss_cold (extracted integ1; 20.69 ns before, the cause of the change not
    traced). The corner and clkgen figures come from the prototype (the same devices, scratch
    netlists). The gains' swing check with the ten samples: outward 0.650/0.423 V, inward
    0.751/0.476 V on x1/x2 against 0.8 V (tests/test_gains.py). The clean-clone CI of 99ddab1 drew the same
    ten samples (6.117095 mV, comparator_offset and its 13.5 mV stretch met) and put the
    DAC-gate slack at 0.5708 ns (ss_hot) to 0.737 ns (tt).
49. **integ1.toml's settle runs stopped on the preamplifier.** The settle deck includes the leaf
    cells around integ1 itself for integ1.toml, which lists integ1 alone; the preamplifier was
    not among those includes, so in the CI of 99ddab1 its four runs stopped on the unknown
    subcircuit (SIGNOFF FAIL, exit 2) while column.toml, which lists the cell, passed. The
    scratch runs before it were all column.toml's. Fix: the include (69eb76e).
50. **The wake-up bench stopped at the sf_cold crossing ('timestep too small').** `make
    crossings` on 69eb76e: the wakeup run at sf_cold (sf, AVDD 3.6 V, -40 C) stopped 61 ns into
    the supply ramp, while PD is high. In scratch runs of the same bench and corner, the tree
    before the margins (de9c927) and the committed tree with two PMOS of 1/0.45 um that pull
    each preamplifier's outputs to AVDD while PD is high both went past that point: each ran 88 s
    of CPU without stopping, against the 20 s of transient analysis after which the committed
    tree stopped; both were stopped there, not run to the end (low-priority runs beside a CI).
    Likely cause, not proven: in PD the preamplifier's outputs and its tail node are held only
    by leakage (the tail is off and its diode loads carry no current), so they are not driven
    as the rest of the macro's nodes are. Not fixed in this tree: the pull-ups add devices ahead
    of most of the quantizer's in the netlist, so every mismatch sample draws anew and each
    figure quoted from the CI of 99ddab1 would need a new CI, which did not fit the session
    (signoff/pending, preamp_pd_outputs).
51. **Power-down: the input pairs' tails floated.** The specification asks that no node float
    while PD is high. Both OTAs' TAIL (the PMOS pair's common source) had no PD device: M9 is
    off, and the pair, its gates and drains at VSS, carries only M9's leakage. Each StrongARM's
    T had none either: M1 is off with CK low, and T follows the preamplifier's outputs through
    the input pair. The power-down bench read only the six comparator inputs. It now reads the
    five tails as well (pd_tails_driven: the distance from the rail each should be held to, in
    both leakage windows). On the tree before the fix (b1f123e's circuits, extracted integ1,
    scratch runs of that bench): 1042.6 mV at ff_hot and 1462.5 mV at ss_cold, the OTA tails
    at 0.95 to 1.13 V, the StrongARM tails 1.02 to 1.46 V below AVDD, each moving by up to
    22.7 mV within a 0.78 us window.
    Fix: in ota1 and ota2 an NMOS of 1/0.45 um from TAIL to VSS, gated by PD (M49): with its
    gates and drains at VSS the pair stays off, where a pull-up to AVDD would conduct into FN
    and FP. In the StrongARM a PMOS of 1/0.45 um from T to AVDD, gated by PDB (MPD, on a new
    port PDB that the quantizer feeds from PDOB): the pair's gates lie below AVDD, so it stays
    off, where a pull-down to VSS would conduct through the pair and the reset devices. integ1
    redrawn with M49 at the end of ota1's row of small NMOS (its track shares a height with
    CMC's; the size stays 333.1 x 222.3 um); `signoff run signoff/integ1.toml --only drawn`:
    DRC and LVS pass. Scratch runs of the power-down bench on the fixed tree: pd_tails_driven
    0.0042 mV at ff_hot and 0.00077 mV at ss_cold, no tail moving by more than 0.3 uV in a
    window; pd_current 0.7718 uA at ff_hot (0.7754 before). The comparator bench at tt draws
    its ten samples anew (the added MOS move the draws): sigma 7.85 mV, samples 11.6 to
    41.7 mV outward, mean 25.6 mV; with those, the gains' swings stay at 0.654/0.425 V outward
    and 0.751/0.477 V inward on x1/x2 against 0.8 V (tests/test_gains.py). The clean-clone CI
    of 67dd3fe: column.toml and integ1.toml SIGNOFF PASS, pd_tails_driven 0.0008 to 0.0042 mV
    over the four corners, pd_current 0.7718 uA at ff_hot, the comparator's figures as in the
    scratch run, ota1's noise excess 1.529 to 1.579 and its 10 % swing 0.749, 0.991, 0.565 and
    0.454 V at tt, ss_cold, ss_hot and ff_hot (0.747, 0.992, 0.568 and 0.455 V before), the
    run 74 minutes.
    The crossings on 67dd3fe hold the tails within 0.0031 mV of their rails at all four; the
    wake-up bench at sf_cold still stops in its supply ramp (entry 50), as the preamplifiers'
    outputs are left as they were.
