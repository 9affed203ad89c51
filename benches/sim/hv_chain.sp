* hv_chain: a simulator check, not a bench of the macro. Twenty sg13_hv inverters (1/2 um,
* L = 0.45 um) in a chain at 3.3 V with 50 fF at the end, clocked at 12.8 MHz by a smooth
* source, supply ramped from zero in 100 ns under uic, as in the macro's benches. The chain
* holds nothing but the kit's hv MOS, so a 'timestep too small' stop here is ngspice with the
* kit's PSP model, not the converter. `make ngspice-stops` runs it (docs/failures.md, entry 17).
* Parameters set by the make target: phase (ns added to the clock's first edge), vsup (supply
* and clock swing), and the .option line (OPTIONS, substituted by the make target).
.param phase=0 vsup=3.3
.param tck=78.125n t0={10n+phase*1n}
vavdd avdd 0 pwl(0 0 100n {vsup})
bck a0 0 v={vsup*(0.5+0.5*tanh(20*sin(2*3.14159265358979*(time-t0)/tck)))}
.subckt hvinv a y avdd
xn y a 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xp y a avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.ends
x1 a0 a1 avdd hvinv
x2 a1 a2 avdd hvinv
x3 a2 a3 avdd hvinv
x4 a3 a4 avdd hvinv
x5 a4 a5 avdd hvinv
x6 a5 a6 avdd hvinv
x7 a6 a7 avdd hvinv
x8 a7 a8 avdd hvinv
x9 a8 a9 avdd hvinv
x10 a9 a10 avdd hvinv
x11 a10 a11 avdd hvinv
x12 a11 a12 avdd hvinv
x13 a12 a13 avdd hvinv
x14 a13 a14 avdd hvinv
x15 a14 a15 avdd hvinv
x16 a15 a16 avdd hvinv
x17 a16 a17 avdd hvinv
x18 a17 a18 avdd hvinv
x19 a18 a19 avdd hvinv
x20 a19 a20 avdd hvinv
cl a20 0 50f
.option OPTIONS
.save v(a20)
.tran 1n 20u 0 1n uic
.control
run
rusage totiter traniter tranpoints trancuts
quit
.endc
.end
