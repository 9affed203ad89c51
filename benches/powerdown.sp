* powerdown: the whole macro with PD high, from a transient (never an operating point).
* Part A: the supplies ramp with PD high and CLK running; the current from both supplies is
* averaged over cycles 8 to 18. Part B (second review, case 2): PD falls before edge 20, the
* macro runs, CLK stops high at edge 27, then PD rises while CLK is high: clkgen must still hold
* the phi2 state, the summer reset closed. The current is averaged again over ten cycle-times,
* and pd_node_dev_mv is the largest distance of the six comparator inputs from VCM meanwhile.
.include ../spice/adc_column.spice
.param vddd=1.2 tck=78.125n t0=10n vcm=1.5 vref=0.45 u=0.3
.param tpd1='t0+20*tck-20n' tstop='t0+27*tck' tpd2='t0+27*tck+20n' tend='t0+40*tck'
vavdd avdd 0 pwl(0 0 100n {vdd})
vdvdd dvdd 0 pwl(0 0 100n {vddd})
vdrv vdrv 0 pwl(0 0 100n {vddd})
* CLK: 12.8 MHz until edge 27, then held high
vclks clks 0 pulse(0 {vddd} {t0-0.5n} 1n 1n {tck/2-1n} {tck} 27)
vclkh clkh 0 pwl(0 0 {tstop-0.5n} 0 {tstop+0.5n} {vddd})
bclkx clkx 0 v='max(v(clks), v(clkh))'
rclkxr clkx clkxr 1k
cclkxr clkxr 0 50f
xbclk clk clkxr vdrv 0 sg13g2_buf_2
vpds pds 0 pwl(0 {vddd} {tpd1} {vddd} {tpd1+1n} 0 {tpd2} 0 {tpd2+1n} {vddd})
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
* Integration: trapezoidal, reltol 5e-4, steps up to 5 ns. Looser settings were tried for run
* time (design review R7) and gave wrong logic: with reltol 1e-3 and 3 to 5 ns steps the
* sequencer's flops counted READY two edges late, and trtol 20 let the clock gate pass a pulse
* with its enable low (docs/failures.md).
.option method=trap reltol=5e-4
* current from both supplies together, in uA (both sources deliver current: i() < 0)
.meas tran ia_a avg i(vavdd) from='t0+8*tck' to='t0+18*tck'
.meas tran id_a avg i(vdvdd) from='t0+8*tck' to='t0+18*tck'
.meas tran ipd_a_ua param='-(ia_a+id_a)*1e6'
.meas tran ia_b avg i(vavdd) from='t0+29*tck' to='t0+39*tck'
.meas tran id_b avg i(vdvdd) from='t0+29*tck' to='t0+39*tck'
.meas tran ipd_b_ua param='-(ia_b+id_b)*1e6'
.meas tran ipd_ua param='max(ipd_a_ua, ipd_b_ua)'
* comparator inputs during part B: held at VCM by the summer reset
.meas tran m0p max par('abs(v(xdut.xq.s0p)-v(vcm))') from='t0+29*tck' to='t0+39*tck'
.meas tran m0n max par('abs(v(xdut.xq.s0n)-v(vcm))') from='t0+29*tck' to='t0+39*tck'
.meas tran m1p max par('abs(v(xdut.xq.s1p)-v(vcm))') from='t0+29*tck' to='t0+39*tck'
.meas tran m1n max par('abs(v(xdut.xq.s1n)-v(vcm))') from='t0+29*tck' to='t0+39*tck'
.meas tran m2p max par('abs(v(xdut.xq.s2p)-v(vcm))') from='t0+29*tck' to='t0+39*tck'
.meas tran m2n max par('abs(v(xdut.xq.s2n)-v(vcm))') from='t0+29*tck' to='t0+39*tck'
.meas tran pd_node_dev_mv param='1000*max(max(max(m0p,m0n),max(m1p,m1n)),max(m2p,m2n))'
.save v(xdut.xq.s0p) v(xdut.xq.s0n) v(xdut.xq.s1p) v(xdut.xq.s1n) v(xdut.xq.s2p) v(xdut.xq.s2n) v(vcm)
+ i(vavdd) i(vdvdd) v(clk) v(pd)
.tran 5n {tend} uic
.end
