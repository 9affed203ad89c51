* startup: bias generator from a supply ramp
.param vcm=1.5
* supply ramp from zero in 1 us, every node at zero
vavdd avdd 0 pwl(0 0 1u {vdd})
* PD held low; PDB follows the supply, as clkgen's buffer would
* The start-up must work without a PD fall.
vpd pd 0 0
xbias ib1 ib2 vbn pd avdd avdd 0 bias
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
* record for the post script (column.bias_check startup): the currents 1.25 us after the
* supply is up against their final values over the last 0.5 us, in the design band
wrdata startup.txt v(avdd) @n.xbias.xmo1.nsg13_hv_nmos[ids] @n.xbias.xmo2.nsg13_hv_nmos[ids]
* batch mode would run the netlist's analysis a second time after this block: stop here
quit
.endc
.end
