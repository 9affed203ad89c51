* noise: first integrator, input-referred
.include ../spice/integ1.spice
.param vcm=1.5 vref=0.45 u=0
* ph = 1: phase 1; ph = 0: phase 2 (set by alterparam in the control block)
.param ph=1
vavdd avdd 0 {vdd}
vcms vcms 0 {vcm}
rcm vcms vcm 25 noisy=0
* VREFP carries phase 2's AC source: it enters the integrator as the input does (gain c1)
vrps vrps 0 dc {vcm+vref} ac 1
rrp vrps vrefp 25 noisy=0
vrns vrns 0 {vcm-vref}
rrn vrns vrefn 25 noisy=0
vinps inps 0 dc {vcm+u/2} ac 1
vinns inns 0 {vcm-u/2}
rinp inps inp 1k noisy=0
rinn inns inn 1k noisy=0
* bias: PD low
vpd pd 0 0
vpdb pdb 0 {vdd}
xbias ib1 ib2 vbn pd pdb avdd 0 bias
rib2 avdd ib2 100k noisy=0
* phases: DC levels of phase 1 (ph = 1) or phase 2 (ph = 0)
* ngspice has no periodic noise analysis, so each phase is held and analysed by .noise.
* Phase 2 closes P2 and every DAC switch on D = 111.
vp1 p1 0 {vdd*ph}
vp1b p1b 0 {vdd*(1-ph)}
vp1e p1e 0 {vdd*ph}
vp1eb p1eb 0 {vdd*(1-ph)}
vp2 p2 0 {vdd*(1-ph)}
vp2b p2b 0 {vdd*ph}
vrst rsti 0 {vdd*ph}
vrstb rstib 0 {vdd*(1-ph)}
vdp dp 0 {vdd*(1-ph)}
vdpb dpb 0 {vdd*ph}
vdn dn 0 0
vdnb dnb 0 {vdd}
* integ1 itself, so that the drawn core is what is analysed once it exists. The probe source
* vota sits between the P-side virtual ground and the OTA pin: the input to which the OTA's own
* noise is referred. The N side joins VGN to VGNA directly.
xi1 inp inn vgp vgn vgpo vgn x1p x1n vcm vrefp vrefn ib1 p1 p1b p1e p1eb p2 p2b rsti rstib
+ dp dpb dn dnb dp dpb dn dnb dp dpb dn dnb pd pdb avdd 0 integ1
vota vgp vgpo dc 0 ac 0
* operating-point closures (open at every analysed frequency)
* Both are bench-only and noiseless: 1 GOhm across Ci1, and a 1 TH inductor that closes the SC
* CMFB for the operating point only.
rfp vgp x1p 1g noisy=0
rfn vgn x1n 1g noisy=0
ecm ncm 0 vol='(v(x1p)+v(x1n))/2 - v(vcm) + v(xi1.xota.vbn)'
lcm ncm xi1.xota.cmc 1e12
* phase-2 output: the differential voltage across Ci1. Its charge is what a cycle keeps: x1
* also carries the OTA's momentary input noise times (Ci+Cs+Cp)/Ci, which the next cycle drops.
ecix cix 0 vol='(v(x1p)-v(vgp))-(v(x1n)-v(vgn))'
* phase-1 output: mean of the three bottom plates less the top plate (P side)
* It is the kT/C that the sampling switches leave on Cs1; the N side is its mirror.
eavg avg 0 vol='(v(xi1.xnet.bp0)+v(xi1.xnet.bp1)+v(xi1.xnet.bp2))/3 - v(xi1.xnet.tp)'
* spectra for the post script (column.noise_bench): switch, OTA and flicker shares
.control
noise v(avg) vinps dec 20 1 100g
setplot noise1
wrdata noise_ph1.txt onoise_spectrum
* run time: reset below clears the counts
rusage all
* phase 2: integrate, every DAC unit at VREFP on the P side
alterparam ph=0
reset
noise v(cix) vrps dec 20 1 100g
setplot noise3
wrdata noise_ph2_out.txt onoise_spectrum
wrdata noise_ph2_in.txt inoise_spectrum
* the same phase referred to the OTA's own input: its flicker maps one to one onto u, since a
* slow OTA offset moves the charge of Cs1 once a cycle exactly as an input offset does
noise v(cix) vota dec 20 1 100g
setplot noise5
wrdata noise_ota_in.txt inoise_spectrum
* run time of phase 2
rusage all
.endc
.end
