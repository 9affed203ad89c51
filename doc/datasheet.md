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
| PD | input | 1.2 V | high: every branch off, every node driven, outputs low |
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
drives every analog node (integrators shorted, summer held at VCM). PD is asynchronous. After PD
falls, the bias generator restarts on its own (its start-up re-arms at each PD fall) and READY
rises at the 16th CLK rise; the bias is then within 1 % of its final value at every corner
(table below). Apply START only after READY.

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
- **Power.** Three level shifters, three flops and the larger gates: at tt the active power
  with ROT low is 2.7639 mW at u = 0.013 V (2.7582 mW before the rotation was built, CI of
  e00a90b), and with ROT high 2.7788 mW at u = -0.41 V (CI of 56f0a89). The power-down current
  at ff_hot rose from 0.619 to 0.769 uA (against 1 uA): the added devices' leakage at 85 C.

Every rotation row beside its ROT-low twin, from the same sign-off run as the performance
table below (the ramp rows from the same block runs and the same 3-sigma units in both modes,
each mode's worst sign pattern; function_rot and its twins at u = -0.41 V, one conversion, at
tt and ss_cold, where the ROT-low rows take the three inputs of the function row):

<!-- rotation: begin -->
<!-- generated by column/results.py --rotation from build/signoff/column/spec/values.csv and the clkgen runs' post.log; do not edit by hand -->

| row | ROT | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| ramp_rms | low | <= 0.25 mV | 0.1423 E | 0.1431 E | 0.144 E | 0.1432 E |
| ramp_rms_rot | high | <= 0.25 mV | 0.09251 E | 0.0923 E | 0.09263 E | 0.09301 E |
| ramp_peak | low | <= 1.2 mV | 0.6602 E | 0.4509 E | 0.6578 E | 0.662 E |
| ramp_peak_rot | high | <= 1.2 mV | 0.3336 E | 0.321 E | 0.3237 E | 0.3346 E |
| function | low | <= 1 %FS | 0.0661 E | 0.012 E | 0.03 E | 0.0661 E |
| function_rot | high | <= 1 %FS | 0.024 E | 0.012 E |  |  |
| model_agreement | low | <= 0.3 %FS | 0.0541 E | 0 E | 0.0361 E | 0.0541 E |
| model_agreement_rot | high | <= 0.3 %FS | 0.018 E | 0.018 E |  |  |
| code_matches_dac | low | <= 0 count | 0 E | 0 E | 0 E | 0 E |
| code_matches_dac_rot | high | <= 0 count | 0 E | 0 E |  |  |
| dac_gate_slack (slack_norot_ns) | low | >= 0.3 ns | 0.6537 S | 0.8899 S | 1.216 S | 0.3352 S |
| dac_gate_slack (slack_rot_ns) | high | >= 0.3 ns | 0.6498 S | 0.8866 S | 1.213 S | 0.3319 S |

S: schematic; E: the extracted integ1 in the run (the rest of the macro schematic).
<!-- rotation: end -->

The rotation table is written by `python3 -m column.results build/signoff/column/spec/values.csv
--config signoff/column.toml --rotation --into doc/datasheet.md` (the clkgen rows from that
run's clkgen post logs, each mode's slack beside the worse one that dac_gate_slack judges).

![Ramp error of the model at tt with ROT low and ROT high, same block runs and 3-sigma units](img/ramp_rotation.png)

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
signoff/column.toml`: that of the clean-clone CI of 56f0a89 (E: a figure from runs that hold
the extracted integ1, the rest of the macro schematic; S: no extracted cell in the run, which
for the logic and flow rows means RTL in Icarus and the sequencer through the stock OpenROAD
flow).

<!-- results: begin -->
<!-- generated by column/results.py from build/signoff/column/spec/values.csv; do not edit by hand -->

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| ramp_rms | <= 0.25 mV | 0.1423 E | 0.1431 E | 0.144 E | 0.1432 E |
| ramp_peak | <= 1.2 mV | 0.6602 E | 0.4509 E | 0.6578 E | 0.662 E |
| noise | <= 30 uV | 17.69 E | 17.04 E | 17.04 E | 18.54 E |
| settling | <= 30 ns | 22.02 E | 29.82 E | 26.72 E | 16.1 E |
| function | <= 1 %FS | 0.0661 E | 0.012 E | 0.03 E | 0.0661 E |
| bias_at_ready | <= 1 % | 0.001539 E | 0.000918 E | 0.0005776 E | 0.07139 E |
| pd_current | <= 1 uA | 0.1717 E | 0.1435 E | 0.1494 E | 0.7694 E |
| active_power | <= 5.3 mW | 2.764 E |  |  |  |
| ramp_rms_stretch (stretch) | <= 0.18 mV | 0.1423 E | 0.1431 E | 0.144 E | 0.1432 E |
| noise_stretch (stretch) | <= 20 uV | 17.69 E | 17.04 E | 17.04 E | 18.54 E |
| function_tt | <= 1 %FS | 0.0661 E |  |  |  |
| function_mismatch | <= 1 %FS | 0.2284 E |  |  |  |
| ready_delay | >= 16 and <= 16 cycles | 16 E | 16 E | 16 E | 16 E |
| bias_startup | <= 1 % | 1.737e-14 S | 1.193e-14 S | 0 S | 2.481e-14 S |
| bias_startup_mismatch | <= 1 % | 1.811e-10 S |  |  |  |
| ota1_dm_pm | >= 60 deg | 86.19 E | 89.69 E | 94.74 E | 84.37 E |
| ota1_cm_pm | >= 45 deg | 95.26 E | 94.85 E | 95.86 E | 96.03 E |
| ota2_dm_pm | >= 60 deg | 86.79 S | 89.58 S | 93.51 S | 85.08 S |
| ota2_cm_pm | >= 45 deg | 89.43 S | 89.63 S | 90.44 S | 89.55 S |
| model_agreement | <= 0.3 %FS | 0.0541 E | 0 E | 0.0361 E | 0.0541 E |
| logic_bench | <= 0 count | 0 S |  |  |  |
| logic_reset | <= 0 count | 0 S |  |  |  |
| flow_violations | <= 0 count | 0 S |  |  |  |
| flow_setup_slack | >= 0 ns | 31.13 S |  |  |  |
| flow_hold_slack | >= 0 ns | 0.1596 S |  |  |  |
| ramp_rms_rot | <= 0.25 mV | 0.09251 E | 0.0923 E | 0.09263 E | 0.09301 E |
| ramp_peak_rot | <= 1.2 mV | 0.3336 E | 0.321 E | 0.3237 E | 0.3346 E |
| ramp_rms_rot_stretch (stretch) | <= 0.18 mV | 0.09251 E | 0.0923 E | 0.09263 E | 0.09301 E |
| function_rot | <= 1 %FS | 0.024 E | 0.012 E |  |  |
| code_matches_dac_rot | <= 0 count | 0 E | 0 E |  |  |
| model_agreement_rot | <= 0.3 %FS | 0.018 E | 0.018 E |  |  |
| dac_gate_slack | >= 0.3 ns | 0.6498 S | 0.8866 S | 1.213 S | 0.3319 S |
| dac_gate_slack_stretch (stretch) | >= 0.33 ns | 0.6498 S | 0.8866 S | 1.213 S | 0.3319 S |
| dac_gate_selection | <= 0 count | 0 S | 0 S | 0 S | 0 S |
| dac_gate_glitches | <= 0 count | 0 S | 0 S | 0 S | 0 S |
| code_matches_dac | <= 0 count | 0 E | 0 E | 0 E | 0 E |
| pd_nodes_driven | <= 5 mV | 0.003648 E | 0.003183 E | 0.007841 E | 0.004042 E |

S: schematic; E: the extracted integ1 in the run (the rest of the macro schematic).

| item | status | signoff's words |
|---|---|---|
| ramp_rms | pass | 0.143975 mV (at most 0.25) at ss_hot; 4 values from 0.14233 to 0.14397 |
| ramp_peak | pass | 0.662021 mV (at most 1.2) at ff_hot; 4 values from 0.45091 to 0.66202 |
| noise | pass | 18.535 uV (at most 30) at ff_hot temp=85; 4 values from 17.043 to 18.535 |
| settling | pass | 29.823 ns (at most 30) at ss_cold; 4 values from 16.097 to 29.823 |
| function | pass | 0.0661 %FS (at most 1) at tt u=-0.79; 12 values from 0.0012 to 0.0661 |
| bias_at_ready | pass | 0.0713937 % (at most 1) at ff_hot; 4 values from 0.00057757 to 0.071394 |
| pd_current | pass | 0.769368 uA (at most 1) at ff_hot; 4 values from 0.14347 to 0.76937 |
| active_power | pass | 2.7639 mW (at most 5.3) at tt u=0.013; 3 values from 2.7518 to 2.7639 |
| function_tt | pass | 0.0661 %FS (at most 1) at tt u=-0.79; 3 values from 0.0012 to 0.0661 |
| function_mismatch | pass | 0.2284 %FS (at most 1) at tt frames=1 u=-0.79 sample 1; 12 values from 0.0192 to 0.2284 |
| ready_delay | pass | 16 cycles (at least 16, at most 16) at tt; 4 values from 16 to 16 |
| bias_startup | pass | 2.48076e-14 % (at most 1) at ff_hot; 4 values from 0 to 2.4808e-14 |
| bias_startup_mismatch | pass | 1.81135e-10 % (at most 1) at tt sample 8; 10 values from 0 to 1.8113e-10 |
| ota1_dm_pm | pass | 84.3677 deg (at least 60) at ff_hot; 4 values from 84.368 to 94.744 |
| ota1_cm_pm | pass | 94.8537 deg (at least 45) at ss_cold; 4 values from 94.854 to 96.026 |
| ota2_dm_pm | pass | 85.0827 deg (at least 60) at ff_hot; 4 values from 85.083 to 93.511 |
| ota2_cm_pm | pass | 89.4317 deg (at least 45) at tt; 4 values from 89.432 to 90.439 |
| model_agreement | pass | 0.0541 %FS (at most 0.3) at tt u=-0.79; 12 values from 0 to 0.0541 |
| logic_bench | pass | 0 count (at most 0) at tt |
| logic_reset | pass | 0 count (at most 0) at tt |
| flow_violations | pass | 0 count (at most 0) at tt |
| flow_setup_slack | pass | 31.1332 ns (at least 0) at tt |
| flow_hold_slack | pass | 0.1596 ns (at least 0) at tt |
| ramp_rms_rot | pass | 0.0930148 mV (at most 0.25) at ff_hot; 4 values from 0.092296 to 0.093015 |
| ramp_peak_rot | pass | 0.334628 mV (at most 1.2) at ff_hot; 4 values from 0.32097 to 0.33463 |
| function_rot | pass | 0.024 %FS (at most 1) at tt frames=1 rot=1 u=-0.41; 2 values from 0.012 to 0.024 |
| code_matches_dac_rot | pass | 0 count (at most 0) at tt frames=1 rot=1 u=-0.41; 2 values from 0 to 0 |
| model_agreement_rot | pass | 0.018 %FS (at most 0.3) at tt frames=1 rot=1 u=-0.41; 2 values from 0.018 to 0.018 |
| dac_gate_slack | pass | 0.3319 ns (at least 0.3) at ff_hot; 4 values from 0.3319 to 1.2127 |
| dac_gate_selection | pass | 0 count (at most 0) at tt; 4 values from 0 to 0 |
| dac_gate_glitches | pass | 0 count (at most 0) at tt; 4 values from 0 to 0 |
| code_matches_dac | pass | 0 count (at most 0) at tt u=-0.79; 12 values from 0 to 0 |
| pd_nodes_driven | pass | 0.00784149 mV (at most 5) at ss_hot; 4 values from 0.0031834 to 0.0078415 |
| comparator_offset | fail | 22.64947 mV (at most 15) at tt, sigma of 10 samples |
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
times the comparator row's bound), in the worst of the 64 sign patterns. The logic and flow
rows have no corner: the logic bench is RTL in Icarus, and the flow times its own slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate.

## Curves

![Ramp error of the model at tt in the worst DAC and threshold pattern](img/ramp_error.png)

![Integrator outputs over the wake-up and two conversions back to back at u = 0.013 V, converter bench at tt (CI of 56f0a89), extracted integ1](img/converter_states.png)

![First-integrator settling at ss_cold, settle bench, extracted integ1](img/settle_step.png)

![Noise shares at each corner, noise bench (.noise estimate), extracted integ1](img/noise_shares.png)

![integ1 as drawn in Magic (layout/integ1.tcl)](img/integ1_layout.png)

Each plot is made by `python3 -m column.plots RUNS_DIR` from the run folders of the signoff run
named above (converter at tt and u = 0.013 V, settle at ss_cold, noise at every corner,
model_ramp at tt in both modes, for this plot and the rotation section's); the layout image by `make layout-png`.

## Limitations

Open items, each with its reason, stand in signoff/pending (CI prints it). What a designer
who integrates the macro should know:

- **Comparator offset.** The outer comparators' offset sigma, referred to y, is 22.65 mV
  against the project's own 15 mV bound (comparator bench, 10 fixed-seed samples at tt,
  schematic, CI of 56f0a89): not met, and listed in signoff/pending. The same bench read
  14.70 mV in the CI of e00a90b from other draws of the same devices (doc/failures.md, entry
  43); together the two sets put the sigma near 19 mV, and ten samples fix a sigma only to
  about +-24 %. The ramp rows assume thresholds at +-45 mV (three times the bound). The model
  with +-68 mV (three times 22.65 mV) in every sign pattern at tt, on the block runs of the CI
  of 56f0a89, gives 0.155 mV rms and 0.620 mV peak with ROT low, 0.101 mV rms and 0.560 mV peak
  with ROT high, and swings of at most 0.77 V on x1 and 0.60 V on x2 (a scratch run of the
  model, not a sign-off row): the loop shapes the comparators' offsets as it shapes the
  quantizer's error. With no mismatch the outer comparator trips 33.2 mV outward of its
  threshold at tt (scratch run) and 18 to 48 mV at the crossings (doc/crossings.md).
- **Settling margin.** The first integrator settles in 29.82 ns at ss_cold against 30 ns
  (settle bench, extracted integ1, CI of 56f0a89): under 0.2 ns to spare. A slower clock than 12.8 MHz adds margin;
  a faster one is not specified.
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
