# sky130_mz_ef__tgmux2_1 — transmission-gate 2:1 mux

Pins: A0, A1 (data), S (select), X; VPWR, VGND, VPB, VNB. X = S ? A1 : A0.
8 sites of sky130_fd_sc_hs's `unit` site: 3.84 x 3.33 um = 12.79 um^2 (target 7 sites, stretch 6: not met, see below).

## Topology (12 devices, "T2")

```
 A0 -[IA0]- a0b --[T0: n gate Sb, p gate S]--+
                                             +-- Y -[IX]- X
 A1 -[IA1]- a1b --[T1: n gate S,  p gate Sb]-+
 S  -[IS]-- Sb
```

* Input inverters IA0, IA1 (nfet 0.5, pfet 0.55): the data pins are transistor gates only.
* IS (0.5 / 0.6) makes the S complement; T0, T1 (0.42 / 0.42) the transmission-gate pair; IX (0.5 / 0.94) restores X.
* nfets nfet_01v8; every pfet pfet_01v8_hvt (the cell-wide hvtp of the row template, as cfglat_1).

## Why

Simulated on hand schematics (`cells/tgmux2_1/study/*.spice`, bench `gen/topo_bench.tcl`: tt 25 C, 0.1 ns 20-80 % input
ramps, 5 fF on X, 50 % delays, worst sensitising state; leakage = mean over the 8 input states, gmin 1e-15):

| candidate | devices | A0->X r/f ns | S->X r/f ns | leakage nW |
|---|---|---|---|---|
| **T2, all pfets hvt, the sizes drawn** (chosen) | 12 | .124 / .185 | .158 / .171 | 0.0096 |
| T2, hvt, wide (IA 0.74/1.12, IX 0.42/1.26) | 12 | .104 / .164 | .141 / .165 | 0.0098 |
| T2, plain pfet_01v8 (IA 0.64/1.0, IX 0.42/1.12) | 12 | .098 / .141 | .120 / .144 | 0.857 |
| T1: TG on the pins, IS, 2-inverter output buffer (hvt) | 10 | .122 / .138 | .142 / .186 | 0.0069 |
| hs mux2_1 (peer, its Liberty) | | .113 / .171 | .171 / .199 | 0.0858 |

* T1 (no input inverters) is 2 devices smaller, but its data pins are transistor diffusions: the delay from A depends on
  the driver (the Liberty cannot state it), and a weak driver is disturbed by charge sharing when S switches (the lutmux4
  study measures this on cfglat_1's storage node). In a LUT slice the A pins are driven by the LUT's output: isolated inputs
  (T2) keep the Liberty honest. Its A->X figures above are with ideal sources.
* pfet_01v8 (the issue names it for the gates) leaks 14.5 pA at 0.42 um and 318 pA at 1.0 um off (current models, tt 25 C,
  Vds 1.8 V); pfet_01v8_hvt 1.3-2.3 pA at any width. With plain pfets the mux meets the hs delays but leaks 0.86 nW, 10x the
  hs peer's 0.0858 nW (target < 0.043): the TG pfets are hvt too. All pfets hvt, the hvtp is the row template's (as
  cfglat_1); hvt TG pfets cost 1-3 % of delay on the schematic.
* The sizes are what the layout fits in 8 sites (below): IA nfet 0.5 and pfet 0.55 (not 0.74/1.12) and IX pfet 0.94. At
  those sizes A->X rise misses the hs figure on the schematic already.

## Layout (layout.tcl, gen/mazlat.tcl `mz::strip`)

One nfet strip and one pfet strip with the same columns, `[X] IX [VGND+gap] IA0 [a0b+step] T0 [Y] T1 [a1b+step] IA1 [VGND+gap] IS [Sb]`.
The pair's gate nets cross (T0: n Sb, p S; T1: n S, p Sb); between the a0b and a1b straps there is no room for two gate
contacts and a jumper at the contacted pitch, so:

* S: IS's gate; a poly line under the nfets to T1n's gate; a poly jog from there over the Y strap up to T0p's gate.
* Sb: the IS output; a poly line over the pfets to T1p's gate; one met1 L (the only met1 inside) from the Sb strap at the
  right edge along the met1 track y = 2.775 and down to a poly contact stacked under T0n's gate.
* Y: the strap between the strips; a poly line over the pfets to IX's gate.
* A0, A1, S: poly contacts between the strips, X: the output strap; each pin's li1 covers an li1 track (x = 0.24 + 0.48k).

The poly lines set the device heights: nfets the lines pass under start at 0.595 (0.805 over the Sb landing), pfets under
the lines end at 2.485 (IX's at 2.84, its gate joins the Y line). The gaps at the rail columns make room for the pin
contacts (poly.2 from the next gate, li.3 from the next strap); the steps (0.04) separate diffusions of different heights
(poly.4 from the narrower device's gate, poly.7 past the wider one's). 7 sites would need about 0.35 um less: the area
target is not met.

Drive 2 and 4: the layout source takes the drive from the cell name (`mz::cell_drive`); it sets the output inverter's
fingers (`mz::fingers`) and the width follows the strips. Only drive 1 is in the library; built outside it (the same
source as tgmux2_2 / tgmux2_4), drive 2 is 9 sites and drive 4 11 sites, each an LVS match against the schematic with
IX in 2 / 4 fingers (re-checked with the gate of issue 13: no property error, one port order) and DRC-clean between
taps (both tools); their sizing (IA, IS) is not revisited.

## Measured (tt 25 C, 0.1 ns input, 5 fF, `gen/topo_bench.tcl`)

| netlist | A0->X r/f | A1->X r/f | S->X r/f | leakage nW |
|---|---|---|---|---|
| hand schematic | .124 / .185 | .122 / .187 | .158 / .171 | 0.0096 |
| extracted (`build/tgmux2_1/*.pex.spice`, C only) | .154 / .235 | .152 / .239 | .222 / .227 | 0.0095 |
| target (hs mux2_1) | .113 / .171 | | .171 / .199 | < 0.0429 |

Wiring capacitance (the poly lines and the Sb met1 L, about 1.7 fF on Sb, 0.9 fF on Y) and the junctions of the gap
columns make the extracted netlist 25-40 % slower than the schematic. Met: leakage (0.11x the hs peer). Not met: area
(8 sites), A->X and S->X (extracted). Sign-off so far: LVS (`gen/lvs.sh`: netgen unique match with the kit setup,
pins, no property error: every device's W and L within the setup's 1 %; the .subckt port order of schematic, extracted
layout and description one list), Magic drc(full) and the kit deck between taps and in the abutment array, rowcheck,
edgerule, xor, lefcheck; damaged copies S<->A0 and S<->A1 (labels only) and A0/A1's port indices exchanged fail LVS
(`tests/cases/lvs/tgmux2_1/`), as do schematics with one W or L just past the tolerance or S and X swapped in the
.subckt line (`tests/cases/lvs_sch/tgmux2_1/`; W and L just inside it pass); S<->A0 swapped in layout and schematic
together (LVS matches) fails the vector simulation (`tests/cases/sim/tgmux2_1/`).

Liberty (`char/combinational.tcl`, views/, worst sensitising state per arc; S->X non_unate): its figures of every
corner (delays at 0.1 ns / 5 fF, max_capacitance, input capacitances, leakage) are in `peer.md` (written by `make peer`
from the views, compared with the regenerated one by tests/test_lib_peer.sh; this README quotes none). Not dont_use (gates only on its inputs, X restored). Peer report: `peer.md`; unmet targets in `unmet.tsv`. Vector
simulation passes at every corner of spec/corners.tcl at 5 fF and at max_capacitance; lefpins passes.
