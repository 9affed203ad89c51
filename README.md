# abode-column

A column-readout converter macro for a CMOS image sensor in IHP SG13G2: an incremental
second-order switched-capacitor delta-sigma ADC with input feedforward. Each conversion resets
both integrators and runs 64 cycles of a 12.8 MHz clock (67 cycles a frame, 191 kS/s back to
back) over a 1.6 V differential range; the specification asks 0.25 mV rms error. Analog in
sg13_hv MOS at 3.3 V (3.0 to 3.6 V), logic in sg13g2_stdcell at 1.2 V (1.08 to 1.32 V),
-40 to 85 C.

This is the first cut (issue 2): every analog block as first-cut transistors, the sequencer as
kit cells, and a bench for each transistor row. Nothing is drawn yet; every figure below is a
schematic simulation. Only `signoff`'s last line SIGNOFF PASS means signed off; this tree is
not signed off (see signoff/pending).

## Block diagram

```
 INP,INN -1k-+-----------------------------------------------+  input feedforward (b)
             v                                               v
        +---------+ x1 +---------+ x2                 +--------------+  D0..D2 (3.3 V driver nodes)
  u --->| integ1  |--->| integ2  |------------------->|  quantizer   |--+--> DAC unit i (clkgen: P2D and D_i)
        | Cs1 = 3 |    | c2=3/7  |    x1 --(k1)------>| summer + 3 x |  |
        | DAC     |<-- DAC(D) ---+                    | StrongARM+SR |  +-- down-shift DL0..2 (DVDD) --> seq
        +---------+                                   +--------------+
  CLK -> sg13g2_lgcp_1 (enable = not PD) -> column_seq (kit cells, 1.2 V) -> CODE[1:0] VALID READY
                    |                            | RST_INT
                    +-> levelshift x3 (CLK, PD, RST) -> clkgen: P1 P1E P2 P2D CK RSTI, DAC drivers
  bias (constant gm, rppd, PD-gated start-up) -> IB1 (ota1), IB2 (ota2)
```

Loop (differential volts, per cycle): y = u + 2*x1 + 2*x2 against -0.6, 0, +0.6 V;
v = 0.9*(2*popcount(d) - 3)/3; x2 += (3/7)*x1; x1 += u - v. Decimation: u_hat =
sum((64 - n)*v_n)/2080. The gains are chosen by column/gains.py (generated file
column/gains.toml) and the residue identity of the design review (R3) is a unit test.

| file | content |
|---|---|
| xschem/*.sch | leaf cells: ota1, ota2, sc_int1, sc_int2, summer, strongarm, bias, levelshift, clkgen (the reason for each size beside its device) |
| spice/*.spice | levels above: integ1, integ2, quantizer, adc_column (hand-written, with estimated wire loads as the kit's cparasitic) |
| rtl/column_seq.sv | the sequencer (PD, 16-cycle wake-up, START, two reset cycles, 64-cycle frame) |
| flow/netlist_spice.py | writes the synthesised sequencer as a SPICE netlist of kit cells |
| benches/*.sp | ngspice decks, one a figure (signoff supplies models, corner and cells) |
| column/*.py | product Python: decimation, ramp error, noise integration, gains, the benches' post scripts |
| signoff/column.toml | the sign-off configuration: the locked rows (column.limits.toml), cells, benches |
| docs/ | interfaces.md (ports, phases), review.md (review findings and their runs), failures.md |

The leaf schematics were entered as text: devices on a grid, nets by labels on their pins,
with a note beside each device. They are the sources; `make netlist` netlists them with the
kit's xschemrc.

## Commands

    make converter      # the main job: the whole converter at typical, prints its decimated outputs
    make test           # the tests: pytest, then `signoff run` on each configuration in signoff/

`make all` builds the netlists (xschem) and the sequencer (yosys onto sg13g2_stdcell); `make
rtl-sim` runs the sequencer's RTL bench in Icarus; `make ngspice-stops` (outside CI, a few
minutes) counts how often ngspice stops on a chain of the kit's hv MOS alone (docs/failures.md,
entry 17). CI is `.ci/run`: it installs the Python packages, builds everything from source,
runs `make test` and prints signoff/pending.

Tools the project needs, installed on the machine: `signoff` (the sign-off command; only its
last line SIGNOFF PASS is signed off), ngspice 45, xschem, yosys with read_slang, Icarus
Verilog, Python 3.11 with the packages in requirements.txt, and the IHP SG13G2 kit under
PDK_ROOT.

## Results

Schematic simulations (ngspice 45, kit models, estimated wire loads), from one `signoff run
signoff/column.toml` of this tree (the runs under build/signoff/column/spec). The wakeup bench
integrates with the sign-off default (gear, reltol 1e-4); the converter and powerdown benches
with trap, reltol 5e-4, for run time (docs/failures.md, entries 6 and 17). Corners: tt 3.3 V
27 C; ss_cold 3.0 V -40 C; ss_hot 3.0 V 85 C; ff_hot 3.6 V 85 C (logic 1.2 / 1.08 / 1.32 V).

| row (limit) | bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| function, function_tt (<= 1 %FS) | converter | 0.012 | 0.006 | no value (ngspice stopped) | no value (ngspice stopped) |
| active_power (<= 5.3 mW, tt) | converter | 2.69 | | | |
| settling (<= 30 ns) | settle | 18.5 | 25.4 | 21.9 | 11.2 |
| noise at 85 C (<= 30 uV; stretch 20) | noise | 18.3 | 17.6 | 17.6 | 19.2 |
| pd_current (<= 1 uA) | powerdown | 0.195 | 0.162 | 0.175 | 0.705 |
| pd_nodes_driven (<= 5 mV, project row) | powerdown | 0.063 | 0.027 | 0.088 | 0.055 |
| bias_at_ready (<= 1 %) | wakeup | 0.0002 | 0.0001 | 0.0001 | 0.0002 |
| ready_delay (16 cycles) | wakeup | 16 | 16 | 16 | 16 |
| bias_startup (<= 1 %) | startup | 2e-14 | 2e-14 | 0 | 2e-14 |
| ota1_dm_pm / cm_pm (>= 60 / 45 deg) | ota1_loop | 87.8 / 90.9 | 93.3 / 91.1 | 94.7 / 91.8 | 84.9 / 91.0 |
| ota2_dm_pm / cm_pm (>= 60 / 45 deg) | ota2_loop | 83.1 / 88.1 | 84.2 / 88.3 | 84.5 / 88.6 | 82.4 / 88.1 |

- converter at tt: decimated outputs -0.789808, -0.789808, 0.012981, 0.012981, 0.609808,
  0.609808 V for inputs -0.79, -0.79, 0.013, 0.013, 0.61, 0.61 V; largest |x1| 0.59 V and |x2|
  0.39 V differential (ss_cold: 0.66 and 0.61 V). Power 2.69 mW from both supplies over whole
  frames (AVDD 0.814 mA, DVDD 5.9 uA).
- bias_startup_mismatch: 10 fixed-seed samples at tt, all below 3e-10 %; function_mismatch: the
  four samples give no value yet (signoff/pending).
- noise (an estimate from .noise, decimated; ngspice has no periodic noise analysis): at tt,
  85 C: switch 9.05 uV (kT/C of Cs1: the kit's switches read 5.97 uV in .noise, see
  docs/failures.md), OTA and phase-2 switches 11.7 uV, OTA flicker 10.8 uV; ff_hot 9.5, 12.5,
  11.0 uV.
- pd_current: part A (PD high, CLK running) is the larger; part B (CLK stopped high before PD
  rose) 0.019 to 0.45 uA.
- The rows of parts not built yet (model_ramp, agreement, logic, flow) and the rows with no
  value at some corners stand in signoff/pending with their reasons.

![Integrator outputs over the six conversions of the converter bench at tt](docs/img/converter_states.png)

![The first integrator's 0.4 V step at ss_hot (settle bench)](docs/img/settle_step.png)

The two plots are generated by `python3 -m column.plots build/signoff/column` from the same
signoff run (converter at tt, settle at ss_hot; schematic).

## Run time

Design review R7 asks that the converter bench (about 420 cycles) run in 10 minutes at tt on
one core. Measured in CI: 67 minutes at tt (converter bench, schematic, trap integration with
reltol 5e-4 and steps up to 5 ns, on eight cores shared with the other runs). The cost is the
kit's PSP transistor model: scratch profiling runs of 40 cycles (not kept) took about 5 ms a
Newton iteration over some 1,100 devices, of which the sequencer's kit cells are 576, and 4.5
iterations a time point. Looser settings (reltol 1e-3) ran in about a third of the time, but they
stop with 'timestep too small' within 2 us; gear with reltol 1e-4 ran the wake-up bench
through at every corner but took about 1.7 times trap's time there (docs/failures.md, entries 6
and 17). The budget stands unmet in
signoff/pending (converter_runtime).

CI (`.ci/run` on a clean clone of commit 4a15f5d, empty HOME, eight cores) took 96 minutes,
sharing the machine with the two design review runs and, at its end, a second CI run; its
verdict was SIGNOFF OPEN, 14 of 24 spec items passed, with every miss in signoff/pending. The
wake-up bench, now under gear with reltol 1e-4, takes about 30 minutes a corner in parallel
with the converter runs.
