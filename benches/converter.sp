* converter: the whole converter on transistors at one corner and one DC input u
* Power-up with PD high, the PD fall, the wake-up, START, then one conversion at u. The
* sequencer runs co-simulated (d_cosim, Icarus) behind bridges and kit buffers; every
* analog block is transistors. Writes codes.txt, decisions.txt and states.txt for the post script
* (python3 -m column.converter), which decimates the frame and prints max_error_pct_fs,
* power_mw and the decimated values.
.include ../spice/column_seq_cosim.spice
.include ../spice/adc_column.spice
.model seqcosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/column_seq.vvp"]

.param vddd=1.2
.param tck=78.125n t0=10n
.param vcm=1.5 vref=0.45
.param u=0.013
* CLK rises at t0 + k*tck. PD falls 20 ns before edge 3; READY rises at edge 18. START is high
* from before edge 19 to after edge 86: frame 1 runs edges 19..85 and VALID falls at edge 86.
* The run ends after the CLK fall that follows (edge 86.5). It ran to a second frame, edges
* 86..152, until CI took 122 minutes: in every run of CI and of the design review the second
* frame decimated to the first one's value, and the sources are as they were, so the run is
* the first 87 cycles of that one (doc/failures.md, entry 28).
.param tpd='t0+3*tck-20n' tstart='t0+18*tck+20n' tstop='t0+86*tck+20n' tend='t0+87.25*tck'

* supplies
* The macro's own sources, so that their currents are its power. Both ramp from zero with PD
* high: no operating point, and the latches start from a driven state.
vavdd avdd 0 pwl(0 0 100n {vdd})
vdvdd dvdd 0 pwl(0 0 100n {vddd})

* bench drivers
* Kit buffers on their own 1.2 V supply; each source reaches its buffer through 1 kOhm and
* 50 fF, since an ideal edge into the buffer stopped ngspice with 'timestep too small'.
vdrv vdrv 0 pwl(0 0 100n {vddd})
* The CLK source has 2 ns edges: with 1 ns edges ngspice stopped ('timestep too small') inside
* the kit buffer at two corners. The buffer still gives CLK its own edges.
vclks clks 0 pulse(0 {vddd} {t0-1n} 2n 2n {tck/2-2n} {tck})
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

* references, 25 Ohm each
vcms vcms 0 pwl(0 0 100n {vcm})
rcm vcms vcm 25
vrps vrps 0 pwl(0 0 100n {vcm+vref})
rrp vrps vrefp 25
vrns vrns 0 pwl(0 0 100n {vcm-vref})
rrn vrns vrefn 25

* input, held pixel level through 1 kOhm a side
vinps inps 0 pwl(0 0 100n {vcm+u/2})
vinns inns 0 pwl(0 0 100n {vcm-u/2})
rinp inps inp 1k
rinn inns inn 1k

xdut inp inn vrefp vrefn vcm clk pd start code0 code1 valid ready avdd dvdd 0 adc_column
* outputs loaded by a kit input each (the column logic)
xlc0 nc0 code0 dvdd 0 sg13g2_inv_1
xlc1 nc1 code1 dvdd 0 sg13g2_inv_1
xlv nv valid dvdd 0 sg13g2_inv_1
xlr nr ready dvdd 0 sg13g2_inv_1

* Integration: the sign-off default (gear, reltol 1e-4). With an XSPICE device in the deck,
* ngspice cuts trtol to 1 and takes twice the time points; xtrtol keeps the default of 7.
.option xtrtol=7
.save v(clk) v(code0) v(code1) v(valid) v(ready) v(inps) v(inns) i(vavdd) i(vdvdd)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.d0) v(xdut.d1) v(xdut.d2)
+ v(xdut.xq.s0p) v(xdut.xq.s0n) v(xdut.xq.s1p) v(xdut.xq.s1n) v(xdut.xq.s2p) v(xdut.xq.s2n)
.tran 5n {tend} uic
.control
run
rusage all
wrdata codes.txt v(clk) v(code0) v(code1) v(valid) v(ready) v(inps) v(inns) i(vavdd) i(vdvdd)
wrdata decisions.txt v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.xq.s0p)-v(xdut.xq.s0n) v(xdut.xq.s1p)-v(xdut.xq.s1n) v(xdut.xq.s2p)-v(xdut.xq.s2n)
wrdata states.txt v(xdut.x1p)-v(xdut.x1n) v(xdut.x2p)-v(xdut.x2n)
* batch mode would run the netlist's analysis a second time after this block: stop here
quit
.endc
.end
