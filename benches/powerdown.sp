* powerdown: macro current, comparator inputs and the input pairs' tails
.include ../build/netlist/column_seq.spice
.include ../spice/adc_column.spice
.param vddd=1.2 tck=78.125n t0=10n vcm=1.5 vref=0.45 u=0.3
.param tpd1='t0+38*tck-20n' tstop='t0+45*tck' tpd2='t0+45*tck+20n' tend='t0+81*tck'
* leakage windows: each starts at least 2 us after PD has settled high
* Part A averages cycles 27 to 37 (PD high from the supply ramp, CLK running), part B ten
* cycle-times from 2 us after PD rose again.
.param ta1='t0+27*tck' ta2='t0+37*tck' tb1='tstop+26*tck' tb2='tstop+36*tck'
* supplies ramp from zero with PD high (no operating point)
vavdd avdd 0 pwl(0 0 100n {vdd})
vdvdd dvdd 0 pwl(0 0 100n {vddd})
vdrv vdrv 0 pwl(0 0 100n {vddd})
* CLK: 12.8 MHz until edge 45, then held high. The pulse train, low from its 45th fall on, is
* four sources in series, each a quarter of the swing, and the step that holds CLK high after it
* is one more in series. They drive the kit buffer's input directly; the buffer is CLK's source
* impedance and gives it its own edges. Each 2 ns edge is thus four straight pieces, and
* ngspice, which cannot step across a source's corner, keeps its step short while the buffer's
* input crosses its threshold. One 2 ns ramp let the step grow to several tenths of a ns there,
* and the run stopped with 'timestep too small' at one corner or another (doc/failures.md,
* entries 27, 35, 37 and 39).
vclkh clkx clkm pwl(0 0 {tstop-1n} 0 {tstop-0.5n} {vddd/4} {tstop} {vddd/2} {tstop+0.5n} {vddd*3/4} {tstop+1n} {vddd})
vclks0 clkm clk1 pulse(0 {vddd/4} {t0-1n} 0.5n 0.5n {tck/2+1n} {tck} 45)
vclks1 clk1 clk2 pulse(0 {vddd/4} {t0-0.5n} 0.5n 0.5n {tck/2} {tck} 45)
vclks2 clk2 clk3 pulse(0 {vddd/4} {t0} 0.5n 0.5n {tck/2-1n} {tck} 45)
vclks3 clk3 0 pulse(0 {vddd/4} {t0+0.5n} 0.5n 0.5n {tck/2-2n} {tck} 45)
xbclk clk clkx vdrv 0 sg13g2_buf_2
* PD falls before edge 38 and rises while CLK is held high (part B, design review case 2);
* its edges in four pieces too
vpds pds 0 pwl(0 {vddd} {tpd1} {vddd} {tpd1+0.5n} {vddd*3/4} {tpd1+1n} {vddd/2} {tpd1+1.5n} {vddd/4} {tpd1+2n} 0
+ {tpd2} 0 {tpd2+0.5n} {vddd/4} {tpd2+1n} {vddd/2} {tpd2+1.5n} {vddd*3/4} {tpd2+2n} {vddd})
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
* Integration: the sign-off default (gear, reltol 1e-4, signoff/column.toml [spice]).
* current from both supplies together, in uA (both sources deliver current: i() < 0)
.meas tran ia_a avg i(vavdd) from='ta1' to='ta2'
.meas tran id_a avg i(vdvdd) from='ta1' to='ta2'
.meas tran ipd_a_ua param='-(ia_a+id_a)*1e6'
.meas tran ia_b avg i(vavdd) from='tb1' to='tb2'
.meas tran id_b avg i(vdvdd) from='tb1' to='tb2'
.meas tran ipd_b_ua param='-(ia_b+id_b)*1e6'
.meas tran ipd_ua param='max(ipd_a_ua, ipd_b_ua)'
* the sum nodes (the comparators' inputs) in part B: held at VCM by the preamplifiers' PD
* switches
* With CLK stopped high, clkgen must still hold the phi2 state. pd_node_dev_mv is the largest
* distance of the six inputs from VCM, from two cycle-times after PD rose to the end.
* The distances are bench probes of their own: in a control-block run ngspice saves no vector
* for a par() expression in .meas, and the measure fails.
bdev0p dev0p 0 v='abs(v(xdut.xq.s0p)-v(vcm))'
bdev0n dev0n 0 v='abs(v(xdut.xq.s0n)-v(vcm))'
bdev1p dev1p 0 v='abs(v(xdut.xq.s1p)-v(vcm))'
bdev1n dev1n 0 v='abs(v(xdut.xq.s1n)-v(vcm))'
bdev2p dev2p 0 v='abs(v(xdut.xq.s2p)-v(vcm))'
bdev2n dev2n 0 v='abs(v(xdut.xq.s2n)-v(vcm))'
.meas tran m0p max v(dev0p) from='tstop+2*tck' to='tend'
.meas tran m0n max v(dev0n) from='tstop+2*tck' to='tend'
.meas tran m1p max v(dev1p) from='tstop+2*tck' to='tend'
.meas tran m1n max v(dev1n) from='tstop+2*tck' to='tend'
.meas tran m2p max v(dev2p) from='tstop+2*tck' to='tend'
.meas tran m2n max v(dev2n) from='tstop+2*tck' to='tend'
.meas tran pd_node_dev_mv param='1000*max(max(max(m0p,m0n),max(m1p,m1n)),max(m2p,m2n))'
* The tails of the OTAs' PMOS input pairs (held at VSS in PD) and of the StrongARMs' NMOS input
* pairs (held at AVDD in PD): pd_tail_dev_mv is the largest distance of the five from the rail
* that holds them, over both leakage windows; pd_tail_move_mv the largest change of one of them
* within a window (a node held by leakage alone still moves).
* ota1's tail is named as the extraction of integ1 names it (xota_tail), as every run of this
* bench simulates the extracted integ1: signoff renames an extracted cell's inner nets only
* where the deck itself instantiates the cell, and here integ1 sits inside adc_column. A run
* with --schematic stops on that name (singular matrix), it does not pass.
bdt1 dt1 0 v='abs(v(xdut.xi1.xota_tail))'
bdt2 dt2 0 v='abs(v(xdut.xi2.xota.tail))'
bdt3 dt3 0 v='abs(v(avdd)-v(xdut.xq.xc0.t))'
bdt4 dt4 0 v='abs(v(avdd)-v(xdut.xq.xc1.t))'
bdt5 dt5 0 v='abs(v(avdd)-v(xdut.xq.xc2.t))'
* the five distances' largest in each window, and each tail's peak-to-peak change in each
bdtx dtx 0 v='max(max(max(v(dt1),v(dt2)),max(v(dt3),v(dt4))),v(dt5))'
.meas tran dxa max v(dtx) from='ta1' to='ta2'
.meas tran dxb max v(dtx) from='tb1' to='tb2'
.meas tran pda1 pp v(dt1) from='ta1' to='ta2'
.meas tran pda2 pp v(dt2) from='ta1' to='ta2'
.meas tran pda3 pp v(dt3) from='ta1' to='ta2'
.meas tran pda4 pp v(dt4) from='ta1' to='ta2'
.meas tran pda5 pp v(dt5) from='ta1' to='ta2'
.meas tran pdb1 pp v(dt1) from='tb1' to='tb2'
.meas tran pdb2 pp v(dt2) from='tb1' to='tb2'
.meas tran pdb3 pp v(dt3) from='tb1' to='tb2'
.meas tran pdb4 pp v(dt4) from='tb1' to='tb2'
.meas tran pdb5 pp v(dt5) from='tb1' to='tb2'
.meas tran pd_tail_dev_mv param='1000*max(dxa,dxb)'
.meas tran pd_tail_move_mv param='1000*max(max(max(max(pda1,pda2),max(pda3,pda4)),max(pda5,pdb1)),max(max(pdb2,pdb3),max(pdb4,pdb5)))'
.save v(dev0p) v(dev0n) v(dev1p) v(dev1n) v(dev2p) v(dev2n) v(dt1) v(dt2) v(dt3) v(dt4) v(dt5) v(dtx)
+ i(vavdd) i(vdvdd) v(clk) v(pd)
* Steps up to 2 ns: with 5 ns ngspice stopped ('timestep too small') in the bench's PD buffer
* at tt (CI) and in its CLK buffer at ff_hot (doc/failures.md, entries 24 and 27).
.tran 5n {tend} 0 2n uic
.control
run
rusage all
wrdata powerdown.txt i(vavdd) i(vdvdd) v(pd) v(clk) v(dt1) v(dt2) v(dt3) v(dt4) v(dt5)
* batch mode would run the netlist's analysis a second time after this block: stop here
quit
.endc
.end
