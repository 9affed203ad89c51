* settle: first integrator step
.include ../spice/integ1.spice
.include ../spice/integ2.spice
.include ../spice/quantizer.spice
* the leaf cells around integ1, for a configuration that lists integ1 alone (signoff drops
* these copies where the cells are listed)
.include ../build/netlist/sc_int2.spice
.include ../build/netlist/ota2.spice
.include ../build/netlist/summer.spice
.include ../build/netlist/preamp.spice
.include ../build/netlist/strongarm.spice
.include ../build/netlist/clkgen.spice
.include ../build/netlist/levelshift.spice
.include ../build/netlist/bias.spice
.param vddd=1.2 tck=78.125n t0=10n vcm=1.5 vref=0.45 u=-0.5
* supplies ramp from zero (no operating point: the latches start from a driven state)
vavdd avdd 0 pwl(0 0 100n {vdd})
vdvdd dvdd 0 pwl(0 0 100n {vddd})
vdrv vdrv 0 pwl(0 0 100n {vddd})
vclks clks 0 pulse(0 {vddd} {t0-0.5n} 1n 1n {tck/2-1n} {tck})
rclksr clks clksr 1k
cclksr clksr 0 50f
xbclk clk clksr vdrv 0 sg13g2_buf_2
* reset request released 20 ns after rising edge 14 (as the sequencer does), PD low throughout
vrsts rsts 0 pwl(0 {vddd} {t0+14*tck+20n} {vddd} {t0+14*tck+21n} 0)
rrstsr rsts rstsr 1k
crstsr rstsr 0 50f
xbrst rst rstsr vdrv 0 sg13g2_buf_1
vpds pd 0 0
xlsc clk clk33 avdd dvdd 0 levelshift
xlsp pd pd33 avdd dvdd 0 levelshift
xlsr rst rst33 avdd dvdd 0 levelshift
* comparator decisions held low (D0..D2 = 0): v = -0.9 V in every phi2
* With u = -0.5 V the first phi2 after the reset steps x1 by c1*(u - v) = +0.4 V.
vd d 0 0
* ROT low: the pointer at 1-0-0 (R0 high)
xclk clk33 rst33 pd33 d d d avdd 0 0 p1 p1b p1e p1eb p2 p2b p2d p2db ck rsti rstib
+ dp0 dpb0 dn0 dnb0 dp1 dpb1 dn1 dnb1 dp2 dpb2 dn2 dnb2 pdo pdob avdd 0 clkgen
xbias ib1 ib2 vbn pdo pdob avdd 0 bias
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
* integ1 loaded by integ2 and the quantizer
xi1 inp inn x1vp x1vn x1vp x1vn x1p x1n vcm vrefp vrefn ib1 p1 p1b p1e p1eb p2 p2b rsti rstib
+ dp0 dpb0 dn0 dnb0 dp1 dpb1 dn1 dnb1 dp2 dpb2 dn2 dnb2 pdo pdob avdd 0 integ1
xi2 x1p x1n x2p x2n vcm ib2 p1 p1b p1e p1eb p2 p2b rsti rstib pdo pdob avdd 0 integ2
xq inp inn x1p x1n x2p x2n vcm vrefp vrefn p1 p1b p2d p2db ck q0 q1 q2 ql0 ql1 ql2 vbn pdo pdob avdd dvdd 0 quantizer
.save v(clk) v(p2) v(rsti) v(x1p) v(x1n)
.tran 0.2n {t0+17*tck} uic
.control
run
* Newton iterations and time, for the run-time table (README)
rusage all
* record for the post script (column.settle): settle_ns from the P2 rise until x1 stays within
* 0.05% of its value at the CLK rise that ends that phi2
wrdata settle.txt v(clk) v(p2) v(rsti) v(x1p)-v(x1n)
* batch mode would run the netlist's analysis a second time after this block: stop here
quit
.endc
.end
