* comparator offset and decision time
.include ../spice/quantizer.spice

.param vddd=1.2 tck=78.125n t0=10n vcm=1.5 vref=0.45
* comparator under test: 0, 1, 2 for the thresholds -0.6, 0, +0.6 V
.param comparator=2
.csparam comparator_index={comparator}
.csparam tck_s={tck}
.csparam t0_s={t0}
.csparam vddd_v={vddd}
.param tend='t0+15*tck'

* supplies
* Both ramp from zero in 30 ns (no operating point: the latches start from a driven state);
* the first phi2 after the ramp resets the summer before the first decision.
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

* phases: level shifters and clkgen as in the macro
xlsc clk clk33 avdd dvdd 0 levelshift
xlsp pd pd33 avdd dvdd 0 levelshift
xlsr rst rst33 avdd dvdd 0 levelshift
* ROT low: the pointer at 1-0-0 (R0 high), unit j driven from comparator j
xclk clk33 rst33 pd33 d0 d1 d2 avdd 0 0 p1 p1b p1e p1eb p2 p2b p2d p2db ck rsti rstib
+ dp0 dpb0 dn0 dnb0 dp1 dpb1 dn1 dnb1 dp2 dpb2 dn2 dnb2 pdo pdob avdd 0 clkgen

* phase loads of the macro
* Wire loads as in adc_column, and the gates of the integrators' switches that are not in
* this bench (integ2, the two OTAs' CMFB switches, integ1's reset, DAC and virtual-ground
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

* references, 25 Ohm each
vcms vcms 0 pwl(0 0 30n {vcm})
rcm vcms vcm 25
vrps vrps 0 pwl(0 0 30n {vcm+vref})
rrp vrps vrefp 25
vrns vrns 0 pwl(0 0 30n {vcm-vref})
rrn vrns vrefn 25

* input, held pixel level through 1 kOhm a side
* u rides on the VCM ramp; the control block moves vinps and vinns in each phi2.
vinps inps vcms dc 0
vinns inns vcms dc 0
rinp inps inp 1k
rinn inns inn 1k
* integ1's sampling caps on the input in phi1: 3 units of 0.832 pF through the P1 gates
xsip inp p1 sip 0 sg13_hv_nmos w=9u l=0.45u ng=3
xsipb inp p1b sip avdd sg13_hv_pmos w=18u l=0.45u ng=3
xcsp sip vcm cap_cmim w=70.5u l=23.5u
xsin inn p1 sin 0 sg13_hv_nmos w=9u l=0.45u ng=3
xsinb inn p1b sin avdd sg13_hv_pmos w=18u l=0.45u ng=3
xcsn sin vcm cap_cmim w=70.5u l=23.5u

* x1 and x2 at zero, each from its OTA's hold-phase output impedance
* With x1 = x2 = 0 the summer sees y = b*u with b = 1.
* Estimates: 1/(gm*beta) with ota1 2.6 mS, beta 0.73 and ota2 0.65 mS, beta 0.81; the
* node's own load besides the summer (integ2's Cs2 on x1, Ci in series with the OTA input,
* the CMFB sense caps, wiring): 1.2 pF on x1, 0.3 pF on x2.
rx1p vcms x1p 530
rx1n vcms x1n 530
cx1p x1p 0 1.2p
cx1n x1n 0 1.2p
rx2p vcms x2p 1.9k
rx2n vcms x2n 1.9k
cx2p x2p 0 0.3p
cx2n x2n 0 0.3p

* quantizer, driver nodes loaded by clkgen's DAC gates
xq inp inn x1p x1n x2p x2n vcm vrefp vrefn p1 p1b p2d p2db ck d0 d1 d2 dl0 dl1 dl2
+ vbn pdo pdob avdd dvdd 0 quantizer
* the bias cell for the preamplifiers' VBN; its OTA sinks IB1 and IB2 draw from AVDD
xbias avdd avdd vbn pdo pdob avdd 0 bias
* down-shifted bits loaded by a kit input each (the sequencer)
xld0 nl0 dl0 dvdd 0 sg13g2_buf_1
xld1 nl1 dl1 dvdd 0 sg13g2_buf_1
xld2 nl2 dl2 dvdd 0 sg13g2_buf_1

* Integration: the sign-off default (gear, reltol 1e-4, signoff/column.toml [spice]).
.save v(clk) v(avdd) v(d0) v(d1) v(d2) v(p2d) v(dp0) v(dn0) v(dp1) v(dn1) v(dp2) v(dn2)
.tran 0.5n {tend} uic
.control
let j = comparator_index
let tck = tck_s
let t0 = t0_s
let vclk = vddd_v/2
let th = 0.6*(j - 1)
set dnode = d2
set dpnode = dp2
set dnnode = dn2
if j = 0
  set dnode = d0
  set dpnode = dp0
  set dnnode = dn0
end
if j = 1
  set dnode = d1
  set dpnode = dp1
  set dnnode = dn1
end

* bisection of y (= u) over 12 cycles: D = 1 above the trip point
* One transient, stopped and resumed, keeps the sample's mismatch through the search.
* Each cycle pauses 25 ns after its CLK fall, in phi2: the decision is made, the summer's
* inputs are open, and u moves for the next cycle.
let span = 0.2
let lo = th - span
let hi = th + span
let nsteps = 12
let tpause = 25n
let n = 1
let y = th
let k = 0
while k lt nsteps
  let up = y/2
  let un = -y/2
  alter vinps dc = $&up
  alter vinns dc = $&un
  let ts = t0 + n*tck + tck/2 + tpause
  stop when time = $&ts
  if k = 0
    run
  else
    resume
  end
  let dv = v($dnode)
  let va = v(avdd)
  let dnow = dv[length(dv)-1]
  let vhalf = va[length(va)-1]/2
  if dnow gt vhalf
    let hi = y
  else
    let lo = y
  end
  echo "cycle" $&n ": y =" $&y "V, D =" $&dnow "V"
  let y = (lo + hi)/2
  let k = k + 1
  let n = n + 1
end
let trip = (lo + hi)/2
let inside = (lo gt th - span) and (hi lt th + span)

* 1 mV of overdrive each way, against the last decision, so that D switches in both cycles
let dlast = dnow gt vhalf
let ylist = vector(2)
let ylist[0] = trip + 1m
let ylist[1] = trip - 1m
if dlast
  let ylist[0] = trip - 1m
  let ylist[1] = trip + 1m
end
let dec = vector(2)
let dac = vector(2)
let p2dt = vector(2)
let ok = inside
let m = 0
while m lt 2
  let ym = ylist[m]
  let up = ym/2
  let un = -ym/2
  alter vinps dc = $&up
  alter vinns dc = $&un
  let ts = t0 + n*tck + tck/2 + tpause
  stop when time = $&ts
  resume
  * times from the CLK fall (1.2 V clock at 50%) to D and to the DAC gate that D selects:
  * the first time point past each level after the cycle's CLK fall
  let tfrom = t0 + n*tck + tck/2 - 5n
  let va = v(avdd)
  let vhalf = va[length(va)-1]/2
  let after = time gt tfrom
  let tclk = vecmin(time + 1 - (after and (v(clk) lt vclk)))
  let later = time gt tclk
  let tp2d = vecmin(time + 1 - (later and (v(p2d) gt vhalf)))
  if ym gt trip
    let tdec = vecmin(time + 1 - (later and (v($dnode) gt vhalf)))
    let tdac = vecmin(time + 1 - (later and (v($dpnode) gt vhalf)))
  else
    let tdec = vecmin(time + 1 - (later and (v($dnode) lt vhalf)))
    let tdac = vecmin(time + 1 - (later and (v($dnnode) gt vhalf)))
  end
  let dec[m] = tdec - tclk
  let dac[m] = tdac - tclk
  let p2dt[m] = tp2d - tclk
  let dv = v($dnode)
  let dnow = dv[length(dv)-1]
  let dend = dnow gt vhalf
  let want = ym gt trip
  if dend ne want
    let ok = 0
  end
  if (dec[m] le 0) or (dec[m] gt tpause) or (dac[m] gt tpause) or (p2dt[m] gt tpause)
    let ok = 0
  end
  let dec_ns = 1e9*dec[m]
  echo "cycle" $&n ": y =" $&ym "V, D =" $&dnow "V, D switched" $&dec_ns "ns after the CLK fall"
  let m = m + 1
  let n = n + 1
end

* figures: trip point minus threshold, decision and DAC gate times from the CLK fall
let offset_y_mv = (trip - th)*1e3
let decision_ns = 1e9*vecmax(dec)
let dac_ns = 1e9*vecmax(dac)
let p2d_ns = 1e9*vecmin(p2dt)
let lo_v = lo
let hi_v = hi
echo "comparator" $&j ": threshold" $&th "V, trip point" $&trip "V, bracket" $&lo_v "to" $&hi_v "V"
rusage all
if ok
  echo "offset_y_mv = $&offset_y_mv"
  echo "decision_ns = $&decision_ns"
  echo "dac_ns = $&dac_ns"
  echo "p2d_ns = $&p2d_ns"
else
  echo "ERROR: the search did not bracket the trip point, or a decision at 1 mV failed"
  echo "offset_y_mv = nan"
  echo "decision_ns = nan"
  echo "dac_ns = nan"
  echo "p2d_ns = nan"
end
* batch mode would run the netlist's analysis a second time after this block: stop here
quit
.endc
.end
