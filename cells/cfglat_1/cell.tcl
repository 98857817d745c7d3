# cells/cfglat_1/cell.tcl: the description of the cell, what the library promises for it. Gates read it with
# simlib::cell_desc (sim/simlib.tcl): lines whose first non-blank character is # are dropped, the rest is one Tcl dict.
# Keys so far: name, write_pulse (more keys, pins, function, class, come with the description of every cell).
#
# write_pulse: the WL pulse (ns, between the 50 % points of WL) that the library promises writes the cell, per
# signed-off corner, at the WL slews of `slews` (ns, 20-80 %, the slews of the Liberty's min_pulse_width table).
# Between and beyond these slews the promise is read linearly, clamped at the ends (as STA reads the table).
#   Set from the shortest writing pulse that char/char.tcl measured on 2026-12-16 (extracted netlist, 5 fF on Q and
#   Q_N), x 1.25, rounded up to 10 ps:
#     tt_025C_1v80 shortest 0.1294 0.8334 2.5001 -> x 1.25 = 0.1618 1.0418 3.1251 -> 0.17 1.05 3.13
#     ss_100C_1v60 shortest 0.2771 0.8334 2.5001 -> x 1.25 = 0.3464 1.0418 3.1251 -> 0.35 1.05 3.13
#   (at 0.5 and 1.5 ns a pulse that just reaches VDD writes: the Liberty states the ramp s/0.6 there.)
#   The write-fight gate (sim/writefight.tcl) writes and grows the holders at this pulse (at the sharpest slew, where
#   the fight decides the write), checks at every slew that it is >= 1.2 x the shortest writing pulse it measures
#   on the netlist under test, and that the Liberty's min_pulse_width (views/) does not exceed it.
#   A change of these figures is a change of the library's promise: it needs a reason in the commit.
name sky130_mz_ef__cfglat_1
write_pulse {
    slews        {0.01 0.5 1.5}
    tt_025C_1v80 {0.17 1.05 3.13}
    ss_100C_1v60 {0.35 1.05 3.13}
}
