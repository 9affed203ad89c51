ota2 loop gains in integ2
* the sense cap of ota2 (xschem/ota2.sch, C1 and C2): the replica must be the same size
.param ccw=6u

* ---- supplies and references
vdd avdd 0 {vdd}
vddb avddb 0 {vdd}
vcm0 vcm0 0 1.5
rcm vcm0 vcm 25
vrp0 vrp0 0 1.95
rrp vrp0 vrefp 25
vrn0 vrn0 0 1.05
rrn vrn0 vrefn 25

* ---- phases held in phi2: P1 = P1E = 0, P2 = P2D = 1, RST_INT = 0, PD = 0
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1e p1e 0 0
vp1eb p1eb 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp2d p2d 0 {vdd}
vp2db p2db 0 0
vrst rsti 0 0
vrstb rstib 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
* bench temperature probe (for kT)
btk ntk 0 v=temper

* ---- bias (own supply, so that idd_ua is integ2's current); IB1 into a resistor
xbias ib1 ib2 vbn pd pdb avddb 0 bias
xwib2 ib2 0 cparasitic c=20f
rib1 avddb ib1 100k noisy=0

* ---- DUT: integ2 (sc_int2 around ota2, as in spice/integ2.spice), held in phi2
* integ2 has no ports at the OTA pins, so the deck repeats it with the break between them. Its
* x1 inputs, with the sampling switches open, are held at VCM.
xnet vcm vcm vgp vgn outp outn vcm p1 p1b p1e p1eb p2 p2b rsti rstib avdd 0 sc_int2
xota vgna vgpa outp outn vcm ib2 p1 p1b p2 p2b pd pdb avdd 0 ota2
* integ2's estimated wire loads
xwvp vgp 0 cparasitic c=15f
xwvn vgn 0 cparasitic c=15f
xwop outp 0 cparasitic c=30f
xwon outn 0 cparasitic c=30f

* ---- differential break at the OTA pins: V(pin) - V(network) = vt
* Loop gains by Tian's method (voltage and current injection), exact for bilateral loops.
vbp vgpa vgp dc 0 ac 0
vbn vgna vgn dc 0 ac 0
ibp 0 vgpa dc 0 ac 0
ibn 0 vgna dc 0 ac 0

* ---- load on x2 in phi2: the summer, its x2 switches open and its branches in reset
xls vcm vcm vcm vcm outp outn vcm vrefp vrefn s0p s0n s1p s1n s2p s2n p1 p1b p2d p2db avdd 0
+ summer

* ---- DC closure for the operating point
* 1 GOhm across each Ci2 (its reset state) and CMC = OUT_CM - VCM + VBN (the SC CMFB steady
* state), negligible near the crossovers: Ci2 is 1.5 kOhm at 120 MHz, CMC below 1 MOhm at the
* CMFB crossover. a0_db is read at the OTA pins.
rfp outp vgp 1g
rfn outn vgn 1g
ecm ncm 0 vol='(v(outp)+v(outn))/2 - v(vcm) + v(xota.vbn)'
rcmx ncm xota.cmc 1g

* ---- CMFB break at CMC, between the two Cc sense caps and the sink gates
* A source vt in series with each Cc is made as its Norton equivalent, a current Y(Cc)*vt from
* the output into CMC, with Y(Cc) from a replica cap_cmim of the same size.
vrep nrep 0 dc 0 ac 0
xcrep nrep nrs cap_cmim w={ccw} l={ccw}
vrs nrs 0 0
fcp outp xota.cmc vrs 1
fcn outn xota.cmc vrs 1
* the 1 GOhm DC path is broken the same way (a third return branch): vt/1G from ncm into CMC
gcmx ncm xota.cmc nrep 0 1n
icm 0 xota.cmc dc 0 ac 0

* ---- open-loop configuration for gm and noise (open unless altered): outputs and the network
*      side of the input break to AC ground through 1 F and noiseless resistors, so that vbp
*      and vbn drive the OTA pins alone and the network adds no noise
rsp outp nsp 1e15 noisy=0
csp nsp nsp2 1
vsp nsp2 0 0
rsn outn nsn 1e15 noisy=0
csn nsn nsn2 1
vsn nsn2 0 0
rgp vgp ngp 1e15 noisy=0
cgp ngp 0 1
rgn vgn ngn 1e15 noisy=0
cgn ngn 0 1

.control
set num_threads=1
let kb = 1.380649e-23

* --- differential loop, run 1: voltage injection
alter @vbp[acmag] = 1
alter @vbn[acmag] = -1
ac dec 40 1k 10g
set r1 = $curplot
let qb = (i(vbp) - i(vbn))/2
let qd = (v(vgpa) - v(vgna))/2
let adm = (v(outp) - v(outn))/(v(vgpa) - v(vgna))

* --- differential loop, run 2: current injection
alter @vbp[acmag] = 0
alter @vbn[acmag] = 0
alter @ibp[acmag] = 1
alter @ibn[acmag] = -1
ac dec 40 1k 10g
set r2 = $curplot
let qa = (i(vbp) - i(vbn))/2
let qc = (v(vgpa) - v(vgna))/2

* --- CMFB loop, run 1: voltage injection (Norton form across each Cc)
alter @ibp[acmag] = 0
alter @ibn[acmag] = 0
alter @vrep[acmag] = 1
ac dec 40 1k 10g
set r3 = $curplot
let ycc = i(vrs)
let vx = v(xota.cmc)
let qb = ycc*(vx - 1 - v(outp)) + ycc*(vx - 1 - v(outn)) + (vx - 1 - v(ncm))/1g
let qd = vx

* --- CMFB loop, run 2: current injection into CMC
alter @vrep[acmag] = 0
alter @icm[acmag] = 1
ac dec 40 1k 10g
let vx = v(xota.cmc)
let qa = {$r3}.ycc*(vx - v(outp)) + {$r3}.ycc*(vx - v(outn)) + (vx - v(ncm))/1g
let qc = vx
alter @icm[acmag] = 0
let tcm = -1/(1 - 1/(2*({$r3}.qb*qc - {$r3}.qd*qa) + {$r3}.qd + qa))
let tdm = -1/(1 - 1/(2*({$r1}.qb*{$r2}.qc - {$r1}.qd*{$r2}.qa) + {$r1}.qd + {$r2}.qa))

* --- unity crossings and margins
let tdmm = mag(tdm)
let tdmp = 180/pi*cph(tdm)
let tcmm = mag(tcm)
let tcmp = 180/pi*cph(tcm)
let ugfd = -1
let ugfc = -1
meas ac ugfd when tdmm=1 fall=last
meas ac ugfc when tcmm=1 fall=last
if ugfd <= 0 | ugfc <= 0
  echo "ERROR: a loop-gain unity crossing was not found"
  quit 1
end
meas ac phd find tdmp at=ugfd
meas ac phc find tcmp at=ugfc
let dm_pm_deg = 180 + phd
let cm_pm_deg = 180 + phc
echo "differential ugf" $&ugfd "Hz, pm" $&dm_pm_deg "deg; CMFB ugf" $&ugfc "Hz, pm" $&cm_pm_deg "deg"
let a0v = mag({$r1}.adm)
let a0_db = 20*log10(a0v[0])
let ugf_mhz = ugfd/1e6
let tau_ns = 1e9/(2*pi*ugfd)
set dmpm = $&dm_pm_deg
set cmpm = $&cm_pm_deg
set a0db = $&a0_db
set ugfm = $&ugf_mhz
set taun = $&tau_ns

* --- AVDD current of integ2 from a short transient (loop closed, P2 state)
tran 0.1n 200n
meas tran iavg avg i(vdd) from=100n to=200n
let idd_ua = -iavg*1e6
set iddu = $&idd_ua

* --- open loop: gm is the short-circuit transconductance per side (differential output
*     current over differential input voltage)
alter rsp = 1m
alter rsn = 1m
alter rgp = 1m
alter rgn = 1m
alter @vbp[acmag] = 1
alter @vbn[acmag] = -1
ac lin 1 100k 100k
let gm = mag((i(vsp) - i(vsn))/(v(vgpa) - v(vgna)))
set gm = $&gm
alter @vbn[acmag] = 0

* --- noise referred to vbp (one pin alone): the OTA's differential input noise density, taken
*     above the flicker corner; gamma*n_f = (S_diff/2)*gm/(4kT), per input device
noise v(outp,outn) vbp lin 1 20meg 20meg
let sw = inoise_spectrum^2
set sw = $&sw
op
let tk = v(ntk) + 273.15
let noise_gamma_nf = $sw/2*$gm/(4*kb*tk)
let gm_ms = $gm*1e3
set gng = $&noise_gamma_nf
set gmms = $&gm_ms
* run time of every analysis above
rusage all
echo "dm_pm_deg = $dmpm"
echo "cm_pm_deg = $cmpm"
echo "a0_db = $a0db"
echo "ugf_mhz = $ugfm"
echo "tau_ns = $taun"
echo "gm_ms = $gmms"
echo "noise_gamma_nf = $gng"
echo "idd_ua = $iddu"
.endc
.end
