* converter: the whole macro on transistors
.include ../spice/column_seq_cosim.spice
.include ../spice/adc_column.spice
.model seqcosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/column_seq.vvp"]

.param vddd=1.2
.param tck=78.125n t0=10n
.param vcm=1.5 vref=0.45
.param u=0.013
* conversions back to back
.param frames=2
* element rotation of the first DAC: 0 (ROT low, no rotation) or 1 (ROT high)
.param rot=0

* timing
* CLK rises at t0 + k*tck. PD falls 20 ns before edge 3 and READY rises at edge 18. START is
* high from before edge 19 until 20 ns before edge 19 + 67*frames, so that exactly `frames`
* frames start, at edges 19, 86, 153 and so on; the last one's VALID falls at edge
* 19 + 67*frames and the run ends a quarter cycle after the CLK fall that follows.
.param tpd='t0+3*tck-20n' tstart='t0+18*tck+20n' tstop='t0+(19+67*frames)*tck-20n'
.param tend='t0+(20.25+67*frames)*tck'

* supplies
* The macro's own sources, so that their currents are its power. Both ramp from zero in
* 100 ns with PD high: no operating point, and the latches start from a driven state. AVDD's
* ramp is drawn in 2 ns pieces. ngspice cannot step across a corner of a PWL source, so the
* step stays under 2 ns while the macro's latches settle during power-up; a longer step there
* stopped runs with 'timestep too small' (doc/failures.md, entry 38).
vavdd avdd 0 pwl(0 0 2n {vdd*0.02} 4n {vdd*0.04} 6n {vdd*0.06} 8n {vdd*0.08} 10n {vdd*0.10}
+ 12n {vdd*0.12} 14n {vdd*0.14} 16n {vdd*0.16} 18n {vdd*0.18} 20n {vdd*0.20}
+ 22n {vdd*0.22} 24n {vdd*0.24} 26n {vdd*0.26} 28n {vdd*0.28} 30n {vdd*0.30}
+ 32n {vdd*0.32} 34n {vdd*0.34} 36n {vdd*0.36} 38n {vdd*0.38} 40n {vdd*0.40}
+ 42n {vdd*0.42} 44n {vdd*0.44} 46n {vdd*0.46} 48n {vdd*0.48} 50n {vdd*0.50}
+ 52n {vdd*0.52} 54n {vdd*0.54} 56n {vdd*0.56} 58n {vdd*0.58} 60n {vdd*0.60}
+ 62n {vdd*0.62} 64n {vdd*0.64} 66n {vdd*0.66} 68n {vdd*0.68} 70n {vdd*0.70}
+ 72n {vdd*0.72} 74n {vdd*0.74} 76n {vdd*0.76} 78n {vdd*0.78} 80n {vdd*0.80}
+ 82n {vdd*0.82} 84n {vdd*0.84} 86n {vdd*0.86} 88n {vdd*0.88} 90n {vdd*0.90}
+ 92n {vdd*0.92} 94n {vdd*0.94} 96n {vdd*0.96} 98n {vdd*0.98} 100n {vdd})
vdvdd dvdd 0 pwl(0 0 100n {vddd})

* bench drivers
* Kit buffers on their own 1.2 V supply; each source reaches its buffer through 1 kOhm and
* 50 fF, since an ideal edge into the buffer stopped ngspice with 'timestep too small'.
vdrv vdrv 0 pwl(0 0 100n {vddd})
* The CLK source has 2 ns edges (with 1 ns edges ngspice stopped inside the kit buffer at two
* corners); the buffer still gives CLK its own edges. Each edge is drawn in eight straight
* pieces, so that the step stays short while the buffer's input crosses its threshold: as a
* pulse source the step grew to 0.7 ns there and the run stopped (doc/failures.md, entry 38).
vclks clks 0 pwl(0 0 0.25n {vddd*1/8} 0.5n {vddd*2/8} 0.75n {vddd*3/8} 1n {vddd*4/8}
+ 1.25n {vddd*5/8} 1.5n {vddd*6/8} 1.75n {vddd*7/8} 2n {vddd} {tck/2} {vddd}
+ {tck/2+0.25n} {vddd*7/8} {tck/2+0.5n} {vddd*6/8} {tck/2+0.75n} {vddd*5/8} {tck/2+1n} {vddd*4/8}
+ {tck/2+1.25n} {vddd*3/8} {tck/2+1.5n} {vddd*2/8} {tck/2+1.75n} {vddd*1/8} {tck/2+2n} 0
+ {tck} 0) r=0 td={t0-1n}
rclksr clks clksr 1k
cclksr clksr 0 50f
xbclk clk clksr vdrv 0 sg13g2_buf_2
* PD and START: 1 ns edges in four pieces, for the same reason
vpds pds 0 pwl(0 {vddd} {tpd} {vddd} {tpd+0.25n} {vddd*3/4} {tpd+0.5n} {vddd/2}
+ {tpd+0.75n} {vddd/4} {tpd+1n} 0)
rpdsr pds pdsr 1k
cpdsr pdsr 0 50f
xbpd pd pdsr vdrv 0 sg13g2_buf_1
vsts sts 0 pwl(0 0 {tstart} 0 {tstart+0.25n} {vddd/4} {tstart+0.5n} {vddd/2}
+ {tstart+0.75n} {vddd*3/4} {tstart+1n} {vddd} {tstop} {vddd} {tstop+0.25n} {vddd*3/4}
+ {tstop+0.5n} {vddd/2} {tstop+0.75n} {vddd/4} {tstop+1n} 0)
rstsr sts stsr 1k
cstsr stsr 0 50f
xbst start stsr vdrv 0 sg13g2_buf_1
* ROT, a level for the whole run (0 or 1.2 V with DVDD): registered at the START of each frame
vrot rot 0 pwl(0 0 100n {rot*vddd})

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

* macro, the sequencer co-simulated (d_cosim, Icarus) behind bridges and kit buffers
xdut inp inn vrefp vrefn vcm clk pd start rot code0 code1 valid ready avdd dvdd 0 adc_column
* outputs loaded by a kit input each (the column logic)
xlc0 nc0 code0 dvdd 0 sg13g2_inv_1
xlc1 nc1 code1 dvdd 0 sg13g2_inv_1
xlv nv valid dvdd 0 sg13g2_inv_1
xlr nr ready dvdd 0 sg13g2_inv_1

* integration
* Gear with reltol 1e-4 comes from the sign-off's options. With an XSPICE device in the deck
* ngspice cuts trtol to 1; xtrtol sets it here. A truncation tolerance of 40 in place of the
* default 7 takes 42 % fewer Newton iterations with the same decimated output at every corner
* and input (doc/failures.md, entry 38).
.option xtrtol=40
* KLU in place of Sparse 1.3 for the matrix: the same time points and Newton iterations (157,290
* over one conversion at tt, u = 0.013 V) and the same records within 17 uV, with the matrix
* factored and solved in half the time, about 9 % of the run (README, run time). KLU breaks
* .noise, which this deck does not run.
.option klu
.save v(clk) v(code0) v(code1) v(valid) v(ready) v(inps) v(inns) i(vavdd) i(vdvdd)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.d0) v(xdut.d1) v(xdut.d2)
+ v(xdut.xq.s0p) v(xdut.xq.s0n) v(xdut.xq.s1p) v(xdut.xq.s1n) v(xdut.xq.s2p) v(xdut.xq.s2n)
+ v(xdut.dp0) v(xdut.dp1) v(xdut.dp2) v(xdut.dn0) v(xdut.dn1) v(xdut.dn2)
.tran 5n {tend} uic

* records for the post script (python3 -m column.converter)
.control
run
rusage all
wrdata codes.txt v(clk) v(code0) v(code1) v(valid) v(ready) v(inps) v(inns) i(vavdd) i(vdvdd)
wrdata decisions.txt v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.xq.s0p)-v(xdut.xq.s0n) v(xdut.xq.s1p)-v(xdut.xq.s1n) v(xdut.xq.s2p)-v(xdut.xq.s2n)
wrdata states.txt v(xdut.x1p)-v(xdut.x1n) v(xdut.x2p)-v(xdut.x2n)
* the first DAC's unit gates, the selection that the DAC makes (rotated with ROT high)
wrdata units.txt v(xdut.dp0) v(xdut.dp1) v(xdut.dp2) v(xdut.dn0) v(xdut.dn1) v(xdut.dn2)
* batch mode would run the netlist's analysis a second time after this block: stop here
quit
.endc
.end
