# tests/cases/block/corners_no_ff.tcl: spec/corners.tcl with ff_n40C_1v95 covered by the tt Liberty (no ff Liberty corner): a spec with ff must be refused, one without it passes.
# One row per corner: name {section S temp T vdd V liberty L}
#   section  model section of $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice (tt ss ff sf fs)
#   temp     C;  vdd  V (VPWR = VPB)
#   liberty  the Liberty corner that covers this corner: a row whose liberty is its own name is characterised
#            into views/<lib>__<name>.lib; the others are simulation-only corners whose figures (write pulse,
#            function) that Liberty must cover: tt covers the skewed sf/fs at 25 C 1.8 V, ss 100 C covers cold ss.
# Kept one row per line, `name {key value ...}`, so make can read it with awk (mk/corners.mk).
set MZ_CORNERS {
    tt_025C_1v80 {section tt temp 25  vdd 1.80 liberty tt_025C_1v80}
    ss_100C_1v60 {section ss temp 100 vdd 1.60 liberty ss_100C_1v60}
    ff_n40C_1v95 {section ff temp -40 vdd 1.95 liberty tt_025C_1v80}
    ss_n40C_1v60 {section ss temp -40 vdd 1.60 liberty ss_100C_1v60}
    sf_025C_1v80 {section sf temp 25  vdd 1.80 liberty tt_025C_1v80}
    fs_025C_1v80 {section fs temp 25  vdd 1.80 liberty tt_025C_1v80}
}
