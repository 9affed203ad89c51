Design review: cases from the second review of the plan
=======================================================

The second review read the plan and the specification; it simulated nothing. Each case that
held for the plan is entered here in the project's own words, with what now shows it. The
project's whole review table (the first review's findings R1 to R9 and these cases) is
docs/review.md.

Case 1: bias rows that pass with a generator that never started
----------------------------------------------------------------

Held. A bias line's voltage compared with its own final value says nothing when the
generator never started: a line that sits still at its off level is 0 % from its final value.
The same test on a PMOS gate line also hides a tail current 20 % off, since the current goes
with the square of the overdrive.

Now: the wakeup and startup benches compare currents, not voltages. They take the drain
currents of the bias cell's output sinks, which feed the OTAs' own diodes (the real mirror
loads). A run whose final current lies outside 6 to 16 uA (design 10 uA) prints a bias error
of 100 % and fails (column/bias_check.py). The startup bench holds PD low through the whole
supply ramp, so the start-up must work without a PD fall. The start-up is a PD-gated pull-up
that senses the NMOS gate line; it is armed whenever PD is low.

Case 2: CLK stopped high before power-down leaves the comparator inputs floating
---------------------------------------------------------------------------------

Held for the plan: with CLK stopped high, the pin clock gate stays open (its latch is opaque
while CLK is high), clkgen would stay in phi1, and the summer's nodes are reset only in phi2.

Now: clkgen gates CLK with the level-shifted PD itself (c = CLK and not PD; CK = not CLK and
not PD). PD therefore forces the phi2 state (P2 = P2D = 1, P1 = P1E = 0), the summer reset
closed, and the comparators in reset, whatever CLK does. The powerdown bench has a second part
in which CLK stops high before PD rises. It averages the current again, and it measures the
six comparator inputs against VCM. The project's own row pd_nodes_driven (at most 5 mV) holds
that figure.
