# column_seq constraints for the stock ORFS flow (flow/run_flow.sh). Times in ns, loads in pF
# (the kit Liberty's units). Each number names its source: ../shared/architecture.md sections 2
# and 3 ("arch") or the schematics; "est." marks a hand estimate.
current_design column_seq

# arch 3: T = 78.125 ns (12.8 MHz), 50% duty. The flow reads clk_period for ABC's target.
set clk_period 78.125
set t_half [expr {$clk_period / 2.0}]
# CLK is the gated clock: arch 2, the pin's sg13g2_lgcp_1 (enable = not PD) drives it
# (spice/adc_column.spice, xcg). lgcp_1's own delay ahead of this port is not modelled: the input
# and output delays below are taken from the edge at this port.
create_clock -name clk -period $clk_period [get_ports CLK]
set_driving_cell -lib_cell sg13g2_lgcp_1 -pin GCLK [get_ports CLK]

# 5% on-chip derate (specification, Sign-off): late paths x1.05, early paths x0.95, on cell and
# net delays of data and clock paths alike. Set here rather than through a flow variable: ORFS
# has none for it (its only hook is a platform's derate.tcl, which ihp-sg13g2 lacks), and in the
# SDC every repair step, the final report and flow/sta_corner.tcl all see the same derate.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# D0..D2: the comparators' driver nodes, down-shifted to DVDD (arch 1 and 3). The comparators
# strobe on the falling CLK edge (T/2) and d holds until the next strobe. Latest: T/2 + 4 ns
# (comparator, latch and driver at ss_cold, arch 3's phi2 budget) + 3 ns (that budget's margin).
# Earliest: T/2 (d can change no earlier than the strobe).
set d_ports [get_ports {D0 D1 D2}]
set_input_delay -clock clk -max [expr {$t_half + 4.0 + 3.0}] $d_ports
set_input_delay -clock clk -min $t_half $d_ports
# est.: the down-shift ends in a thin-oxide inverter on DVDD (xschem/strongarm.sch); inv_1 stands in.
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y $d_ports

# START, ROT and PD come from the column logic outside the macro, launched at the CLK rise (arch
# 2: START is sampled at the CLK rise; ROT is registered at the START that opens a frame, arch 9).
# No figure is given for them: latest T/2 (half the cycle to the outside logic, est.), earliest 0
# (no clock-to-output credit for the launching register). PD is the flops' asynchronous reset:
# its release is timed as recovery and removal.
set ext_in [get_ports {START ROT PD}]
set_input_delay -clock clk -max $t_half $ext_in
set_input_delay -clock clk -min 0.0 $ext_in
# est.: a kit buffer, as the benches drive CLK (arch 6).
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $ext_in

# Outputs. RST_INT goes through a level shifter to clkgen's latch, which is open in phi1 (CLK
# high) and closes at the falling edge (xschem/clkgen.sch, review R1); R0..R2 go through level
# shifters to clkgen's DAC gates, where they must be settled in phi1, before the decision they
# steer (arch 9, review R19); CODE0/1, VALID and READY leave the macro for the column logic. All
# must settle 2 ns (est.: the level shifter's 0.7 ns rise at ss_cold, xschem/levelshift.sch, and
# the latch's setup) before the falling edge; the outside registers get no hold credit (min 0).
set_output_delay -clock clk -max [expr {$t_half + 2.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
# est.: the level shifter's input (a thin-oxide inverter and two 4 um hv NMOS gates) with its
# wire, about 20 fF; 30 fF on every output.
set_load 0.03 [all_outputs]
