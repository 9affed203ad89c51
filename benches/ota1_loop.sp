ota1 loop bench: integ1 network in its integrating state (P2), differential and CMFB loop gains
* ota1 in integ1's phi2 network: Ci1 (nci units of 0.832 pF) from each input to the opposite
* output, Cs1 (3 units) from each input through the P2 transmission gate and the DAC gate to
* VREFP / VREFN (25 Ohm), 0.3 pF of wiring and switch parasitics at each input (0.2 pF wire
* plus the switches' own, about 0.1 pF), 50 fF of wire
* and off-switch load at each output (integ2 and the summer sample in phi1, not in phi2), plus
* the OTA's own output wiring (10 fF a side; the folding nodes' few fF are left out).
* Loop gains by Tian's method (voltage and current injection; exact for bilateral loops):
*  - differential loop: broken at the OTA inputs (series sources vip/vin, shunt sources iip/iin);
*  - CMFB loop: broken at CMC between the two Cc sense caps and the sink gates. The series
*    source in series with each Cc is made as its Norton equivalent: a current Y(Cc)*vt from the
*    output into CMC, Y(Cc) taken from a replica cap_cmim of the same size (xcrep); the 1 GOhm
*    DC path into CMC (below) is broken likewise, so that T is exact at every frequency.
* DC: 1 GOhm paths close the loops for the operating point: OUTN-INP and OUTP-INN (the reset
* state of Ci1) and CMC = OUT_CM - VCM + VBN (the SC CMFB steady state); AC from 1 kHz.
* Figures (schematic): dm_pm_deg (worst of nci = 2, 3, 6 units), cm_pm_deg (worst), a0_db,
* ugf_mhz and tau_ns (nci = 3), gm_ms, noise_gamma_nf, idd_ua.
.include ../build/netlist/ota1.spice
* hand runs only: signoff drops the kit libraries and sets vdd and the temperature per corner
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=3.3

.param nci=3
* on-switch widths of the P2 paths (virtual-ground gate, DAC gate), NMOS; PMOS twice. Wide on
* purpose: their resistance (about 50 Ohm) puts no zero near the crossover, so that the loop
* figures are the OTA's own and do not lean on the switch sizes of sc_int1 (whose resistance
* adds phase lead and raises the crossover).
.param wvg=30u wdac=30u
* the sense cap of ota1 (xschem/ota1.sch, C1 and C2): the replica must be the same size
.param ccw=9u

* ---- supplies, references, bias, phases (P2 state: P1 = 0, P2 = 1, PD = 0)
vdd avdd 0 {vdd}
vcm0 vcm0 0 1.5
rcm vcm0 vcm 25
vrp0 vrp0 0 1.95
rrp vrp0 vrefp 25
vrn0 vrn0 0 1.05
rrn vrn0 vrefn 25
* the bias cell sinks 10 uA out of IB
iib ib 0 10u
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vpd pd 0 0
vpdb pdb 0 {vdd}
* bench temperature probe (for kT)
btk ntk 0 v=temper

* ---- DUT
xdut inp inn outp outn vcm ib p1 p1b p2 p2b pd pdb avdd 0 ota1

* ---- differential break at the inputs: V(x) - V(y) = vi, x = OTA pin, y = network node
vip inp vgp dc 0 ac 0
vin inn vgn dc 0 ac 0
iip 0 inp dc 0 ac 0
iin 0 inn dc 0 ac 0

* ---- integ1 network, P side (top plates to the virtual ground)
xcip vgp outn cap_cmim w={nci*23.5u} l=23.5u
xcpp vgp 0 cparasitic c=0.2p
xtp1n csrp p2 vgp 0 sg13_hv_nmos w={wvg} l=0.45u ng=1
xtp1p csrp p2b vgp avdd sg13_hv_pmos w={2*wvg} l=0.45u ng=1
xcsp csrp cslp cap_cmim w=70.5u l=23.5u
xtp2n cslp p2 vrefp 0 sg13_hv_nmos w={wdac} l=0.45u ng=1
xtp2p cslp p2b vrefp avdd sg13_hv_pmos w={2*wdac} l=0.45u ng=1
xcop outp 0 cparasitic c=60f
* ---- N side
xcin vgn outp cap_cmim w={nci*23.5u} l=23.5u
xcpn vgn 0 cparasitic c=0.2p
xtn1n csrn p2 vgn 0 sg13_hv_nmos w={wvg} l=0.45u ng=1
xtn1p csrn p2b vgn avdd sg13_hv_pmos w={2*wvg} l=0.45u ng=1
xcsn csrn csln cap_cmim w=70.5u l=23.5u
xtn2n csln p2 vrefn 0 sg13_hv_nmos w={wdac} l=0.45u ng=1
xtn2p csln p2b vrefn avdd sg13_hv_pmos w={2*wdac} l=0.45u ng=1
xcon outn 0 cparasitic c=60f

* ---- DC closure for the operating point: 1 GOhm paths, negligible from 1 kHz up (Ci is
*      64 MOhm at 1 kHz, CMC is below 1 MOhm at the CMFB crossover)
rfp outn vgp 1g
rfn outp vgn 1g
ecm ncm 0 vol='(v(outp)+v(outn))/2 - v(vcm) + v(xdut.vbn)'
rcmx ncm xdut.cmc 1g

* ---- CMFB break at CMC (Norton form of a source vt in series with each Cc)
vrep nrep 0 dc 0 ac 0
xcrep nrep nrs cap_cmim w={ccw} l={ccw}
vrs nrs 0 0
fcp outp xdut.cmc vrs 1
fcn outn xdut.cmc vrs 1
* the 1 GOhm DC path is broken the same way (a third return branch): vt/1G from ncm into CMC
gcmx ncm xdut.cmc nrep 0 1n
icm 0 xdut.cmc dc 0 ac 0

* ---- open-loop configuration for gm and noise (open unless altered): outputs and the network
*      side of the input break to AC ground through 1 F and noiseless resistors, so that vip
*      and vin drive the OTA inputs alone and the network adds no noise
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
set nfail = 0
foreach ci 2 6 3
  alterparam nci = $ci
  reset
  * --- differential loop, run 1: voltage injection
  alter @vip[acmag] = 1
  alter @vin[acmag] = -1
  ac dec 40 1k 10g
  set r1 = $curplot
  let qb = (i(vip) - i(vin))/2
  let qd = (v(inp) - v(inn))/2
  let adm = (v(outp) - v(outn))/(v(inp) - v(inn))
  * --- differential loop, run 2: current injection
  alter @vip[acmag] = 0
  alter @vin[acmag] = 0
  alter @iip[acmag] = 1
  alter @iin[acmag] = -1
  ac dec 40 1k 10g
  set r2 = $curplot
  let qa = (i(vip) - i(vin))/2
  let qc = (v(inp) - v(inn))/2
  * --- CMFB loop, run 1: voltage injection (Norton form across each Cc)
  alter @iip[acmag] = 0
  alter @iin[acmag] = 0
  alter @vrep[acmag] = 1
  ac dec 40 1k 10g
  set r3 = $curplot
  let ycc = i(vrs)
  let vx = v(xdut.cmc)
  let qb = ycc*(vx - 1 - v(outp)) + ycc*(vx - 1 - v(outn)) + (vx - 1 - v(ncm))/1g
  let qd = vx
  * --- CMFB loop, run 2: current injection into CMC
  alter @vrep[acmag] = 0
  alter @icm[acmag] = 1
  ac dec 40 1k 10g
  let vx = v(xdut.cmc)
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
  if ugfd > 0
    meas ac phd find tdmp at=ugfd
    let pmd = 180 + phd
  else
    set nfail = 1
    let pmd = -999
  end
  if ugfc > 0
    meas ac phc find tcmp at=ugfc
    let pmc = 180 + phc
  else
    set nfail = 1
    let pmc = -999
  end
  set pmd$ci = $&pmd
  set pmc$ci = $&pmc
  echo "Ci1 of $ci units: differential ugf" $&ugfd "Hz, pm" $&pmd "deg; CMFB ugf" $&ugfc "Hz, pm" $&pmc "deg"
  if $ci = 3
    let a0v = mag({$r1}.adm)
    let a0 = a0v[0]
    set a0 = $&a0
    set ugf3 = $&ugfd
  end
end
if $nfail > 0
  echo "ERROR: a loop-gain unity crossing was not found"
  quit 1
end
compose pmds values $pmd2 $pmd3 $pmd6
compose pmcs values $pmc2 $pmc3 $pmc6
let dm_pm_deg = vecmin(pmds)
let cm_pm_deg = vecmin(pmcs)
let a0_db = 20*log10($a0)
let ugf_mhz = $ugf3/1e6
let tau_ns = 1e9/(2*pi*$ugf3)
set dmpm = $&dm_pm_deg
set cmpm = $&cm_pm_deg
set a0db = $&a0_db
set ugfm = $&ugf_mhz
set taun = $&tau_ns
* --- AVDD current from a short transient (loop closed, P2 state, nci = 3)
tran 0.1n 200n
meas tran iavg avg i(vdd) from=100n to=200n
let idd_ua = -iavg*1e6
set iddu = $&idd_ua
* --- open loop (nci = 3): gm is the short-circuit transconductance per side (differential
*     output current over differential input voltage)
alter rsp = 1m
alter rsn = 1m
alter rgp = 1m
alter rgn = 1m
alter @vip[acmag] = 1
alter @vin[acmag] = -1
ac lin 1 100k 100k
let gm = mag((i(vsp) - i(vsn))/(v(inp) - v(inn)))
set gm = $&gm
alter @vin[acmag] = 0
* --- noise referred to vip (INP alone): the OTA's differential input noise density, taken
*     above the flicker corner; gamma*n_f = (S_diff/2)*gm/(4kT), per input device
noise v(outp,outn) vip lin 1 20meg 20meg
let sw = inoise_spectrum^2
set sw = $&sw
op
let tk = v(ntk) + 273.15
let noise_gamma_nf = $sw/2*$gm/(4*kb*tk)
let gm_ms = $gm*1e3
set gng = $&noise_gamma_nf
set gmms = $&gm_ms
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
