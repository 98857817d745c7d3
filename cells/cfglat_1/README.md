# sky130_mz_ef__cfglat_1 — bitline-written configuration latch

Pins: BL (data in), WL (write enable, active high), Q, Q_N; VPWR, VGND, VPB, VNB.
While WL = 1 the stored bit follows BL (Q = BL, Q_N = !BL); while WL = 0 it holds, whatever BL does.
WL is the latch enable: `clock : true` in the Liberty and `USE CLOCK` in the LEF, as the kit latch's GATE (the block times it
as the write-strobe clock). 6 sites of sky130_fd_sc_hs's `unit` site: 2.88 x 3.33 um = 9.59 um^2.

## Topology (7 devices)

```
            VPWR                      VPWR
             |                         |
      Q_N -o[XP1 hvt 0.42]       Q -o[XP2 hvt 0.42]
             |                         |
  BL -[XNA]- Q ------------+------- Q_N ----+
       WL    |             |         |      |
      Q_N --[XN1 0.36]     Q ------[XN2]   [XNB 0.36] gate BL
             |                       |      |  x
            VGND                    VGND   [XNC 0.36] gate WL
                                            |
                                           VGND
```

* Storage: two cross-coupled inverters with pfet_01v8_hvt pull-ups (0.42/0.15) and sc nfet pull-downs (0.36/0.15).
* Write, pull-down only, on the side that must go low:
  BL = 0: the pass device XNA pulls Q down to BL. BL = 1: the stack XNB (gate BL) + XNC (gate WL) pulls Q_N down.
  So in each direction a pull-down nfet fights only an hvt pull-up, never a pull-down, and no nfet ever has to pull
  a node up past the forward inverter's threshold.

## Why this topology

* The reference notes (FN19-9 and its Variation 6) and KIT-NOTES' schematic study: a single pass nfet writing a 1 against
  an always-on feedback inverter fails at ss (an nfet pulling up cannot lift the node past V_M); writing from both sides
  with two pull-down paths flips at the minimum width at every corner. A double-sided write needs BL's complement: a local
  inverter costs 2 devices and a pfet; the BL-gated stack costs 2 nfets and no pfet, and gives the same effect (the side
  that must fall is pulled down) with one bitline.
* Gated feedback (the "standard-cell" cure) needs WL's complement (an inverter, or a second wordline) and two more
  devices: more area and a second input per cell in a frame of thousands. Here the fight is ratioed, but a strong
  ratio: an nfet pulling down against an hvt pfet (several times weaker per um, KIT-NOTES) in both directions.
  The write-fight study (writefight.rpt) proves it on the extracted netlist at every corner of spec/corners.tcl
  (tt, ss 100 C, ss -40 C, ff -40 C, sf, fs), at 0.5 fF and at max_capacitance on both outputs.
* Outputs are the storage nodes, unbuffered: a configuration bit drives static loads (mux selects), and buffers would
  cost 4 devices. The hvt pull-up makes Q's rise slow under load; the Liberty gives the real figures and the limits
  (below).
* Leakage: no lvt devices (the hs cells' nfets are lvt), hvt pull-ups: a small fraction of hs dlxtp_1's.

## Layout (layout.tcl)

One nfet diffusion `[BL] XNA(WL) [Q] XN1(Q_N) [VGND] XN2(Q) [Q_N] XNB(BL) [x] XNC(WL) [VGND]` and one pfet diffusion
`[Q] XP1(Q_N) [VPWR] XP2(Q) [Q_N]`. BL reaches XNB's gate in poly under the nfet strip, WL reaches XNC's gate in poly over
the pfet strip; no met1 inside the cell but the rails, so the router has every met1 track over the cell. Pins are li1
straps over 4-7 met1 tracks, each touching an li1 track (x = 0.24 + 0.48k).

## Coupling (coupling.rpt)

Q and Q_N are the storage nodes and the outputs: routing coupled to them can flip the bit. `make coupling` measures,
at every corner, the smallest aggressor coupling that flips it (5 fF on the attacked output, the other loaded or open):
13.56 fF at worst (sf, a rising aggressor on the low Q_N with Q open); the smallest per corner 15-25 fF with the other
output open at the other corners, 20-32 fF with both loaded. The routed block's gate (`make block-coupling`) holds every storage net's
coupling to any one other net to half of that, 6.78 fF (the tile block mz_tile_nl2_ns8: 4.79 fF at worst, tt).

## Liberty: loads, drive, constraints (char/README.md has the method)

Liberty corners tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95. The setup, hold and min_pulse_width of the tt Liberty are
the worst over tt, sf and fs at 25 C 1.8 V, those of the ss Liberty over ss 100 C and ss -40 C ("covered" below: the
constraints only). The delays and transitions are each Liberty corner's own; at ss -40 C, sf and fs no Liberty bounds
them (the corner-bound check, `make indep-bound`; misses in unmet.tsv).

* **Both outputs loaded.** Q and Q_N are the two storage nodes: a load on one slows the other's edges. Every arc is
  characterised with the index_2 load on Q *and* on Q_N (the same load on both, as when the bit drives a
  transmission-gate select pair); a design that loads one output only is faster than the tables, never slower.
  At 0.1 ns input slew, old (other output 0.5 fF) -> new (both loaded):

  | arc | tt 5 fF | tt 20 fF | ss 5 fF | ss 20 fF |
  |---|---|---|---|---|
  | BL->Q rise | 0.131 -> 0.183 (x1.41) | 0.235 -> 0.452 (x1.92) | 0.275 -> 0.419 (x1.52) | 0.516 -> 1.119 (x2.17) |
  | BL->Q fall | 0.095 -> 0.095 | 0.187 -> 0.187 | 0.153 -> 0.152 | 0.348 -> 0.347 |
  | WL->Q rise | 0.141 -> 0.189 (x1.33) | 0.258 -> 0.457 (x1.77) | 0.290 -> 0.429 (x1.48) | 0.547 -> 1.128 (x2.06) |
  | WL->Q fall | 0.089 -> 0.089 | 0.180 -> 0.180 | 0.150 -> 0.149 | 0.344 -> 0.343 |

  (ns; falls do not change: the falling node is pulled down by an nfet, the slow part is the other node's hvt rise.)
* **Drive.** max_capacitance (on each output, both loaded) is the load where the slowest output transition reaches
  1.5 ns (kit convention; max_transition states the value): tt 0.0454 pF, ss 0.0215 pF, ff 0.0750 pF. In hs mux
  select pins (mux2_1 S = 5.14 fF, mux4_1 S0 = 8.11 fF, S1 = 5.14 fF in the hs tt Liberty; wire not counted) one bit
  drives 8 mux2 S pins at tt, 4 at ss, 14 at ff. The kit's dlxtp_1: hs 0.150 pF (29 mux2 S pins, tt; the platform
  has no ss hs Liberty), hd 0.160 / 0.101 / 0.213 pF at tt / ss / ff (31 / 19 / 41 pins). A bit with more load is
  buffered by the flow (repair_design honours max_capacitance: tests/test_char_dontuse.sh); in a tile where 78 of 616
  bits drive 4-5 mux select pins (~41 fF), those bits are past the ss limit.
* **Write and hold at that load.** min_pulse_width (WL high) is 1.25 x the shortest writing pulse of the worst covered
  corner at max_capacitance on both outputs (tt table 1.543 / 2.109 / 3.468 ns at WL slews 0.01 / 0.5 / 1.5 ns,
  decided by fs; ss 1.001 / 1.582 / 2.919 ns; ff 0.902 / 1.278 / 2.015 ns): >= 25 % over the shortest writing pulse at
  every slew of every covered corner (build/char/cfglat_1/<corner>.report lists them). setup_falling is the time BL must lead
  WL's fall for the write to complete within 10 % of its WL-open time (tt 1.44 / 1.53 ns writing 0 / 1 at the
  smallest slews, decided by fs at 45 fF; ss 1.02 / 1.00 ns); hold_falling at the smallest slews <= 12 ps (tt 4.5 ps, ss 11.8 ps; up to
  0.69 ns with a 1.5 ns BL slew, whose 50 % point comes late). Setup and pulse width grow
  with the allowed load (about 30 ps per fF at fs); a tighter max_capacitance would shrink both.
  Before (5 fF only, 50 %-crossing setup): tt setup 0.129 / 0.136 ns (the 0 was not stored there), min_pulse_width
  0.162 ns at 0.01 ns slew; ss 0.280 / 0.298 ns, 0.346 ns.
* **Promised write pulse (cell.tcl).** The description promises, per corner, the WL pulse that writes with any load
  from 0.5 fF to the covering Liberty's max_capacitance on both outputs: the covering Liberty's min_pulse_width rounded
  up to 10 ps (tt, sf, fs 1.55 / 2.11 / 3.47 ns; ss 100 C and -40 C 1.01 / 1.59 / 2.92; ff 0.91 / 1.28 / 2.02 at WL
  slews 0.01 / 0.5 / 1.5 ns; was tt 0.17, ss 0.35 ns at 0.01 ns for 5 fF). The write-fight gate (`make writefight`,
  writefight.rpt) measures on the extracted netlist: promise / shortest writing pulse >= 1.25 at every corner, load
  and slew (fs and ss 100 C at max_capacitance decide); holder margin at the promised pulse 23.8 % at ss 100 C,
  97.6 % at ss -40 C, 34.5 % at fs (target 20 %; the opposing pull-up alone, writing 0 at max_capacitance; at 0.5 fF
  every corner has > 125 %). The vector simulation (`make vecsim`) writes and holds at every corner with the
  Liberty's min_pulse_width at 5 fF and at max_capacitance.
* **dont_use.** The Liberty marks the cell `dont_use : true`: synthesis never maps a general-purpose latch onto it;
  designs instantiate it structurally (the block's SYNTH_NETLIST_FILES), which OpenROAD accepts.
