# sky130_mz_ef__sbbuf_2 — configured switch-box buffer (three-state)

Pins: A (data), TE, TE_B (enable, true and complement of one configuration bit: a cfglat_1's Q and Q_N), Z;
VPWR, VGND, VPB, VNB. Z = A while TE = 1 (TE_B = 0), high impedance while TE = 0 (TE_B = 1). Liberty:
`function "A"`, `three_state "!TE"` (description key `three_state` on Z, class three_state).
8 sites of sky130_fd_sc_hs's `unit` site: 3.84 x 3.33 um = 12.79 um^2 (target 7 sites = 11.19: not met, unmet.tsv).

## Topology (10 devices, "N2")

```
 A, TE   -[NAND]- pg -[Op, pfet]-+
                                 +-- Z
 A, TE_B -[NOR ]- ng -[On, nfet]-+
```

* pg = NAND(A, TE) drives the output pfet, ng = NOR(A, TE_B) the output nfet: the output devices are single,
  unstacked fingers (drive / 2 of each: drive 2 = one finger; drives 4 and 8 = 2 and 4 fingers, the same source).
* Series stacks as drawn: pg-[TE]-x-[A]-VGND and ng-[TE_B]-y-[A]-VPWR (the static enable gate next to the output node:
  it lets the two A gates sit side by side and share one contact; costs about 10 ps on A->Z fall, N2 vs N2L below).
* One height for every nfet (0.72, nfet_01v8) and every pfet (0.98, pfet_01v8_hvt, the row's hvtp), the largest the row
  leaves once the two contact rows between the strips are placed.

## Why: measured on hand schematics

`study/bench.tcl` (tt 25 C 1.8 V, flat tt models, 0.1 ns 20-80 % input ramp = 0.1/0.6 full swing, 50 % delays,
20-80 % slews, gmin 1e-15, gear); loads 5 fF and 9.52 fF (the hs ebufn_2's evaluation load in the shared peer table).
EN->Z: TE and TE_B switched together, Z leaving high impedance (rise / fall). Delays ns.

### One enable pin or two

| candidate | devices | A->Z 5 fF r/f | A->Z 9.52 fF r/f | EN->Z 5 fF r/f | EN->Z 9.52 fF r/f |
|---|---|---|---|---|---|
| N2: two pins TE, TE_B (wn .7 wp .98) | 10 | .096 / .114 | .131 / .131 | .099 / .125 | .134 / .142 |
| N1: one pin TE, TE_B made inside (IE .42/.64) | 12 | .096 / .114 | .131 / .131 | .099 / .139 | .134 / .155 |
| E2: two pins (IA .65/.98, stack .7/.98 x2) | 10 | .116 / .120 | .152 / .132 | .120 / .053 | .156 / .066 |
| E1: one pin (IE .42/.64) | 12 | .116 / .120 | .152 / .132 | .130 / .053 | .166 / .067 |

Two pins. The latch has both outputs anyway; the inside inverter costs two devices (one more gate column: +0.44 um of
strip, one site) and 10-14 ps on the enable edge that lags, and does nothing for A->Z. With two pins the enable gate
load is split over Q and Q_N (TE 1.7 um of gate, TE_B 1.7 um) instead of all on Q (KIT-NOTES: a storage output's
load slows the other's rise). The price is a contract: TE_B must be TE's complement (the Liberty's three_state names TE;
the cell is dont_use and instantiated with its latch; the Verilog model gives x for a pair that is not complementary).

### Output stage: tri-stated inverter (E2) or NAND/NOR (N2)

| candidate, sizes | A->Z 5 fF r/f | A->Z 9.52 fF r/f |
|---|---|---|
| E2 as the hd ebufn_2 (IA .42/.64, stack .65/1.0 x2) | .127 / .141 | .163 / .156 |
| E2 (IA .65/1.0, stack .8/1.2 x2) | .112 / .124 | .142 / .136 |
| E2 (IA .8/1.2, stack 1.0/1.2 x2; taller than the row leaves with its enable wiring) | .111 / .116 | .141 / .126 |
| N2 (NAND .8/.8, NOR .42/1.2, out .65/1.2 x2) | .080 / .104 | .095 / .114 |
| N2 (NAND 1.0/.8, NOR .42/1.2, out .8/1.2 x1) | .080 / .104 | .109 / .115 |
| **N2 as drawn** (all .72/.98, out x1, `sky130_mz_ef__sbbuf_2.spice`) | **.099 / .125** | **.134 / .142** |
| N2 as drawn, out x2 (does not fit 8 sites) | .088 / .128 | .105 / .139 |
| hs ebufn_2 (peer, its Liberty) | | .112 / .116 |
| hd ebufn_2 (peer, its Liberty at 7.75 fF) | .163 / .163 | |

The stacked output of E2 (hvt pfets in series) cannot reach the hs figures at the hs load even with devices taller
than the row leaves; N2's output devices are single, and it meets them on the schematic with per-device sizes. Its
enable gates are joined nfet to pfet (TE on the NAND's nfet and pfet, TE_B on the NOR's), where E2's TE is on nfets
only and TE_B on pfets only: two fan-outs to wire across the strips.

## Layout (layout.tcl, gen/mazlat.tcl `mz::strip`)

```
 N  [pg] NAn1(TE) [x] NAn2(A) [VGND] NOn1(A) [ng +0.10] NOn2(TE_B) [VGND +0.56] On(ng) [Z]
 P1 [VPWR] NAp2(TE) [pg] NAp1(A) [VPWR] NOp2(A) [y +0.10] NOp1(TE_B) [ng]
 P2                                                              [VPWR] Op(pg) [Z]
```

* Gates 1-4 are one poly each from nfet to pfet (TE, A, A, TE_B); the output's gates are two polys.
* Two contact rows between the strips: low (licon.14 above the nfets), high (licon.9 + psdm.5a below the pfets); the
  output's two gate pads keep poly.2 apart, so the strips are 1.075 apart and the devices 0.72 / 0.98.
* pg: the N and P1 pg columns joined in the low row; met1 from P1's pg column along the track y = 2.405 over the pfets
  and down to the output pfet's gate contact in the high row (the only met1 inside). ng: the N and P1 ng columns
  joined in the low row, on to the output nfet's gate contact.
* A: a poly bar joins the two A gates; its contact's li1 runs from the low to the high row (met1 tracks 1.295 and
  1.665). TE, TE_B: high-row contacts left of the pg and ng straps, li1 to the tracks x = 0.24 and 1.68. Z: the
  output strap widened right to the track x = 3.60. Every pin is li1 on an li1 track.
* The 0.10 gap keeps TE_B's contact poly.2 from the A gate; the 0.56 gap is the diffusion break under P1's end
  (diff.3); the strips start 0.355 from the left edge so that the npc round TE's contact stays npc.2 inside it.
* 7 sites would need 0.27 um less: the break and the gap. Not met.

## Measured (tt 25 C, 0.1 ns input, `study/bench.tcl`)

| netlist | A->Z 5 fF r/f | A->Z 9.52 fF r/f | EN->Z 9.52 fF r/f |
|---|---|---|---|
| hand schematic | .099 / .125 | .134 / .142 | .130 / .131 |
| extracted (`build/sbbuf_2/*.pex.spice`, C only) | .127 / .162 | .162 / .180 | .161 / .170 |
| target (hs ebufn_2) | | .112 / .116 | TE_B->Z .099 / .096 |

Not met: area (8 sites), A->Z (schematic and extracted). Sign-off: LVS (`gen/lvs.sh`: netgen unique match with the kit
setup, pins, no property error: every device's W and L within the setup's 1 %; the .subckt port order of schematic,
extracted layout and description one list), Magic drc(full) and the kit deck between taps and in the abutment array,
rowcheck, lefcheck, xor (no equal kit cell); damaged copies (`tests/cases/lvs/sbbuf_2/`: A<->TE labels, TE<->TE_B
pins, Z's label moved to pg) fail LVS, as do schematics with one W or L just past the tolerance or A and Z swapped in
the .subckt line (`tests/cases/lvs_sch/sbbuf_2/`). Liberty: char/three_state.tcl (char/README.md, "Three-state
cells"). Vector simulation (`make vecsim`, test_sim_vecsim): `tests/cases/sim/sbbuf_2.vec` on the extracted netlist at
every corner of the corner table against the functional model, Z read as z through a 100 kOhm divider to VDD/2.

### Liberty (views)

The Liberty's figures of every corner are in `peer.md` (written by `make peer` from the views, compared with the
regenerated one by tests/test_lib_peer.sh; this README quotes none, so that none goes stale): A->Z (TE = 1, TE_B = 0);
TE, TE_B -> Z enable Z->1 / Z->0 (both edges together); disable 0->Z / 1->Z (100 kohm pull, 0.5 fF, 10 % move: flat in
load); at tt also at 9.52 fF beside the hd and hs ebufn_2; the off-state Z capacitance (the track's load from a
disabled driver; the kit's ebufn_2 Z: char/README.md); input capacitances; max_capacitance; leakage (the mean and the smallest and largest legal state).
Targets there: leakage <= 0.5 x hs met, A->Z at 9.52 fF not met (unmet.tsv). Runtime per corner tt / ss / ff: 12 / 11
/ 11 s on one core (20-23 s with the old fixed time step).
Pin access: `make pinaccess` (test_block_pinaccess) checks every signal pin of sbbuf_2 in the routed block for >= 2 met1
access points in every placed orientation.
