# cells/cfglat_1/cell.tcl: the description of the cell, what the library promises for it (format: cells/README.md).
# Read with desc::read (cells/desc.tcl; sim/simlib.tcl's cell_desc calls it; indep/ has its own reader): lines whose
# first non-blank character is # are dropped, the rest is one Tcl dict. The pipeline (Makefile, char/, indep/, sim/,
# phys/, flow/) takes the cell's name, class, pins, functions, arcs, peers and vectors from here.
#
# class latch: char/char.tcl characterises it with its latch method (char/latch.tcl), indep/sim.tcl runs its latch
# benches, sim/writefight.tcl and sim/coupling.tcl study its storage nodes. The arcs are those of a transparent-high
# latch whose outputs are its two storage nodes (not derivable from a function): data -> outputs while WL is high,
# WL rising -> outputs (the write), setup/hold of BL against WL falling, WL's high min_pulse_width.
name  sky130_mz_ef__cfglat_1
base  cfglat
drive 1
class latch
pins {
    BL   {direction input  use signal}
    WL   {direction input  use clock}
    Q    {direction output use signal function IQ}
    Q_N  {direction output use signal function IQN}
    VPWR {direction inout  use power  pg_type primary_power}
    VGND {direction inout  use ground pg_type primary_ground}
    VPB  {direction inout  use power  pg_type nwell}
    VNB  {direction inout  use ground pg_type pwell}
}
# Liberty latch ("IQ","IQN") { enable : "WL"; data_in : "BL"; }
latch {enable WL data_in BL state {IQ IQN}}
# from = the related pin, to = the pin whose timing group holds the arc
arcs {
    {from BL to Q   type combinational sense positive_unate}
    {from BL to Q_N type combinational sense negative_unate}
    {from WL to Q   type rising_edge}
    {from WL to Q_N type rising_edge}
    {from WL to BL  type setup_falling}
    {from WL to BL  type hold_falling}
    {from WL to WL  type min_pulse_width}
}
# the kit's transparent latches, tt; arcs {ours-from ours-to peer-from peer-to}; setup {data enable peer-data
# peer-enable}; targets: sites (and stretch), leakage as a fraction of the hs peer's
peers {
    hd sky130_fd_sc_hd__dlxtp_1
    hs sky130_fd_sc_hs__dlxtp_1
    arcs {{BL Q D Q} {WL Q GATE Q}}
    setup {BL WL D GATE}
    sites 6
    sites_stretch 5
    leakage 0.3
    note {cfglat_1 has Q and Q_N (4 signal pins); dlxtp_1 has Q only. Every arc of cfglat_1 is with the same load on Q and on Q_N
(the Liberty's convention): a design that loads one output only is faster than these figures.}
}
# the vector file of the simulation check (sim/vecsim.tcl against the functional model)
vectors tests/cases/sim/cfglat_1.vec
# write_pulse: the WL pulse (ns, between the 50 % points of WL) that the library promises writes the cell, at every
# corner of spec/corners.tcl, at the WL slews of `slews` (ns, 20-80 %, the slews of the Liberty's min_pulse_width
# table), with any load from the corner's write_load min to its max on Q and on Q_N (the same load on both: the
# cell driving a transmission-gate select pair). Between and beyond these slews the promise is read linearly,
# clamped at the ends (as STA reads the table). A pulse shorter than its WL ramp (slew/0.6) is a triangle.
# write_load: {min max} pF per corner: 0.5 fF (the Liberty's smallest load) to the max_capacitance of the Liberty
#   that covers the corner (tt 0.0454, ss 0.0215, ff 0.0750 pF on each output).
#
# Why these figures (2026-12-16, a change of the library's promise): the Liberty now allows max_capacitance on both
# outputs, and a write at that load is slower (Q_N or Q must rise through a weak hvt pull-up into the load before WL
# closes). char/char.tcl sets each Liberty's min_pulse_width to 1.25 x the shortest writing pulse, worst over both
# loads, both values and every corner the Liberty covers (build/char/cfglat_1/<corner>.report):
#     tt Liberty (its constraints cover tt, sf, fs): 1.5427 2.1086 3.4680 ns, decided by fs at 45.4 fF (shortest 1.2341 1.6869 2.7744)
#     ss Liberty (its constraints cover ss 100 C, ss -40 C): 1.0011 1.5823 2.9187, decided by ss 100 C at 21.5 fF
#     ff Liberty: 0.9016 1.2776 2.0150 ns at 75 fF
#   The promise of a Liberty corner and of every corner it covers is that Liberty's table rounded up to 10 ps: a
#   design checks the covered corners' write pulse with the covering Liberty (its constraints; no Liberty bounds
#   those corners' delays: indep/bound.tcl), so its min_pulse_width must not exceed the promise
#   at any of them. It is >= 1.2 x the shortest writing pulse of every covered corner at both loads (fs, the tightest:
#   1.25 x); the write-fight gate measures that on the netlist under test.
#   Before (5 fF on Q and Q_N, tt and ss only; shortest x 1.25, rounded up to 10 ps):
#     tt_025C_1v80 0.17 1.05 3.13, ss_100C_1v60 0.35 1.05 3.13 (shortest 0.1294 / 0.2771 ns at 0.01 ns).
#   The write-fight gate (sim/writefight.tcl) writes and grows the holders at this pulse at both ends of write_load
#   (at the sharpest slew), checks at every slew and both loads that it is >= 1.2 x the shortest writing pulse it
#   measures on the netlist under test, that the covering Liberty's min_pulse_width (views/) does not exceed it and
#   that the covering Liberty's max_capacitance does not exceed write_load's max.
#   A change of these figures is a change of the library's promise: it needs a reason here and in the commit.
write_pulse {
    slews        {0.01 0.5 1.5}
    tt_025C_1v80 {1.55 2.11 3.47}
    ss_100C_1v60 {1.01 1.59 2.92}
    ff_n40C_1v95 {0.91 1.28 2.02}
    ss_n40C_1v60 {1.01 1.59 2.92}
    sf_025C_1v80 {1.55 2.11 3.47}
    fs_025C_1v80 {1.55 2.11 3.47}
}
write_load {
    tt_025C_1v80 {0.0005 0.0454}
    ss_100C_1v60 {0.0005 0.0215}
    ff_n40C_1v95 {0.0005 0.0750}
    ss_n40C_1v60 {0.0005 0.0215}
    sf_025C_1v80 {0.0005 0.0454}
    fs_025C_1v80 {0.0005 0.0454}
}
