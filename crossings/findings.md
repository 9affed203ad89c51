**These runs predate the final quantizer and benches.** They were made on the tree before
071c027: the summer's far plates shared by the three comparators, the comparators reset at the
CLK rise, and the wake-up and power-down benches with their earlier drivers. They were not run
again on this tree (signoff/pending, crossings_rerun); the comparator finding below was traced
since, on the sign-off corners (doc/failures.md, entries 20 and 21).

Every binding row that gave a value was met at the four crossings, on the schematic. Two benches
did not give all their figures: the comparator bench found the outer comparator's trip point far
from its threshold, and the wake-up bench stopped in its own clock driver once. The runs at
sf_cold simulated integ1 from Magic's own extraction and those at the other three corners from
its extraction with the fingers merged, since the configuration changed between these runs;
every other cell was its schematic.

**The outer comparator trips far above its threshold.** With no mismatch, the comparator of the
+0.6 V threshold trips at y = 0.716 V at sf_cold. At fs_hot, ss_cold_rc and ff_hot_rc its driver
node stays low through the whole bisection, up to the top of the bench's window (threshold + 0.2
V), so the bench prints nan. The same nominal run at the sign-off corners trips at 0.765 V at tt
and misses the window at ss_hot too (scratch runs, not kept), so the offset of 0.12 to more than
0.2 V referred to y is not special to the crossings. Its cause lies in the quantizer (summer and
StrongARM) or in its bench, and is not traced here.

**The wake-up bench stops in its own clock driver at ss_cold_rc.** ngspice stopped with
'timestep too small' at 4.07 us, at the rising CLK edge 52, on node xbclk.net1: the inside of
the bench's kit buffer that drives CLK, not a node of the macro. The first READY had risen at
edge 18, 16 edges after PD fell. Two changes to a copy of that run each went through to the end
(scratch runs, not kept, post script run by hand: 16 and 16 cycles, bias error 8.2e-5 %): 2 ns
edges in place of 1 ns on the CLK source ahead of the buffer (156,737 Newton iterations), or a 2
ns step limit on the transient (153,731). Neither was tried at the other corners.

**Margins.** The smallest is settling at ff_hot_rc, 26.4 ns against 30 ns, slower than the 21.9
ns at ss_hot in the README's table (schematic). ota1's loop in its phi2 network crosses unity at
80.8 MHz there (tau 1.97 ns), against 89.5 MHz at ss_hot on the same extraction. Power-down
current is largest at ff_hot_rc among the crossings, 0.50 uA, almost all of it the logic's
leakage from DVDD. The differential phase margins are 82.4 deg (ota1) and 83.7 deg (ota2) at
sf_cold, the lowest of the crossings.
