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
  The write-fight study (writefight.rpt) proves it at tt and ss on the extracted netlist.
* Outputs are the storage nodes, unbuffered: a configuration bit drives static loads (mux selects), and buffers would
  cost 4 devices. The hvt pull-up makes Q's rise slow under load; the Liberty gives the real figures and the limits.
* Leakage: no lvt devices (the hs cells' nfets are lvt), hvt pull-ups: a small fraction of hs dlxtp_1's.

## Layout (layout.tcl)

One nfet diffusion `[BL] XNA(WL) [Q] XN1(Q_N) [VGND] XN2(Q) [Q_N] XNB(BL) [x] XNC(WL) [VGND]` and one pfet diffusion
`[Q] XP1(Q_N) [VPWR] XP2(Q) [Q_N]`. BL reaches XNB's gate in poly under the nfet strip, WL reaches XNC's gate in poly over
the pfet strip; no met1 inside the cell but the rails, so the router has every met1 track over the cell. Pins are li1
straps over 4-7 met1 tracks, each touching an li1 track (x = 0.24 + 0.48k).

## Coupling (coupling.rpt)

Q and Q_N are the storage nodes and the outputs: routing coupled to them can flip the bit. `make coupling` measures,
at every corner, the smallest aggressor coupling that flips it (5 fF on the attacked output, the other loaded or open):
13.56 fF at worst (sf, a rising aggressor on the low Q_N with Q open); 17-25 fF with the other output open at the
other corners, 20-39 fF with both loaded. The routed block's gate (`make block-coupling`) holds every storage net's
coupling to any one other net to half of that, 6.78 fF (the 4x4 block: 0.64 fF at worst).
