* run at tt, 3.3 V, 27 C (a comment that differs between a deck bench and a command bench)
.lib /kit/cornerMOShv.lib mos_tt
.temp 27
.param vdd=3.3
