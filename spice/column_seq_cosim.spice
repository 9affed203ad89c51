* column_seq co-simulated: the synthesised netlist of kit cells in Icarus (d_cosim)
* The calling deck supplies the model seqcosim (d_cosim, simulation "ivlng") with the path of
* the compiled simulation view, build/cosim/column_seq.vvp (make cosim), and .param vddd.
* Inputs pass adc_bridges with one threshold at DVDD/2: with a band, a slow edge passes through
* the unknown state and Verilog counts 0->x->1 as two rising edges. Each output leaves its
* dac_bridge through a kit buffer on DVDD, so that a real gate drives the analog blocks.
.subckt column_seq CLK PD START ROT D0 D1 D2 CODE0 CODE1 VALID READY RST_INT R0 R1 R2 DVDD VSS
* input loads: Liberty pin capacitance of the gates each input drives (typical library, the
* netlist of `make seq`: CLK into 15 flops)
xlclk CLK VSS cparasitic c=41.6f
xlpd PD VSS cparasitic c=2.9f
xlst START VSS cparasitic c=5.9f
xlrot ROT VSS cparasitic c=2.8f
xld0 D0 VSS cparasitic c=11.2f
xld1 D1 VSS cparasitic c=8.3f
xld2 D2 VSS cparasitic c=11.3f
* bridges and the logic
ain [CLK PD START ROT D0 D1 D2] [dclk dpd dstart drot dd0 dd1 dd2] seqin
aseq [dclk dpd dstart drot dd0 dd1 dd2] [dcode0 dcode1 dvalid dready drst dr0 dr1 dr2] null seqcosim
aout [dcode0 dcode1 dvalid dready drst dr0 dr1 dr2] [bcode0 bcode1 bvalid bready brst br0 br1 br2] seqout
* bridge delays set (the default is 1 ns): inputs 1 ps; outputs ramp in 0.2 ns, about a kit
* flop's output edge, and the output buffers add their own delay
.model seqin adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
.model seqout dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.2n t_fall=0.2n
+ input_load=1e-15
* output gates
xbc0 CODE0 bcode0 DVDD VSS sg13g2_buf_1
xbc1 CODE1 bcode1 DVDD VSS sg13g2_buf_1
xbv VALID bvalid DVDD VSS sg13g2_buf_1
xbr READY bready DVDD VSS sg13g2_buf_1
xbrst RST_INT brst DVDD VSS sg13g2_buf_1
xbr0 R0 br0 DVDD VSS sg13g2_buf_1
xbr1 R1 br1 DVDD VSS sg13g2_buf_1
xbr2 R2 br2 DVDD VSS sg13g2_buf_1
.ends column_seq
