# spec/corners.tcl: the project's one corner table (data only; char/, indep/, sim/, flow/ and mk/ read it).
# One row per corner: name {section S temp T vdd V liberty L}
#   section  model section of $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice (tt ss ff sf fs)
#   temp     C;  vdd  V (VPWR = VPB)
#   liberty  a row whose liberty is its own name is a Liberty corner, characterised into views/<lib>__<name>.lib;
#            the block's timing is signed off at these corners only. The other rows are simulation-only corners
#            (write fight, vectors, coupling) naming the Liberty corner whose CONSTRAINT figures include them: a
#            latch's setup, hold and min_pulse_width in that Liberty are the worst over it and these rows (the write
#            fight and the vectors at the row use that Liberty's min_pulse_width and max_capacitance). Nothing else
#            of that Liberty bounds the row: its delays and transitions are compared with every Liberty corner by the
#            corner-bound check (indep/bound.tcl, `make indep-bound`), and where they lie outside them (ss -40 C is
#            slower than ss 100 C at 1.6 V) the miss is a row of unmet.tsv.
# Kept one row per line, `name {key value ...}`, so make can read it with awk (mk/corners.mk).
set MZ_CORNERS {
    tt_025C_1v80 {section tt temp 25  vdd 1.80 liberty tt_025C_1v80}
    ss_100C_1v60 {section ss temp 100 vdd 1.60 liberty ss_100C_1v60}
    ff_n40C_1v95 {section ff temp -40 vdd 1.95 liberty ff_n40C_1v95}
    ss_n40C_1v60 {section ss temp -40 vdd 1.60 liberty ss_100C_1v60}
    sf_025C_1v80 {section sf temp 25  vdd 1.80 liberty tt_025C_1v80}
    fs_025C_1v80 {section fs temp 25  vdd 1.80 liberty tt_025C_1v80}
}
