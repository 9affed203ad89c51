* converter: the whole converter on transistors at one corner: wake-up, then three DC inputs
* (-0.79, +0.013, +0.61 V differential) with two conversions each, back to back.
* Writes codes.txt for the post script (python3 -m column.converter), which decimates the six
* frames and prints max_error_pct_fs, power_mw and the six decimated values.
.include ../spice/adc_column.spice

.param vddd=1.2
.param tck=78.125n t0=10n
.param vcm=1.5 vref=0.45
.param u1=-0.79 u2=0.013 u3=0.61
* CLK rises at t0 + k*tck. PD falls 20 ns before rising edge 3; READY rises at edge 18.
* START is high from before edge 19 (frame 1 starts there) to after edge 354 (frame 6);
* frame f (1..6) runs edges 19+67(f-1) .. +67. Inputs change in the reset cycles of frames 3, 5.
.param tpd='t0+3*tck-20n' tstart='t0+18*tck+20n' tstop='t0+354*tck+20n'
.param tin2='t0+153*tck+5n' tin3='t0+287*tck+5n' tend='t0+423*tck'

* supplies: the macro's own sources, so that their currents are its power. Both ramp from zero
* with PD high (no operating point: the latches start from a driven state).
vavdd avdd 0 pwl(0 0 100n {vdd})
vdvdd dvdd 0 pwl(0 0 100n {vddd})
* bench drivers: kit buffers on their own 1.2 V supply, ramped with the others (real edges into
* the pins). Each source reaches its buffer through 1 kOhm and 50 fF: with ideal corners, ngspice
* stopped with 'timestep too small' inside the clock buffer (docs/failures.md).
vdrv vdrv 0 pwl(0 0 100n {vddd})
vclks clks 0 pulse(0 {vddd} {t0-0.5n} 1n 1n {tck/2-1n} {tck})
rclksr clks clksr 1k
cclksr clksr 0 50f
xbclk clk clksr vdrv 0 sg13g2_buf_2
vpds pds 0 pwl(0 {vddd} {tpd} {vddd} {tpd+1n} 0)
rpdsr pds pdsr 1k
cpdsr pdsr 0 50f
xbpd pd pdsr vdrv 0 sg13g2_buf_1
vsts sts 0 pwl(0 0 {tstart} 0 {tstart+1n} {vddd} {tstop} {vddd} {tstop+1n} 0)
rstsr sts stsr 1k
cstsr stsr 0 50f
xbst start stsr vdrv 0 sg13g2_buf_1
* references: 25 Ohm each
vcms vcms 0 pwl(0 0 100n {vcm})
rcm vcms vcm 25
vrps vrps 0 pwl(0 0 100n {vcm+vref})
rrp vrps vrefp 25
vrns vrns 0 pwl(0 0 100n {vcm-vref})
rrn vrns vrefn 25
* input: held pixel level through 1 kOhm a side, 1 ns edges
vinps inps 0 pwl(0 0 100n {vcm+u1/2} {tin2} {vcm+u1/2} {tin2+1n} {vcm+u2/2} {tin3} {vcm+u2/2} {tin3+1n} {vcm+u3/2})
vinns inns 0 pwl(0 0 100n {vcm-u1/2} {tin2} {vcm-u1/2} {tin2+1n} {vcm-u2/2} {tin3} {vcm-u2/2} {tin3+1n} {vcm-u3/2})
rinp inps inp 1k
rinn inns inn 1k

xdut inp inn vrefp vrefn vcm clk pd start code0 code1 valid ready avdd dvdd 0 adc_column
* outputs loaded by a kit input each (the column logic)
xlc0 nc0 code0 dvdd 0 sg13g2_inv_1
xlc1 nc1 code1 dvdd 0 sg13g2_inv_1
xlv nv valid dvdd 0 sg13g2_inv_1
xlr nr ready dvdd 0 sg13g2_inv_1

* Integration: trapezoidal, reltol 5e-4, steps up to 5 ns. Looser settings were tried for run
* time (design review R7) and gave wrong logic: with reltol 1e-3 and 3 to 5 ns steps the
* sequencer's flops counted READY two edges late, and trtol 20 let the clock gate pass a pulse
* with its enable low (docs/failures.md). Re-profiled over 40 cycles at tt: reltol 1e-3, trtol
* 10, or gear with reltol 5e-4 stopped with 'timestep too small' within 1.7 us; gear with
* reltol 1e-4 (the sign-off default) ran the wake-up bench through at every corner, in about
* 1.7 times trap's time: for 420 cycles, too slow for CI (docs/failures.md, entry 17).
.option method=trap reltol=5e-4
.save v(clk) v(code0) v(code1) v(valid) v(ready) v(inps) v(inns) i(vavdd) i(vdvdd)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
* power over the six whole frames (edge 19 to edge 421)
.meas tran iavdd avg i(vavdd) from='t0+19*tck' to='t0+421*tck'
.meas tran idvdd avg i(vdvdd) from='t0+19*tck' to='t0+421*tck'
.tran 5n {tend} uic
.control
run
wrdata codes.txt v(clk) v(code0) v(code1) v(valid) v(ready) v(inps) v(inns) i(vavdd) i(vdvdd)
wrdata states.txt v(xdut.x1p)-v(xdut.x1n) v(xdut.x2p)-v(xdut.x2n)
* batch mode would run the netlist's analysis a second time after this block: stop here
quit
.endc
.end
