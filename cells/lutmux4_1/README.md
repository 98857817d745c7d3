# sky130_mz_ef__lutmux4_1 — 4:1 transmission-gate LUT mux

Pins: A0 A1 A2 A3 (data: the LUT's configuration bits), S0 S1 (select: the LUT inputs), X; VPWR, VGND, VPB, VNB.
X = {S1,S0} selects A0..A3 (00: A0, 01: A1, 10: A2, 11: A3).
18 sites of sky130_fd_sc_hs's `unit` site: 8.64 x 3.33 um = 28.77 um^2 (target 12 sites, stretch 11: not met, see below).

## Topology (20 devices, "M2": two-level TG tree, data pins on the tree)

```
 A0 -[T0: S0=0]-+                    
 A1 -[T1: S0=1]-+- m0 -[T4: S1=0]-+                      
 A2 -[T2: S0=0]-+                  +- y -[I1]- z -[IX]- X
 A3 -[T3: S0=1]-+- m1 -[T5: S1=1]-+
 S0 -[IS0]- s0b      S1 -[IS1]- s1b
```

* T0..T5: transmission gates, nfet 0.36 (sc special_nfet_01v8) / pfet_01v8_hvt 0.42. IS0, IS1: 0.47 / 0.6.
* Output buffer I1 (0.36 / 0.42) and IX (0.5 / 0.94): two inverters, so X is not inverted.
* S0 drives the first level (four TGs), S1 the second; both are LUT inputs.

## Why (tt 25 C, 0.1 ns 20-80 % input, 5 fF, 50 % delays, worst sensitising state; `gen/topo_bench.tcl`)

| candidate | devices | S0->X r/f ns | S1->X r/f ns | A0->X r/f ns | leakage nW |
|---|---|---|---|---|---|
| **M2, sizes drawn** (chosen) | 20 | .210 / .218 | .182 / .187 | .168 / .166 | 0.0187 |
| M2 wide (`study/M2_wide.spice`: TG .55/.84, IS .64/1.0, I1 .42/.64, IX .42/1.12) | 20 | .190 / .217 | .164 / .183 | .163 / .163 | 0.0140 |
| M1 (`study/M1_wide.spice`): inverters on the data pins, one output inverter | 26 | .198 / .213 | .159 / .163 | .149 / .214 | 0.0186 |
| M0 single level (`study/M0_single_level.spice`): S0b, S1b, 2:4 NOR decoder + complements, 4 TGs, buffer | 40 | .247 / .249 | .265 / .267 | .138 / .153 | 0.0271 |
| target 0.8 x hs mux4_1 | | .194 / .227 | .194 / .227 | | < 0.1087 |

* Two-level against single-level: a single level needs the four one-hot selects decoded from S0, S1 and their
  complements (40 devices, twice M2) and puts a NOR and an inverter between S and the TGs: S->X .25-.27 ns. Rejected on
  area and on S->X; it wins only A->X (one TG), which does not matter for static data.
* M1 (isolated data pins) is no faster on S->X (its data inverters must charge the tree through the TGs as the pins'
  drivers do) and costs 6 devices; at the layout's pitch it is 3-4 sites more. M2 is chosen; its cost is below.
* S0 is the slower select (its TGs are behind the level-2 pair); S1 could take the first level instead with the same
  figures swapped. All pfets hvt (as tgmux2_1: plain pfet_01v8 leaks 14.5-320 pA each here).

**The data pins are transistor diffusions** (M2). In a LUT they hold configuration bits, and a change of S0 moves
charge between the tree's nodes and the bit's storage node. Measured with cfglat_1's hand schematic on A0..A3 (WL = 0,
patterns 1001 and 0110, S0 toggling, S1 = 0), extracted lutmux4_1: the storage node of a stored 1 dips to 0.88 V at tt,
0.50 V at sf, 0.83 V at ss -40 C, 1.24 V at fs, and recovers (no bit flipped in these runs); the stored 0 rises to
0.23 V. S0->X with the latch driving is slower than with ideal sources, so the Liberty is characterised for the
driver: the description's `driven_by {pins {A0 A1 A2 A3} cell cfglat_1 pin Q}` (issue 14; cells/README.md). char/ and
indep/ time every arc with an extracted cfglat_1 holding each static data pin's bit (written through WL and BL before
the event); the in-use check (`indep/inuse.tcl`, `tests/test_lib_inuse.sh`) times S0->X and S1->X with the latches set
as the tile holds them (WL = BL = 0, the bits by initial condition), every sensitising state, at every Liberty corner.
Extracted, 0.1 ns / 5 fF, worst over the 16 sensitising states, ns (rise / fall):

| corner | drivers on A0..A3 | S0->X | S1->X |
|---|---|---|---|
| tt | ideal sources (the Liberty before issue 14) | .355 / .345 | .259 / .280 |
| tt | cfglat_1 Q (in-use bench) | .473 / .375 | .296 / .297 |
| tt | lutmux4_1 X (a LUT root's drivers: the in-use bench with `-drvcell lutmux4_1`, command below) | .414 / .375 | .277 / .297 |
| ss 100 C | ideal sources | .636 / .586 | .475 / .468 |
| ss 100 C | cfglat_1 Q (in-use bench) | .928 / .673 | .574 / .515 |
| ff -40 C | ideal sources | .238 / .244 | .187 / .198 |
| ff -40 C | cfglat_1 Q (in-use bench) | .279 / .257 | .195 / .207 |

tests/test_lib_inuse.sh holds the Liberty (its figures: `peer.md`) at >= 0.95 x the in-use bench at every Liberty
corner. The lutmux4_1 X row: the same bench with each data pin driven by its own extracted lutmux4_1 (inputs at the
first assignment that puts the bit on its X: all 0 for 0, A3 = S0 = S1 = 1 for 1; every data pin at the bit with
S0 = S1 = 0 gives S0->X within 0.01 ps: the driver's output inverters isolate its tree), 2.5 min on one core:

    tclsh indep/inuse.tcl -mode sim -corner tt_025C_1v80 -cell sky130_mz_ef__lutmux4_1 -drvcell lutmux4_1 \
      -netlist build/lutmux4_1/sky130_mz_ef__lutmux4_1.pex.spice -drvnetlist build/lutmux4_1/sky130_mz_ef__lutmux4_1.pex.spice \
      -models build/models/tt.spice -dir build/indep/lutmux4_1/drv -out build/indep/lutmux4_1/drv.txt

The worst state is not the c-lut-driver case's (S1 = 0, data 0100 / 1000: tt .424 / .362, ss .826 / .647, which
the bench reproduces to 1 ps): S0 falling with S1 = 1 and A2 = 1, A3 = 0 (the other pair 01). A stored 1 on a data pin
moves by up to 0.83 V (tt), 0.57 V (ss), 0.93 V (ff) during a select edge and recovers. cfglat_1 is the weakest
driver the data pins meet in the tile (the LUT roots take the leaves' X, the switches the tracks in): the Liberty is
pessimistic for those (tt S0->X .414 with lutmux4_1 X driving). The margin at sf is thin; a LUT should buffer its
configuration bits, or use M1; a bit-flip sign-off at the simulation-only corners (sf, fs, ss -40 C) is not written.

## Layout (layout.tcl)

Six segments, each an nfet and a pfet strip with the same columns (`mz::strip`), separated by diffusion breaks:
`O [X] IX [VGND+gap] I1 [z] | C [m1c] T5 [y+gap] T4 [m0c] | IS1 [s1b] IS1 [VGND] | A [A1] T1 [m0+gap] T0 [A0] |
IS0 [VGND] IS0 [s0b] | B [A2] T2 [m1+gap] T3 [A3]`.

* Each TG pair is fed from its inverter's side only: the near gate's nfet from a poly line under the nfets (the select
  complement, from a poly contact under the inverter's output column), its pfet from a poly line over the pfets (the
  select, the inverter's gate); a poly jog between the strips takes the select from the near pfet to the far nfet; the
  complement reaches the far pfet through two poly contacts and an li1 jumper over the jog. IS0 sits between A and B
  and feeds both. The pins S0 and S1 have no li1 but their own contacts (the LEF pin is the pad and its bar).
* The pair's middle node crosses the jumper in met1 (n contact to p contact). met1 also carries m0 to C's right column
  and y to I1's gate (y = 1.295 and 1.58) and m1 to C's left column along the track y = 2.775: four met1 nets inside.
* Every pin's li1 covers an li1 track: the data straps (segments shift right until they do), S0/S1 bars, X strap.
* The drive (from the cell name) sets the output inverter's fingers. Built outside the library, drive 2 is 19 sites and
  drive 4 21 sites, each an LVS match (IX in 2 / 4 fingers; re-checked with the gate of issue 13: no property error,
  one port order) and DRC-clean between taps; only drive 1 is in the library.

Why 18 sites and not 12: a TG pair's gate nets cross, and between its outer straps there is room neither for the
crossing nor for the contacts at the contacted pitch; feeding each pair from one side needs its select inverter next to
it, and the three pairs' middle nodes must reach the level-2 pair. Six segments and five breaks (0.56 um each) make
8.2 um of diffusion. A denser layout would stack the TG strips in the tall hs row or run the selects horizontally as
poly gates over vertical data strips (the FPGA-style tree); not attempted here.

## Measured (tt 25 C, 0.1 ns input, 5 fF)

| netlist | S0->X r/f | S1->X r/f | A0->X r/f | leakage nW |
|---|---|---|---|---|
| hand schematic | .210 / .218 | .182 / .187 | .168 / .166 | 0.0187 |
| extracted (`build/lutmux4_1/*.pex.spice`, C only), ideal sources | .355 / .346 | .258 / .281 | .241 / .236 | 0.0184 |
| target | .194 / .227 | .194 / .227 | | < 0.1087 (0.5 x hs mux4_1 0.2174) |

With cfglat_1 Q on the static data pins (the Liberty's condition) the figures are the Liberty's: `peer.md`.

Extracted wiring: about 2.1 fF on s0b, 2.0 fF on y, 1.6 fF on S0, 1.2-1.3 fF on m0/m1 (long poly select lines and the
met1 links). Met: leakage (`peer.md`). Not met: area (18 sites), S0->X and S1->X. Sign-off: LVS (`gen/lvs.sh`:
netgen unique match with the kit setup, pins, no property error: every device's W and L within the setup's 1 %; the
.subckt port order of schematic, extracted layout and description one list), Magic drc(full) and the kit deck between
taps and in the abutment array, rowcheck, edgerule, xor, lefcheck; damaged copies S0<->A0, S0<->S1, A1<->A2 (labels
only) and S1/X's port indices exchanged fail LVS (`tests/cases/lvs/lutmux4_1/`), as do schematics with one W or L just
past the tolerance or A1/A2, VPB/VPWR swapped in the .subckt line (`tests/cases/lvs_sch/lutmux4_1/`).

Liberty (`char/combinational.tcl`, views/, worst sensitising state per arc: 64 screened, 10-12 tabled; cfglat_1 Q
holding every static data pin (driven_by), the switching input an ideal ramp; S0, S1 non_unate; input capacitance
with ideal sources, worst over states and slews: a selected data pin charges the tree through the TGs; leakage over
64 states): its figures of every corner (delays at 0.1 ns / 5 fF, max_capacitance, input capacitances, leakage) are in
`peer.md` (written by `make peer` from the views, compared with the regenerated one by tests/test_lib_peer.sh; this
README quotes none). dont_use, with the reason in cell.tcl (data pins
are diffusions: the tables hold for cfglat_1's Q or a stronger driver). Peer report: `peer.md`; unmet targets in `unmet.tsv`. Vector simulation passes at every corner of
spec/corners.tcl at 5 fF and at max_capacitance; lefpins passes.
