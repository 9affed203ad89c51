**What ran.** `make crossings CROSSINGS_JOBS=4` on the tree of ae98508 (the power-down bench
with its CLK and PD edges drawn in straight pieces, doc/failures.md, entry 39): eight benches at
each of the four corners, one nominal sample each. integ1 was its extraction with the fingers
merged in every bench that holds it; every other cell was its schematic (the lists under each
bench below).

**Every run gave its figures and every row was met.** The power-down bench, which had stopped
with 'timestep too small' at sf_cold (and earlier decks at other crossings, doc/failures.md,
entries 27, 35 and 37), went through at all four, at 0.144, 0.246, 0.143 and 0.497 uA. The
mismatch row (comparator_offset) is left out, as the crossings run one nominal sample.

**Margins.** Settling is the closest row: 26.50 ns at ff_hot_rc against 30 ns (ota1's loop
crosses unity at 80.8 MHz there, tau 1.97 ns, the slowest of the crossings); at the sign-off
corners ss_cold is closer still (29.81 ns, signoff/pending, settling_margin). Power-down
current is largest at ff_hot_rc, about 0.50 uA, nearly all of it the logic's leakage from DVDD
(id_a against ia_a in the table). The lowest differential phase margins are at sf_cold,
82.2 deg (ota1) and 83.8 deg (ota2). Noise is largest at ss_cold_rc, 18.84 uV at 85 C (the
best-case capacitors are the smallest).

**The outer comparator's systematic offset.** With no mismatch, the comparator of the +0.6 V
threshold trips 17.9 mV (ff_hot_rc) to 48.1 mV (ss_cold_rc) above its threshold, referred to y;
the mismatch samples at tt had a mean of 36.3 mV (doc/failures.md, entry 22). The shift is
outward, which holds the integrator swings lower: with both outer thresholds 53 mV outward (more than the 48.1 mV seen) and
every comparator +-49 mV (3 times 16.35 mV, the sigma measured before issue 7's quantizer,
and more than 3 times today's 14.70 mV) in the worst sign pattern, the ideal loop
with the committed gains keeps |x1| under 0.65 V and |x2| under 0.47 V over 100% of full scale
against 0.8 V (column/decimate.py, a scratch run of this issue). The model's ramp bench puts
the thresholds at 3 times the row's bound, 45 mV, in the worst sign pattern (design review
R14), which covers this shift only in part: the largest systematic offset is not in its figure.

**Comparator timing.** The comparators decide 3.02 to 4.22 ns after the CLK fall at 1 mV
overdrive (fs_hot the latest, 1.0 ns before P2D there), and the DAC drivers switch 3.47 to
5.41 ns after it, set by clkgen's P2D delay (3.38 to 5.26 ns), against 4 ns in the
plan's phi2 budget; the settle bench, which times the DAC through the same clkgen, still
settles within 30 ns at every crossing.
