* wakeup: the whole macro through two PD cycles. The supplies ramp from zero with PD high; PD
* falls 20 ns before rising CLK edge 3 (READY is due at edge 18), rises after edge 30 for six
* cycles and falls again before edge 39 (READY due at edge 54); the run ends at edge 80.
* The post script (python3 -m column.bias_check wakeup) prints ready_cycles for each PD fall and
* bias_error_pct: the bias output currents (the drain currents of the sinks that feed the OTAs'
* diodes) at each READY rise against their final values, and fails a final current outside
* the design band.
.include ../spice/adc_column.spice
.param vddd=1.2 tck=78.125n t0=10n vcm=1.5 vref=0.45 u=0.1
.param tpd1='t0+3*tck-20n' tpr='t0+30*tck+20n' tpd2='t0+39*tck-20n' tend='t0+80*tck'
vavdd avdd 0 pwl(0 0 100n {vdd})
vdvdd dvdd 0 pwl(0 0 100n {vddd})
vdrv vdrv 0 pwl(0 0 100n {vddd})
vclks clks 0 pulse(0 {vddd} {t0-0.5n} 1n 1n {tck/2-1n} {tck})
rclksr clks clksr 1k
cclksr clksr 0 50f
xbclk clk clksr vdrv 0 sg13g2_buf_2
vpds pds 0 pwl(0 {vddd} {tpd1} {vddd} {tpd1+1n} 0 {tpr} 0 {tpr+1n} {vddd} {tpd2} {vddd} {tpd2+1n} 0)
rpdsr pds pdsr 1k
cpdsr pdsr 0 50f
xbpd pd pdsr vdrv 0 sg13g2_buf_1
vsts start 0 0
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
xdut inp inn vrefp vrefn vcm clk pd start code0 code1 valid ready avdd dvdd 0 adc_column
xlr nr ready dvdd 0 sg13g2_inv_1
* Integration: the sign-off default (gear, reltol 1e-4, signoff/column.toml [spice]), steps up
* to 5 ns. Under trap with reltol 5e-4 (the converter bench's setting) ngspice stopped with
* 'timestep too small' at ss_cold and ff_hot; gear with reltol 1e-4 runs through at every
* corner and takes about 30 minutes here (docs/failures.md, entry 17).
.save v(clk) v(pd) v(ready) @n.xdut.xbias.xmo1.nsg13_hv_nmos[ids] @n.xdut.xbias.xmo2.nsg13_hv_nmos[ids]
.tran 5n {tend} uic
.control
run
wrdata wakeup.txt v(clk) v(pd) v(ready) @n.xdut.xbias.xmo1.nsg13_hv_nmos[ids] @n.xdut.xbias.xmo2.nsg13_hv_nmos[ids]
* batch mode would run the netlist's analysis a second time after this block: stop here
quit
.endc
.end
