**What ran.** The crossings target's command (`signoff sim crossings/column.toml` with the
eight benches, one corner a call, two runs at a time) on the tree of 67dd3fe (ota1's 100 uA
output branch with integ1 redrawn, each comparator a preamplifier with auto-zero ahead of its
StrongARM, and a PD device on each input pair's tail), the four corners at once on an
otherwise idle machine, 04:52 to 05:11 UTC on 2026-12-26; this page was written from the four
corners' folders by the target's last step. integ1 was its extraction with the fingers merged
in every bench that holds it; every other cell was its schematic (the lists under each bench
below).

**One run stopped, on the circuit.** The wake-up bench at sf_cold stopped with 'timestep too
small' 61 ns into its supply ramp, while PD is high, so bias_at_ready and ready_delay have no
value there, as on the tree before the tails' PD devices. In scratch runs of an earlier tree,
pull-ups on the preamplifiers' outputs in PD took it past that point: in PD those outputs and
the preamplifiers' tail nodes are held only by leakage (doc/failures.md, entry 50;
signoff/pending, preamp_pd_outputs). Every other run gave its figures and every other row was
met. The mismatch row (comparator_offset) is left out, as the crossings run one nominal sample.

**Margins.** Settling is at most 19.93 ns (ff_hot_rc) against 30 ns and the 27 ns stretch.
Noise is largest at ss_cold_rc, 19.53 uV at 85 C against 30 (the stretch 20). Power-down
current is largest at ff_hot_rc, 0.62 uA; in PD the sum nodes stay within 0.021 mV of VCM and
the five input-pair tails within 0.0031 mV of their rails. The lowest differential phase
margins are at sf_cold, 87.0 deg (ota1) and 83.8 deg (ota2). ota1's 10 % swing is 0.931,
0.545, 0.838 and 0.676 V at sf_cold, fs_hot, ss_cold_rc and ff_hot_rc, and its noise excess
gamma*n_f 1.526 to 1.626 (signoff/pending, ota1_swing and ota1_noise_excess).

**Comparator timing, the closest margin.** At 1 mV overdrive the outer comparator decides
2.58 ns (sf_cold), 4.90 ns (fs_hot), 4.06 ns (ss_cold_rc) and 4.18 ns (ff_hot_rc) after the CLK
fall, and P2D rises 0.80, 0.38, 0.34 and 0.68 ns later. Before the preamplifier, fs_hot, the
latest, decided 1.0 ns before P2D. The project's DAC-gate slack row (at least 0.3 ns) is
judged by the clkgen bench at the sign-off corners only (0.571 ns at least there, CI of
67dd3fe); at ss_cold_rc and fs_hot the decision's lead over P2D is within 0.1 ns of it. Not
traced: at AVDD = 3.0 V with slow PMOS loads the preamplifier's output level, AVDD - Vsg, is
lowest, and with it the StrongARM's gate drive.

**The outer comparator's systematic offset.** With no mismatch, the comparator of the +0.6 V
threshold trips 22.1 mV (ff_hot_rc) to 26.4 mV (sf_cold) outward of its threshold, referred to
y, against 17.9 to 48.1 mV with the StrongARM alone; the ten mismatch samples at tt have a mean
of 25.6 mV (CI of 67dd3fe). The model's ramp bench puts the thresholds at +-45 mV, three times
the row's bound, in the sign pattern worst in rms (design review R14), which covers this shift.
