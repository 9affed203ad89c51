* startup: the bias generator alone, loaded by the two OTAs it feeds, started by a supply ramp
* from zero (1 us) with every node at zero and PD held low throughout: the start-up must work
* without a PD fall. The post script (python3 -m column.bias_check startup) prints
* bias_error_pct: the output currents 1.25 us after the supply is up against their final
* values (the last 0.5 us of a 10 us run), and fails a final current outside the design band.
.param vcm=1.5
vavdd avdd 0 pwl(0 0 1u {vdd})
* PD held low; PDB follows the supply, as clkgen's buffer would
vpd pd 0 0
xbias ib1 ib2 pd avdd avdd 0 bias
* the loads: ota1 and ota2 with their phases held (P1 low, P2 at the supply)
vcms vcms 0 {vcm}
rcm vcms vcm 25
xo1 vcm vcm o1p o1n vcm ib1 0 avdd avdd 0 0 avdd avdd 0 ota1
xo2 vcm vcm o2p o2n vcm ib2 0 avdd avdd 0 0 avdd avdd 0 ota2
.save v(avdd) @n.xbias.xmo1.nsg13_hv_nmos[ids] @n.xbias.xmo2.nsg13_hv_nmos[ids]
.tran 5n 10u uic
.control
run
* Newton iterations and time, for the run-time table (README)
rusage all
wrdata startup.txt v(avdd) @n.xbias.xmo1.nsg13_hv_nmos[ids] @n.xbias.xmo2.nsg13_hv_nmos[ids]
* batch mode would run the netlist's analysis a second time after this block: stop here
quit
.endc
.end
