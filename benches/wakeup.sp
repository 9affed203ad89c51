* wakeup: macro through two PD cycles
* sequencer co-simulated (d_cosim, Icarus) behind bridges and kit buffers
* On transistors it made ngspice stop ('timestep too small') at a CLK edge at one corner or more
* in every variant tried; its power on transistors stands in doc/failures.md, entry 27.
.include ../spice/column_seq_cosim.spice
.include ../spice/adc_column.spice
.model seqcosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/column_seq.vvp"]
.param vddd=1.2 tck=78.125n t0=10n vcm=1.5 vref=0.45 u=0.1
.param tpd1='t0+3*tck-20n' tpr='t0+32*tck+20n' tpd2='t0+41*tck-20n' tend='t0+56*tck+20n'
* supplies ramp from zero with PD high
vavdd avdd 0 pwl(0 0 100n {vdd})
vdvdd dvdd 0 pwl(0 0 100n {vddd})
* Bench drivers as in the converter bench: kit buffers on their own 1.2 V supply, each source
* through 1 kOhm and 50 fF; CLK's source has 2 ns edges.
vdrv vdrv 0 pwl(0 0 100n {vddd})
vclks clks 0 pulse(0 {vddd} {t0-1n} 2n 2n {tck/2-2n} {tck})
rclksr clks clksr 1k
cclksr clksr 0 50f
xbclk clk clksr vdrv 0 sg13g2_buf_2
* PD falls 20 ns before rise 3 (READY due at rise 18), rises after rise 32 for six cycles and
* falls again before rise 41 (READY due at rise 56)
vpds pds 0 pwl(0 {vddd} {tpd1} {vddd} {tpd1+1n} 0 {tpr} 0 {tpr+1n} {vddd} {tpd2} {vddd} {tpd2+1n} 0)
rpdsr pds pdsr 1k
cpdsr pdsr 0 50f
xbpd pd pdsr vdrv 0 sg13g2_buf_1
vsts start 0 0
* ROT low: no rotation, the pointer held at 1-0-0
vrot rot 0 0
vcms vcms 0 pwl(0 0 100n {vcm})
rcm vcms vcm 25
vrps vrps 0 pwl(0 0 100n {vcm+vref})
rrp vrps vrefp 25
vrns vrns 0 pwl(0 0 100n {vcm-vref})
rrn vrns vrefn 25
vinps inps 0 pwl(0 0 100n {vcm+u/2})
vinns inns 0 pwl(0 0 100n {vcm-u/2})
rinp inps inp 1k
rinn inns inn 1k
xdut inp inn vrefp vrefn vcm clk pd start rot code0 code1 valid ready avdd dvdd 0 adc_column
xlr nr ready dvdd 0 sg13g2_inv_1
* Integration: the sign-off default (gear, reltol 1e-4). With an XSPICE device in the deck,
* ngspice cuts trtol to 1 and takes twice the time points; xtrtol keeps the default of 7.
.option xtrtol=7
.save v(clk) v(pd) v(ready)
+ @n.xdut.xbias.xmo1.nsg13_hv_nmos[ids] @n.xdut.xbias.xmo2.nsg13_hv_nmos[ids]
* Steps up to 2 ns: with 5 ns this deck stopped at ss_cold (doc/failures.md, entry 27).
.tran 5n {tend} 0 2n uic
.control
run
rusage all
* record for the post script (column.bias_check wakeup): ready_cycles for each PD fall, and
* the bias sinks' currents at each READY rise against their average over the 0.5 us before PD
* rises, in the design band
wrdata wakeup.txt v(clk) v(pd) v(ready) @n.xdut.xbias.xmo1.nsg13_hv_nmos[ids] @n.xdut.xbias.xmo2.nsg13_hv_nmos[ids]
* batch mode would run the netlist's analysis a second time after this block: stop here
quit
.endc
.end
