# cells/cfglat_1/cell.tcl: the description of the cell, what the library promises for it. Gates read it with
# simlib::cell_desc (sim/simlib.tcl): lines whose first non-blank character is # are dropped, the rest is one Tcl dict.
# Keys so far: name, write_pulse, write_load (more keys, pins, function, class, come with the description of every cell).
#
# write_pulse: the WL pulse (ns, between the 50 % points of WL) that the library promises writes the cell, at every
# corner of spec/corners.tcl, at the WL slews of `slews` (ns, 20-80 %, the slews of the Liberty's min_pulse_width
# table), with any load from the corner's write_load min to its max on Q and on Q_N (the same load on both: the
# cell driving a transmission-gate select pair). Between and beyond these slews the promise is read linearly,
# clamped at the ends (as STA reads the table). A pulse shorter than its WL ramp (slew/0.6) is a triangle.
# write_load: {min max} pF per corner: 0.5 fF (the Liberty's smallest load) to the max_capacitance of the Liberty
#   that covers the corner (tt 0.0454, ss 0.0215, ff 0.0750 pF on each output).
#
# Why these figures (2026-12-18, a change of the library's promise): the Liberty now allows max_capacitance on both
# outputs, and a write at that load is slower (Q_N or Q must rise through a weak hvt pull-up into the load before WL
# closes). char/char.tcl sets each Liberty's min_pulse_width to 1.25 x the shortest writing pulse, worst over both
# loads, both values and every corner the Liberty covers (build/char/<corner>.report):
#     tt Liberty (covers tt, sf, fs): 1.5427 2.1086 3.4680 ns, decided by fs at 45.4 fF (shortest 1.2341 1.6869 2.7744)
#     ss Liberty (covers ss 100 C, ss -40 C): 1.0011 1.5823 2.9187, decided by ss 100 C at 21.5 fF
#     ff Liberty: 0.9016 1.2776 2.0150 ns at 75 fF
#   The promise of a Liberty corner and of every corner it covers is that Liberty's table rounded up to 10 ps: a
#   design times the covered corners with the covering Liberty, so its min_pulse_width must not exceed the promise
#   at any of them. It is >= 1.2 x the shortest writing pulse of every covered corner at both loads (fs, the tightest:
#   1.25 x); the write-fight gate measures that on the netlist under test.
#   Before (5 fF on Q and Q_N, tt and ss only; shortest x 1.25, rounded up to 10 ps):
#     tt_025C_1v80 0.17 1.05 3.13, ss_100C_1v60 0.35 1.05 3.13 (shortest 0.1294 / 0.2771 ns at 0.01 ns).
#   The write-fight gate (sim/writefight.tcl) writes and grows the holders at this pulse at both ends of write_load
#   (at the sharpest slew), checks at every slew and both loads that it is >= 1.2 x the shortest writing pulse it
#   measures on the netlist under test, that the covering Liberty's min_pulse_width (views/) does not exceed it and
#   that the covering Liberty's max_capacitance does not exceed write_load's max.
#   A change of these figures is a change of the library's promise: it needs a reason here and in the commit.
name sky130_mz_ef__cfglat_1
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
