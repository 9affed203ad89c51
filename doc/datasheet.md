# abode-column datasheet

abode-column is a hard macro that converts one column of a CMOS image sensor: a held
differential pixel level in, a stream of 2-bit codes out, which your column logic decimates
into one sample. It is an incremental (reset) second-order switched-capacitor delta-sigma
converter with input feedforward, in IHP SG13G2: the analog section on sg13_hv MOS at 3.3 V,
the sequencer on sg13g2_stdcell at 1.2 V.

- 64 loop cycles a conversion at 12.8 MHz; 67 cycles a frame, 191 kS/s back to back
- full scale 1.6 V differential (+-0.8 V around VCM = 1.5 V)
- 2-bit code a cycle; a CoI2 decimator for your column logic is supplied (rtl/column_decim.sv)
- 16-cycle wake-up from power-down; power-down current under 1 uA from both supplies
- element rotation of the first DAC's three units as a mode (pin ROT): the units' mismatch is
  shaped out of the conversion, CODE and the decimation unchanged
- AVDD 3.0 to 3.6 V, DVDD 1.08 to 1.32 V, -40 to 85 C

Every figure on this page names the run that made it and says whether it comes from the
real-number model, the schematic or the extracted layout of the first integrator (integ1, the
one drawn block). Rows not met stand in signoff/pending with their reasons; this page lists
them under "Limitations".

## Pins

| pin | direction | domain | what you connect |
|---|---|---|---|
| AVDD | supply | 3.3 V | analog supply, 3.0 to 3.6 V |
| DVDD | supply | 1.2 V | logic supply, 1.08 to 1.32 V |
| VSS | supply | | the one ground of both domains (one substrate) |
| INP, INN | input | analog | the held pixel level, INP = VCM + u/2, INN = VCM - u/2, \|u\| <= 0.8 V; specified with a 1 kOhm source a side |
| VCM | input | analog | 1.5 V common mode; specified with a 25 Ohm source |
| VREFP, VREFN | input | analog | VCM + 0.45 V and VCM - 0.45 V (span 0.9 V, wider than the input range so that the loop stays bounded at the range's edges); 25 Ohm sources |
| CLK | input | 1.2 V | 12.8 MHz, 50 % duty; gated inside the macro while PD is high |
| PD | input | 1.2 V | high: every branch off, every node driven but the comparators' preamplifier outputs and tail nodes (Limitations), outputs low. Hold PD high while the supplies come up: PD is the sequencer's only reset. |
| START | input | 1.2 V | sampled at each CLK rise; starts a frame when READY is high and no frame runs |
| ROT | input | 1.2 V | high: the first DAC's units rotate (below); registered at the CLK rise whose START opens a frame, so a change mid-frame waits for the next frame; low: no rotation, the macro converts as without the pin |
| CODE[1:0] | output | 1.2 V | the loop's code of each cycle, 0 to 3 (the number of comparators above threshold) |
| VALID | output | 1.2 V | high for the 64 codes of a frame |
| READY | output | 1.2 V | rises 16 CLK cycles after PD falls; low while PD is high |

Inner ports, clock phases and cell interfaces: doc/interfaces.md.

## Transfer

After the 64 codes code_n (n = 0..63) of a frame, the input estimate is

    u_hat = 0.9 V * (SUM - 3120) / 3120,   SUM = sum((64 - n) * code_n)  (0 .. 6240)

SUM is what rtl/column_decim.sv outputs (two cascaded accumulators, 13 bits), and what
column/decimate.py computes in Python. The error of an ideal loop is its quantisation
residue, under 0.1 mV rms over the range (column/gains.toml, model).

## Timing of a frame (T = 78.125 ns, edges are CLK rises)

| edge | what happens |
|---|---|
| E0 | START seen high with READY high and no frame running; ROT registered as the frame's mode |
| E2 | the integrators' reset (RST_INT) is released, inside the next phi1 |
| E3 .. E66 | CODE carries code 0 .. 63 with VALID high |
| E66 | the integrators are reset again |
| E67 | VALID falls, CODE returns to 0; a START seen here starts the next frame at once |

Read CODE and VALID at the rising CLK edge after they change: both are register outputs of the
sequencer (rtl/column_seq.sv). START is ignored before READY and while a frame runs. The pixel
level must be held from E0 to E66; the converter samples it in every phi1 (CLK high).

## Power-down and wake-up

PD high gates the clock at the pin, holds every register of the sequencer at reset (CODE,
VALID, READY low), turns off the bias generator and both OTAs, keeps the comparators in reset and
drives every analog node (integrators shorted, the summer's plates and the comparators' sum
nodes held at VCM, the OTAs' input-pair tails at VSS and the StrongARMs' at AVDD, the
preamplifiers' tail currents off) but the preamplifiers' outputs and tail nodes, which only leakage
holds (Limitations). PD is asynchronous. After PD
falls, the bias generator restarts on its own (its start-up re-arms at each PD fall) and READY
rises at the 16th CLK rise; the bias is then within 1 % of its final value at every corner
(table below). Apply START only after READY.

Hold PD high while the supplies come up: PD is the sequencer's only reset. No register of
rtl/column_seq.sv is reset at power-up, so with PD low from the start the counter, VALID and
READY begin wherever the supplies leave them: a frame of codes that no START asked for, and a
READY that no wake-up count preceded, can follow.

## Element rotation (ROT)

With ROT low, unit i of the first DAC follows comparator i, and the three units' mismatch
adds a fixed, input-dependent error to the conversion (the ramp rows' 3-sigma units). With ROT
high the units rotate (data-weighted averaging): a pointer p in {0, 1, 2} names the first unit
of the cycle, the k = CODE units p, p + 1, ... (mod 3) go to VREFP and the others to VREFN, and
p then moves on by k. Each unit is then used as often as the others over a frame, within one
use, and the units' error enters the conversion as a first difference that the decimation
weights all but cancel (architecture, section 9: at most 64 E_max / 2080). CODE stays the
number of comparators above threshold, so your decimation does not change.

- **Mode.** ROT is registered at E0, the CLK rise whose START opens a frame, and holds for the
  frame. The frame's reset puts p at 0 (unit 0 first), so every conversion starts alike and a
  conversion keeps no memory of the last; PD high or ROT low holds p at 0.
- **Pointer.** p is a one-hot register of three flops in the sequencer, moved at the CLK rise
  that registers CODE (the same edge), and carried to the DAC gates by three level shifters.
  The gates take it through pass gates open in phi1 and hold it through phi2, so the units
  never change while the DAC is closed (doc/failures.md, entry 40).
- **DAC gate timing.** The rotation sits inside the gate that closes each unit at P2D, one
  complex gate a unit and rail, so the decision-to-DAC path keeps one gate level. The clkgen
  bench (benches/clkgen.sp) gives the time from a 1 mV decision's driver node crossing
  mid-rail to the P2D rise, with ROT low and high, at every corner (dac_gate_slack in the
  table below; the project holds it to at least 0.3 ns).
- **Power.** Three level shifters, three flops and the larger gates: when the rotation was
  built, the active power at tt with ROT low was 2.7639 mW at u = 0.013 V (2.7582 mW before it,
  CI of e00a90b) and with ROT high 2.7788 mW at u = -0.41 V (CI of 56f0a89), and the power-down
  current at ff_hot rose from 0.619 to 0.769 uA (against 1 uA), the added devices' leakage at
  85 C. With the margins' ota1, the comparators' preamplifiers (next sections) and the input
  pairs' PD devices the figures are 3.2255 mW with ROT low, 3.2425 mW with ROT high and
  0.7718 uA (CI of 67dd3fe).

Every rotation row beside its ROT-low twin, from the same sign-off run as the performance
table below (the ramp rows from the same block runs and the same 3-sigma units in both modes,
in each mode the sign pattern worst in rms, the peak rows giving that pattern's peak; function_rot and its twins at u = -0.41 V, one conversion, at
tt and ss_cold, where the ROT-low rows take the three inputs of the function row):

<!-- rotation: begin -->
<!-- generated by column/results.py --rotation from build/signoff/column/spec/values.csv and the clkgen runs' post.log; do not edit by hand -->

| row | ROT | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| ramp_rms | low | <= 0.25 mV | 0.1429 E | 0.1401 E | 0.1431 E | 0.1446 E |
| ramp_rms_rot | high | <= 0.25 mV | 0.09281 E | 0.09171 E | 0.09231 E | 0.09282 E |
| ramp_peak | low | <= 1.2 mV | 0.6624 E | 0.495 E | 0.6594 E | 0.4848 E |
| ramp_peak_rot | high | <= 1.2 mV | 0.3348 E | 0.3279 E | 0.3269 E | 0.335 E |
| function | low | <= 1 %FS | 0.012 E | 0.03 E | 0.03 E | 0.012 E |
| function_rot | high | <= 1 %FS | 0.006 E | 0.006 E |  |  |
| model_agreement | low | <= 0.3 %FS | 0 E | 0.018 E | 0.018 E | 0 E |
| model_agreement_rot | high | <= 0.3 %FS | 0 E | 0 E |  |  |
| code_matches_dac | low | <= 0 count | 0 E | 0 E | 0 E | 0 E |
| code_matches_dac_rot | high | <= 0 count | 0 E | 0 E |  |  |
| dac_gate_slack (slack_norot_ns) | low | >= 0.3 ns | 0.7403 S | 0.6808 S | 0.5741 S | 0.6706 S |
| dac_gate_slack (slack_rot_ns) | high | >= 0.3 ns | 0.7368 S | 0.6771 S | 0.5711 S | 0.6677 S |

S: schematic; E: the extracted integ1 in the run (the rest of the macro schematic).
<!-- rotation: end -->

The rotation table is written by `python3 -m column.results build/signoff/column/spec/values.csv
--config signoff/column.toml --rotation --into doc/datasheet.md` (the clkgen rows from that
run's clkgen post logs, each mode's slack beside the worse one that dac_gate_slack judges).

![Ramp error of the model at tt with ROT low and ROT high, same block runs and 3-sigma units](img/ramp_rotation.png)

## Comparators

Each of the three comparators is a continuously biased preamplifier (xschem/preamp.sch, gain
about 4.9) ahead of a StrongARM latch with an SR latch behind it. In P2D, the summer's reset
phase, the preamplifier ties each input to its own device's drain (auto-zero): the summer's sum
nodes reset to the preamplifier's level, about 1.8 V at tt, with its offset stored on them, and
in phi1 it amplifies the sum nodes into the StrongARM, whose own offset and strobe kick are
divided by the gain. The StrongARM strobes at the CLK fall; its decision reaches the first DAC
through clkgen's P2D gates.

- **Offset.** The outer comparator (threshold +0.6 V) in the comparator bench, ten fixed-seed
  mismatch samples at tt, schematic, CI of 67dd3fe: trip points 11.6 to 41.7 mV outward of the
  threshold referred to y, mean 25.6 mV, sigma 7.85 mV against the project's 15 mV (and its
  13.5 mV stretch). The StrongARM alone on the sum nodes read 14.70 and 22.65 mV over two sets
  of ten samples (doc/failures.md, entries 43, 46 and 48). The gains hold the swings with
  three of these sigmas on every threshold, outward and inward (tests/test_gains.py).
- **Decision time.** A decision 1 mV past the trip point (referred to y) reaches the driver
  node 3.43 to 3.46 ns after the CLK fall at tt (the same samples), and the DAC gate it
  selects settles 0.571 ns (ss_hot) to 0.737 ns (tt) before P2D rises (dac_gate_slack, clkgen
  bench, schematic, CI of 67dd3fe; at least 0.3 ns, stretch 0.33 ns). At the crossings beyond
  the sign-off corners the decision leads the P2D rise by only 0.34 ns (ss_cold_rc) and 0.38 ns
  (fs_hot), against 1.0 ns at fs_hot before the preamplifier (comparator bench, nominal;
  doc/crossings.md): at AVDD = 3.0 V with slow PMOS the preamplifier's output level, and with
  it the StrongARM's drive, is lowest (not traced further).
- **Power.** The three preamplifiers draw 20 uA each from AVDD (0.198 mW at 3.3 V), their
  tails mirrored from the bias cell's reference (port VBN) and off in PD. In PD each
  StrongARM's tail is held at AVDD (pd_tails_driven).

## First integrator: settling and swing

ota1's output branch carries 100 uA a side (doc/failures.md, entry 44). The settle bench's
0.4 V step settles to 0.05 % within 13.99, 19.18, 23.49 and 13.11 ns at tt, ss_cold, ss_hot and
ff_hot (extracted integ1, CI of 67dd3fe) against 30 ns, inside the project's 27 ns stretch.

The level at which ota1's differential gain falls by 10 % (ota1_loop: ota1's output swept
through its DC loop, column/swing.py) beside the largest |x1| that the converter's transistor
runs reach at that corner (its corner runs, and at tt its mismatch samples and rotation run),
from the same sign-off run as the performance table:

<!-- swing: begin -->
<!-- generated by column/results.py --swing from the ota1_loop and converter runs' post.log; do not edit by hand -->

| corner | ota1's 10 % swing (V, differential) | largest \|x1\| on transistors (V) | room (V) | converter runs |
|---|---|---|---|---|
| tt | 0.749 | 0.934 | -0.185 | 16 |
| ss_cold | 0.991 | 0.888 | +0.103 | 4 |
| ss_hot | 0.565 | 0.845 | -0.280 | 3 |
| ff_hot | 0.454 | 0.621 | -0.167 | 3 |
<!-- swing: end -->

The largest x1 passes ota1's 10 % level at tt, ss_hot and ff_hot in the converter's runs, where
ota1's gain is lower than at small swing; the function rows are met in those same runs. How
many cycles lie past the level was not counted. No swing row is set (design review R21); the
plan's +-1 V for ota1 stands open in signoff/pending (ota1_swing).

## Sequencer timing

The sequencer (rtl/column_seq.sv, 64 kit cells with the rotation pointer) goes through the kit's stock OpenROAD
flow (flow/run_flow.sh) with these constraints (flow/column_seq/column_seq.sdc), which your
column logic must meet: START, ROT and PD launched from the CLK rise, at most T/2 = 39 ns later;
CODE, VALID and READY valid 2 ns before the CLK fall that follows the rise that launched them,
and held to the next rise; a 30 fF load on each output. PD is asynchronous to the registers: its
release is timed as recovery and removal. The flow routes with no violation and times the
block at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a 5 % derate
(the flow rows below).

## Performance

Every row of the specification and of the project's own reviews, from one `signoff run
signoff/column.toml`: that of the clean-clone CI of 67dd3fe (E: a figure from runs that hold
the extracted integ1, the rest of the macro schematic; S: no extracted cell in the run, which
for the logic and flow rows means RTL in Icarus and the sequencer through the stock OpenROAD
flow).

<!-- results: begin -->
<!-- generated by column/results.py from build/signoff/column/spec/values.csv; do not edit by hand -->

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| ramp_rms | <= 0.25 mV | 0.1429 E | 0.1401 E | 0.1431 E | 0.1446 E |
| ramp_peak | <= 1.2 mV | 0.6624 E | 0.495 E | 0.6594 E | 0.4848 E |
| noise | <= 30 uV | 18.38 E | 17.68 E | 17.68 E | 19.3 E |
| settling | <= 30 ns | 13.99 E | 19.18 E | 23.49 E | 13.11 E |
| function | <= 1 %FS | 0.012 E | 0.03 E | 0.03 E | 0.012 E |
| bias_at_ready | <= 1 % | 0.08827 E | 0.09322 E | 0.1719 E | 0.122 E |
| pd_current | <= 1 uA | 0.1701 E | 0.1419 E | 0.1475 E | 0.7718 E |
| active_power | <= 5.3 mW | 3.225 E |  |  |  |
| ramp_rms_stretch (stretch) | <= 0.18 mV | 0.1429 E | 0.1401 E | 0.1431 E | 0.1446 E |
| noise_stretch (stretch) | <= 20 uV | 18.38 E | 17.68 E | 17.68 E | 19.3 E |
| function_tt | <= 1 %FS | 0.012 E |  |  |  |
| function_mismatch | <= 1 %FS | 0.3005 E |  |  |  |
| ready_delay | >= 16 and <= 16 cycles | 16 E | 16 E | 16 E | 16 E |
| bias_startup | <= 1 % | 3.925e-12 S | 2.385e-14 S | 0 S | 2.481e-14 S |
| bias_startup_mismatch | <= 1 % | 1.517e-09 S |  |  |  |
| ota1_dm_pm | >= 60 deg | 91.18 E | 94.91 E | 100.4 E | 89.42 E |
| ota1_cm_pm | >= 45 deg | 96.43 E | 95.95 E | 97.01 E | 97.29 E |
| ota2_dm_pm | >= 60 deg | 86.79 S | 89.58 S | 93.51 S | 85.08 S |
| ota2_cm_pm | >= 45 deg | 89.43 S | 89.63 S | 90.44 S | 89.54 S |
| model_agreement | <= 0.3 %FS | 0 E | 0.018 E | 0.018 E | 0 E |
| logic_bench | <= 0 count | 0 S |  |  |  |
| logic_reset | <= 0 count | 0 S |  |  |  |
| flow_violations | <= 0 count | 0 S |  |  |  |
| flow_setup_slack | >= 0 ns | 31.13 S |  |  |  |
| flow_hold_slack | >= 0 ns | 0.1596 S |  |  |  |
| ramp_rms_rot | <= 0.25 mV | 0.09281 E | 0.09171 E | 0.09231 E | 0.09282 E |
| ramp_peak_rot | <= 1.2 mV | 0.3348 E | 0.3279 E | 0.3269 E | 0.335 E |
| ramp_rms_rot_stretch (stretch) | <= 0.18 mV | 0.09281 E | 0.09171 E | 0.09231 E | 0.09282 E |
| function_rot | <= 1 %FS | 0.006 E | 0.006 E |  |  |
| code_matches_dac_rot | <= 0 count | 0 E | 0 E |  |  |
| model_agreement_rot | <= 0.3 %FS | 0 E | 0 E |  |  |
| dac_gate_slack | >= 0.3 ns | 0.7368 S | 0.6771 S | 0.5711 S | 0.6677 S |
| dac_gate_slack_stretch (stretch) | >= 0.33 ns | 0.7368 S | 0.6771 S | 0.5711 S | 0.6677 S |
| dac_gate_selection | <= 0 count | 0 S | 0 S | 0 S | 0 S |
| dac_gate_glitches | <= 0 count | 0 S | 0 S | 0 S | 0 S |
| code_matches_dac | <= 0 count | 0 E | 0 E | 0 E | 0 E |
| pd_nodes_driven | <= 5 mV | 0.01078 E | 0.01009 E | 0.02585 E | 0.01161 E |
| pd_tails_driven | <= 5 mV | 0.0008643 E | 0.0007735 E | 0.001569 E | 0.004183 E |
| settling_stretch (stretch) | <= 27 ns | 13.99 E | 19.18 E | 23.49 E | 13.11 E |

S: schematic; E: the extracted integ1 in the run (the rest of the macro schematic).

| item | status | signoff's words |
|---|---|---|
| ramp_rms | pass | 0.144629 mV (at most 0.25) at ff_hot; 4 values from 0.14011 to 0.14463 |
| ramp_peak | pass | 0.662442 mV (at most 1.2) at tt; 4 values from 0.48477 to 0.66244 |
| noise | pass | 19.295 uV (at most 30) at ff_hot temp=85; 4 values from 17.678 to 19.295 |
| settling | pass | 23.488 ns (at most 30) at ss_hot; 4 values from 13.109 to 23.488 |
| function | pass | 0.03 %FS (at most 1) at ss_cold u=-0.79; 12 values from 0.0012 to 0.03 |
| bias_at_ready | pass | 0.171855 % (at most 1) at ss_hot; 4 values from 0.088271 to 0.17186 |
| pd_current | pass | 0.771825 uA (at most 1) at ff_hot; 4 values from 0.14189 to 0.77182 |
| active_power | pass | 3.2255 mW (at most 5.3) at tt u=0.013; 3 values from 3.2154 to 3.2255 |
| function_tt | pass | 0.012 %FS (at most 1) at tt u=-0.79; 3 values from 0.0012 to 0.012 |
| function_mismatch | pass | 0.3005 %FS (at most 1) at tt frames=1 u=-0.79 sample 3; 12 values from 0.0553 to 0.3005 |
| ready_delay | pass | 16 cycles (at least 16, at most 16) at tt; 4 values from 16 to 16 |
| bias_startup | pass | 3.92496e-12 % (at most 1) at tt; 4 values from 0 to 3.925e-12 |
| bias_startup_mismatch | pass | 1.51723e-09 % (at most 1) at tt sample 8; 10 values from 1.6832e-14 to 1.5172e-09 |
| ota1_dm_pm | pass | 89.4212 deg (at least 60) at ff_hot; 4 values from 89.421 to 100.37 |
| ota1_cm_pm | pass | 95.9525 deg (at least 45) at ss_cold; 4 values from 95.953 to 97.292 |
| ota2_dm_pm | pass | 85.0827 deg (at least 60) at ff_hot; 4 values from 85.083 to 93.511 |
| ota2_cm_pm | pass | 89.4313 deg (at least 45) at tt; 4 values from 89.431 to 90.439 |
| model_agreement | pass | 0.018 %FS (at most 0.3) at ss_cold u=-0.79; 12 values from 0 to 0.018 |
| logic_bench | pass | 0 count (at most 0) at tt |
| logic_reset | pass | 0 count (at most 0) at tt |
| flow_violations | pass | 0 count (at most 0) at tt |
| flow_setup_slack | pass | 31.1332 ns (at least 0) at tt |
| flow_hold_slack | pass | 0.1596 ns (at least 0) at tt |
| ramp_rms_rot | pass | 0.0928249 mV (at most 0.25) at ff_hot; 4 values from 0.091705 to 0.092825 |
| ramp_peak_rot | pass | 0.334986 mV (at most 1.2) at ff_hot; 4 values from 0.32694 to 0.33499 |
| function_rot | pass | 0.006 %FS (at most 1) at tt frames=1 rot=1 u=-0.41; 2 values from 0.006 to 0.006 |
| code_matches_dac_rot | pass | 0 count (at most 0) at tt frames=1 rot=1 u=-0.41; 2 values from 0 to 0 |
| model_agreement_rot | pass | 0 %FS (at most 0.3) at tt frames=1 rot=1 u=-0.41; 2 values from 0 to 0 |
| dac_gate_slack | pass | 0.5711 ns (at least 0.3) at ss_hot; 4 values from 0.5711 to 0.7368 |
| dac_gate_selection | pass | 0 count (at most 0) at tt; 4 values from 0 to 0 |
| dac_gate_glitches | pass | 0 count (at most 0) at tt; 4 values from 0 to 0 |
| code_matches_dac | pass | 0 count (at most 0) at tt u=-0.79; 12 values from 0 to 0 |
| pd_nodes_driven | pass | 0.0258536 mV (at most 5) at ss_hot; 4 values from 0.010087 to 0.025854 |
| pd_tails_driven | pass | 0.00418282 mV (at most 5) at ff_hot; 4 values from 0.00077352 to 0.0041828 |
| comparator_offset | pass | 7.846886 mV (at most 15) at tt, sigma of 10 samples |
<!-- results: end -->

The table above is written by `python3 -m column.results build/signoff/column/spec/values.csv
--config signoff/column.toml --report build/signoff/column/report.json --into doc/datasheet.md`
from the run that it names. Each cell is the worst value at that corner over the converter's
three inputs and, at tt, the mismatch samples. Corners: tt 3.3 V 27 C; ss_cold 3.0 V -40 C;
ss_hot 3.0 V 85 C; ff_hot 3.6 V 85 C (logic 1.2 / 1.08 / 1.08 / 1.32 V); noise and settling
at 85 C where the specification says so. The ramp rows come from the real-number model
(model/column_model.sv) with its parameters from block runs at the same corner on the extracted
integ1, the first DAC's three units at +-3 sigma of the kit's cap_cmim mismatch for the unit
as drawn (0.030 % a unit, both halves averaged) and the comparator thresholds at +-45 mV (three
times the comparator row's bound). Of the 64 sign patterns of units and thresholds,
column/model.py keeps the one with the largest rms error: ramp_rms is that pattern's rms error
and ramp_peak that same pattern's peak error, not the largest peak over the 64 patterns, which
model_ramp prints apart as peak_error_any_pattern_mv (0.672, 0.559, 0.669 and 0.558 mV at tt,
ss_cold, ss_hot and ff_hot in the same run, against 1.2 mV). The logic and flow
rows have no corner: the logic bench is RTL in Icarus, and the flow times its own slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate.

## Curves

![Ramp error of the model at tt in the worst DAC and threshold pattern](img/ramp_error.png)

![Integrator outputs over the wake-up and two conversions back to back at u = 0.013 V, converter bench at tt (CI of 67dd3fe), extracted integ1](img/converter_states.png)

![First-integrator settling at ss_cold, settle bench, extracted integ1](img/settle_step.png)

![Noise shares at each corner, noise bench (.noise estimate), extracted integ1](img/noise_shares.png)

![integ1 as drawn in Magic (layout/integ1.tcl)](img/integ1_layout.png)

Each plot is made by `python3 -m column.plots RUNS_DIR` from the run folders of the signoff run
named above (converter at tt and u = 0.013 V, settle at ss_cold, noise at every corner,
model_ramp at tt in both modes, for this plot and the rotation section's); the layout image by `make layout-png`.

## Limitations

Open items, each with its reason, stand in signoff/pending (CI prints it). What a designer
who integrates the macro should know:

- **Comparator noise and offset.** The comparator bench and the converter's runs are noiseless
  transients. The auto-zero samples the preamplifier's noise on each 0.25 pF sum node every
  cycle: about 1 mV rms referred to y by a hand estimate (kT/C on both sum nodes, times the
  summer's division), against the offsets of tens of mV that the gains already hold; it is not
  simulated. The comparators' mean offset, 25.6 mV outward at tt (the samples above), is not
  trimmed; the ramp rows assume thresholds at +-45 mV, three times the comparator row's bound.
- **Power-down nodes.** In PD the comparators' preamplifier outputs and tail nodes are held only
  by leakage. At the sf_cold crossing the wake-up bench stopped in its supply ramp with PD high
  (doc/crossings.md; doc/failures.md, entry 50); pull-ups on the outputs in PD are the planned
  fix (signoff/pending, preamp_pd_outputs). The power-down current and the sum nodes' distance
  from VCM in PD are met at every sign-off corner (table above).
- **Quantizer power.** The preamplifiers alone take 0.198 mW of the plan's 0.2 mW for the
  whole quantizer, which with the StrongARMs' switching is over it (signoff/pending,
  quantizer_power); the macro's active power, 3.2254 mW at
  tt, is inside its 5.3 mW row.
- **What is drawn.** Only the first integrator (integ1) is drawn and extracted (capacitance
  only); every other block is simulated from its schematic with estimated wire loads.
- **Noise** is an estimate from .noise on the extracted first integrator, scaled by the
  decimation weights: ngspice has no periodic noise analysis, and its devices are silent in
  transient. The model's per-cycle noise is sized from the same estimate.
- **The model** takes OTA gain, time constant, slew (ota1 only), settling window and noise
  from block runs at the same corner; the integrators' clipping level (1.0 V differential) is
  an estimate, and ota2's slew is not modelled. It agrees with the transistors within 0.3 %FS
  at the converter's three inputs at every corner, in both conversions of each run
  (model_agreement).
- **Sequencer power** in the converter's active power: the converter bench co-simulates the
  sequencer, so its own switching (3.3 to 6.9 uW on transistors, doc/failures.md, entry 27)
  is not in the figure.

## Files

| what | where |
|---|---|
| leaf cells (xschem) | xschem/*.sch, netlisted by `make netlist` |
| levels above the leaves | spice/*.spice (adc_column is the macro) |
| sequencer, decimator (SystemVerilog) | rtl/column_seq.sv, rtl/column_decim.sv |
| real-number model | model/column_model.sv, model/column_ramp_tb.sv; parameters from column/model.py |
| benches | benches/*.sp (ngspice), rtl/tb/column_logic_tb.sv (Icarus), flow/run_flow.sh (ORFS) |
| layout of integ1 | layout/integ1.tcl (Magic) |
| sign-off configurations | signoff/column.toml (the macro), signoff/integ1.toml (the drawn core) |
| measurements | column/*.py, tested in tests/ |
