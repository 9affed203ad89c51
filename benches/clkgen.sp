* clkgen: the first DAC's gates against the P2D rise, ROT low and high (design review R19)
* The quantizer (summer and three StrongARMs) drives the driver nodes d as in the macro, and
* clkgen's complex gates load them as in the macro. The middle comparator (threshold 0) is
* given y = +1 mV and -1 mV in turn, so that d1 switches at every strobe on a 1 mV decision
* each way; d0 stays high and d2 low. The pointer R0..R2 comes from 1.2 V sources through kit
* buffers and level shifters, as from the sequencer, and moves at CLK rises:
*   cycles 0 to 4, 9 and 10: 1-0-0 (p = 0, as with ROT low)
*   cycles 5 and 8: 0-1-0 (p = 1); cycles 6 and 7: 0-0-1 (p = 2)
* so that with p = 1 and with p = 2 d1 both rises and falls, and the pointer moves at four
* CLK rises. Its sources switch with the CLK source, so R reaches clkgen with the clock and
* before a sequencer flop's delay: the earliest that it can come while P2 and P2D still hold
* the phase before.
* The post script (python3 -m column.clkgen) prints slack_norot_ns, slack_rot_ns and slack_ns
* (the worst), the time from d crossing mid-rail to the P2D rise, and checks each unit's gates
* against the rotated selection (selection_errors) and for any swap while P2D is high
* (dac_glitches).
.include ../spice/quantizer.spice

.param vddd=1.2 tck=78.125n t0=10n vcm=1.5 vref=0.45
* the decision: y = +-uov on the middle comparator
.param uov=1m
.param tend='t0+11*tck+10n'

* supplies
* Both ramp from zero in 30 ns (no operating point: the latches start from a driven state).
vavdd avdd 0 pwl(0 0 30n {vdd})
vdvdd dvdd 0 pwl(0 0 30n {vddd})

* bench drivers
* Kit buffers on their own 1.2 V supply, each source through 1 kOhm and 50 fF.
vdrv vdrv 0 pwl(0 0 30n {vddd})
vclks clks 0 pulse(0 {vddd} {t0-0.5n} 1n 1n {tck/2-1n} {tck})
rclksr clks clksr 1k
cclksr clksr 0 50f
xbclk clk clksr vdrv 0 sg13g2_buf_2
vrsts rsts 0 0
rrstsr rsts rstsr 1k
crstsr rstsr 0 50f
xbrst rst rstsr vdrv 0 sg13g2_buf_1
vpds pds 0 0
rpdsr pds pdsr 1k
cpdsr pdsr 0 50f
xbpd pd pdsr vdrv 0 sg13g2_buf_1
* pointer bits, 1 ns edges starting with the CLK source's rise
vr0s r0s 0 pwl(0 0 30n {vddd} {t0+5*tck-0.5n} {vddd} {t0+5*tck+0.5n} 0
+ {t0+9*tck-0.5n} 0 {t0+9*tck+0.5n} {vddd})
rr0sr r0s r0sr 1k
cr0sr r0sr 0 50f
xbr0 r0 r0sr vdrv 0 sg13g2_buf_1
vr1s r1s 0 pwl(0 0 {t0+5*tck-0.5n} 0 {t0+5*tck+0.5n} {vddd} {t0+6*tck-0.5n} {vddd} {t0+6*tck+0.5n} 0
+ {t0+8*tck-0.5n} 0 {t0+8*tck+0.5n} {vddd} {t0+9*tck-0.5n} {vddd} {t0+9*tck+0.5n} 0)
rr1sr r1s r1sr 1k
cr1sr r1sr 0 50f
xbr1 r1 r1sr vdrv 0 sg13g2_buf_1
vr2s r2s 0 pwl(0 0 {t0+6*tck-0.5n} 0 {t0+6*tck+0.5n} {vddd} {t0+8*tck-0.5n} {vddd} {t0+8*tck+0.5n} 0)
rr2sr r2s r2sr 1k
cr2sr r2sr 0 50f
xbr2 r2 r2sr vdrv 0 sg13g2_buf_1

* phases, pointer and DAC gates: level shifters and clkgen as in the macro
xlsc clk clk33 avdd dvdd 0 levelshift
xlsp pd pd33 avdd dvdd 0 levelshift
xlsr rst rst33 avdd dvdd 0 levelshift
xlsr0 r0 r033 avdd dvdd 0 levelshift
xlsr1 r1 r133 avdd dvdd 0 levelshift
xlsr2 r2 r233 avdd dvdd 0 levelshift
xclk clk33 rst33 pd33 d0 d1 d2 r033 r133 r233 p1 p1b p1e p1eb p2 p2b p2d p2db ck rsti rstib
+ dp0 dpb0 dn0 dnb0 dp1 dpb1 dn1 dnb1 dp2 dpb2 dn2 dnb2 pdo pdob avdd 0 clkgen

* phase loads of the macro
* Wire loads as in adc_column, and the gates of the integrators' switches that are not in
* this bench (integ2, the two OTAs' CMFB switches, integ1's reset and virtual-ground
* switches): one kit MOS a phase of their summed width, its channel on VCM.
xwp1 p1 0 cparasitic c=50f
xwp1b p1b 0 cparasitic c=50f
xwp1e p1e 0 cparasitic c=30f
xwp1eb p1eb 0 cparasitic c=30f
xwp2 p2 0 cparasitic c=50f
xwp2b p2b 0 cparasitic c=50f
xwp2d p2d 0 cparasitic c=50f
xwp2db p2db 0 cparasitic c=50f
xwck ck 0 cparasitic c=30f
xgp1 vcm p1 vcm 0 sg13_hv_nmos w=12u l=0.45u ng=4
xgp1b vcm p1b vcm avdd sg13_hv_pmos w=24u l=0.45u ng=4
xgp1e vcm p1e vcm 0 sg13_hv_nmos w=24u l=0.45u ng=4
xgp1eb vcm p1eb vcm avdd sg13_hv_pmos w=48u l=0.45u ng=8
xgp2 vcm p2 vcm 0 sg13_hv_nmos w=64u l=0.45u ng=8
xgp2b vcm p2b vcm avdd sg13_hv_pmos w=128u l=0.45u ng=16
* the first DAC's switches in integ1, each gate on two of them (one a side): DP_j and DN_j on
* two NMOS of 10 um, DPB_j and DNB_j on two PMOS of 20 um
xgdp0 vcm dp0 vcm 0 sg13_hv_nmos w=20u l=0.45u ng=2
xgdp1 vcm dp1 vcm 0 sg13_hv_nmos w=20u l=0.45u ng=2
xgdp2 vcm dp2 vcm 0 sg13_hv_nmos w=20u l=0.45u ng=2
xgdn0 vcm dn0 vcm 0 sg13_hv_nmos w=20u l=0.45u ng=2
xgdn1 vcm dn1 vcm 0 sg13_hv_nmos w=20u l=0.45u ng=2
xgdn2 vcm dn2 vcm 0 sg13_hv_nmos w=20u l=0.45u ng=2
xgdpb0 vcm dpb0 vcm avdd sg13_hv_pmos w=40u l=0.45u ng=4
xgdpb1 vcm dpb1 vcm avdd sg13_hv_pmos w=40u l=0.45u ng=4
xgdpb2 vcm dpb2 vcm avdd sg13_hv_pmos w=40u l=0.45u ng=4
xgdnb0 vcm dnb0 vcm avdd sg13_hv_pmos w=40u l=0.45u ng=4
xgdnb1 vcm dnb1 vcm avdd sg13_hv_pmos w=40u l=0.45u ng=4
xgdnb2 vcm dnb2 vcm avdd sg13_hv_pmos w=40u l=0.45u ng=4

* references, 25 Ohm each
vcms vcms 0 pwl(0 0 30n {vcm})
rcm vcms vcm 25
vrps vrps 0 pwl(0 0 30n {vcm+vref})
rrp vrps vrefp 25
vrns vrns 0 pwl(0 0 30n {vcm-vref})
rrn vrns vrefn 25

* input, held pixel level through 1 kOhm a side, on the VCM ramp
* u = -uov in even cycles and +uov in odd ones; it moves 25 ns after each CLK fall, in phi2,
* for the next cycle's sample.
vinps inps vcms pulse({-uov/2} {uov/2} {t0+tck/2+25n} 1n 1n {tck-1n} {2*tck})
vinns inns vcms pulse({uov/2} {-uov/2} {t0+tck/2+25n} 1n 1n {tck-1n} {2*tck})
rinp inps inp 1k
rinn inns inn 1k
* integ1's sampling caps on the input in phi1: 3 units of 0.832 pF through the P1 gates
xsip inp p1 sip 0 sg13_hv_nmos w=9u l=0.45u ng=3
xsipb inp p1b sip avdd sg13_hv_pmos w=18u l=0.45u ng=3
xcsp sip vcm cap_cmim w=70.5u l=23.5u
xsin inn p1 sin 0 sg13_hv_nmos w=9u l=0.45u ng=3
xsinb inn p1b sin avdd sg13_hv_pmos w=18u l=0.45u ng=3
xcsn sin vcm cap_cmim w=70.5u l=23.5u

* x1 and x2 at zero, each from its OTA's hold-phase output impedance (as the comparator bench)
* With x1 = x2 = 0 the summer sees y = b*u with b = 1.
rx1p vcms x1p 530
rx1n vcms x1n 530
cx1p x1p 0 1.2p
cx1n x1n 0 1.2p
rx2p vcms x2p 1.9k
rx2n vcms x2n 1.9k
cx2p x2p 0 0.3p
cx2n x2n 0 0.3p

* quantizer, driver nodes loaded by clkgen's DAC gates and the down-shift
xq inp inn x1p x1n x2p x2n vcm vrefp vrefn p1 p1b p2d p2db ck d0 d1 d2 dl0 dl1 dl2
+ vbn pdo pdob avdd dvdd 0 quantizer
* the bias cell for the preamplifiers' VBN; its OTA sinks IB1 and IB2 draw from AVDD
xbias avdd avdd vbn pdo pdob avdd 0 bias
* down-shifted bits loaded by a kit input each (the sequencer)
xld0 nl0 dl0 dvdd 0 sg13g2_buf_1
xld1 nl1 dl1 dvdd 0 sg13g2_buf_1
xld2 nl2 dl2 dvdd 0 sg13g2_buf_1

* Integration: the sign-off default (gear, reltol 1e-4, signoff/column.toml [spice]).
.save v(clk) v(inps) v(inns) v(d0) v(d1) v(d2) v(p2d) v(xclk.rh0) v(xclk.rh1) v(xclk.rh2)
+ v(dp0) v(dp1) v(dp2) v(dn0) v(dn1) v(dn2)
.tran 0.5n {tend} uic

* record for the post script (python3 -m column.clkgen): the pin clock, u, the driver nodes,
* P2D, the pointer as the gates see it (held through phi2) and the six gate outputs
.control
run
rusage all
wrdata clkgen.txt v(clk) v(inps)-v(inns) v(d0) v(d1) v(d2) v(p2d) v(xclk.rh0) v(xclk.rh1) v(xclk.rh2) v(dp0) v(dp1) v(dp2) v(dn0) v(dn1) v(dn2)
* batch mode would run the netlist's analysis a second time after this block: stop here
quit
.endc
.end
