# abode-column: block interfaces

The ports, phases and conventions that the blocks share. Every leaf cell is an xschem schematic
`xschem/CELL.sch`, netlisted by `make netlist` to `build/netlist/CELL.spice` (one `.subckt CELL`
with the ports in the order given here). The levels above are hand-written SPICE in `spice/`.

## Supplies and levels

| net | value | meaning |
|---|---|---|
| AVDD | 3.0 / 3.3 / 3.6 V | analog supply, sg13_hv MOS only |
| DVDD | 1.08 / 1.2 / 1.32 V | logic supply, sg13g2_stdcell and the down-shift |
| VSS | 0 V | the one ground (one substrate); every NMOS body |
| VCM | 1.5 V | common mode of input, integrators and summer (pin, 25 Ohm at the bench) |
| VREFP, VREFN | VCM +- 0.45 V | DAC references, span 0.9 V (pins, 25 Ohm at the bench) |

Differential quantities (u, x1, x2, y, v) are in volts, P side minus N side. Input:
INP = VCM + u/2, INN = VCM - u/2, |u| <= 0.8 V (full scale FS = 1.6 V).

## Clock phases (all 3.3 V, made by clkgen from the gated, level-shifted clock)

T = 78.125 ns (12.8 MHz). phi1 = CLK high, phi2 = CLK low.

| signal | high when | use |
|---|---|---|
| P1, P1B | phi1, non-overlapping with P2 (1 ns nominal) | input-side sampling switches |
| P1E, P1EB | phi1, but falls about 1 ns before P1 | bottom-plate switches (right plates to VCM) |
| P2, P2B | phi2 | virtual-ground switches of both integrators, integ2 left plates to VCM |
| P2D, P2DB | phi2 from about 4 ns after CLK fall (after the comparators decide) | DAC enable, far-plate reset in the summer, the preamplifiers' auto-zero (sum-node reset) |
| CK | CLK low and PD low and P2D low: NOR(CLK, PD, P2D): rises at the CLK fall and falls when P2D rises, about 4 ns later; the SR latch behind each StrongARM holds its decision | StrongARM clock: high = evaluate, low = reset; the reset kick lands on the preamplifier outputs while the auto-zero holds the sum nodes (doc/failures.md, entries 21 and 48) |
| RSTI, RSTIB | RST_INT from the sequencer, changed only in phi1 (latched), or PD | shorts Ci1 and Ci2 |
| DP<i>, DPB<i> | P2D and d_i | DAC unit i: P plate to VREFP, N plate to VREFN |
| DN<i>, DNB<i> | P2D and not d_i | DAC unit i: P plate to VREFN, N plate to VREFP |

While PD is high, clkgen holds: P1 = P1E = 0, P2 = P2D = 1, CK = 0 (comparators in reset, no
current), RSTI = 1, whatever CLK does (the summer's far plates stay reset and the preamplifiers
hold the sum nodes at VCM). Every node is then driven but the preamplifiers' outputs and tail
nodes, which leakage alone holds (signoff/pending, preamp_pd_outputs).

## Loop (per cycle n; both integrators delaying)

    y = b*u + k1*x1 + k2*x2;   d_i = [y > th_i], th = (-0.6, 0, +0.6) V
    v = 0.9*(2*popcount(d) - 3)/3;   x2 += c2*x1;   x1 += c1*(u - v)
    u_hat = sum((64 - n)*v_n)/2080 over n = 0..63

The gains are chosen by column/gains.py and written to column/gains.toml (generated).

## Cells and ports (order as in the .subckt)

| cell | ports |
|---|---|
| ota1, ota2 | INP INN OUTP OUTN VCM IB P1 P1B P2 P2B PD PDB AVDD VSS |
| sc_int1 | INP INN VGP VGN OUTP OUTN VCM VREFP VREFN P1 P1B P1E P1EB P2 P2B RSTI RSTIB DP0 DPB0 DN0 DNB0 DP1 DPB1 DN1 DNB1 DP2 DPB2 DN2 DNB2 AVDD VSS |
| sc_int2 | INP INN VGP VGN OUTP OUTN VCM P1 P1B P1E P1EB P2 P2B RSTI RSTIB AVDD VSS |
| summer | UP UN X1P X1N X2P X2N VCM VREFP VREFN S0P S0N S1P S1N S2P S2N P1 P1B P2D P2DB AVDD VSS |
| preamp | SP SN OP ON P2D P2DB PD PDB VBN VCM AVDD VSS |
| strongarm | INP INN CK PDB D DL AVDD DVDD VSS |
| bias | IB1 IB2 VBN PD PDB AVDD VSS |
| quantizer (spice/quantizer.spice) | UP UN X1P X1N X2P X2N VCM VREFP VREFN P1 P1B P2D P2DB CK D0 D1 D2 DL0 DL1 DL2 VBN PDO PDOB AVDD DVDD VSS |
| levelshift | A Y AVDD DVDD VSS |
| clkgen | CLK RST PD D0 D1 D2 R0 R1 R2 P1 P1B P1E P1EB P2 P2B P2D P2DB CK RSTI RSTIB DP0 DPB0 DN0 DNB0 DP1 DPB1 DN1 DNB1 DP2 DPB2 DN2 DNB2 PDO PDOB AVDD VSS |
| column_seq (kit cells) | as written by `make seq` (build/netlist/column_seq.spice) |

- ota: INP/INN are its inputs (the virtual grounds). IB is a bias current input: the bias cell sinks its current
  out of IB, and the OTA's own diode-connected PMOS takes it. PD = 1 (PDB = 0): every gate at its
  off rail, OUTP/OUTN and the input pair's tail pulled to VSS, no current.
- preamp: OP - ON = about 4.9 (SP - SN) in phi1; while P2D is high and PD low each input is
  tied to its own device's drain (auto-zero: the sum node stores the stage's offset and sits at
  its level, about AVDD - 1.5 V); PD = 1: tail off through VBN, switches open, SP and SN at VCM.
- strongarm: D is the one full-swing 3.3 V driver node of the decision (1 when INP > INN at the
  CK rise), held by an SR latch with no invalid state through the reset phase; DL is D shifted
  down to DVDD. The DAC (through clkgen) and the logic both read this node (review R2).
  PDB low (PD): the input pair's tail held at AVDD, CK low keeps it in reset.
- bias: IB1, IB2 sink currents for ota1 and ota2; VBN is the reference diode's gate for the
  preamplifiers' tails (20 uA each); PD high turns every branch off and disables
  the start-up; each PD fall re-arms it (review R6).
- levelshift: Y = A, from DVDD to AVDD, no static current.
- clkgen: CLK, RST, PD are the 3.3 V level-shifted gated clock, reset request and power-down;
  D0..D2 the comparator driver nodes; R0..R2 the rotation pointer p, one-hot (R0: p = 0), from
  column_seq through three level shifters, passed to the DAC gates only while P1 is high and
  held through phi2 (1-0-0 while PD is high); unit j of the first DAC takes
  R0 d_j + R1 d_(j-1) + R2 d_(j-2) (architecture, section 9); PDO/PDOB the buffered power-down
  for the OTAs and bias.
- adc_column: INP INN VREFP VREFN VCM CLK PD START ROT CODE0 CODE1 VALID READY AVDD DVDD VSS;
  ROT (1.2 V) is registered at the START that opens a frame; low: no rotation.

## Conventions

- Sizes: sg13_hv_nmos / sg13_hv_pmos (w, l, ng; no m), cap_cmim (w, l), rppd; every NMOS body
  on VSS, every PMOS body on AVDD (or DVDD in the down-shift). The reason for each size is a
  short text beside the device in the schematic.
- Switches are transmission gates unless the note beside them says why one device serves.
- Cap units: Cs1 unit cap_cmim 23.5 x 23.5 um (0.832 pF); integ2 unit 9 x 9 um (0.123 pF);
  summer unit 3 x 3 um (14 fF).
- No m= on a subcircuit of the project's own: repeat the instance.
