# tests/cases/sim/corners_hot.tcl: spec/corners.tcl with one more simulation-only row (tt at 100 C, covered by the tt
# Liberty): sim/ must take its corners from the table it is given (tests/test_sim_vecsim.sh).
set MZ_CORNERS {
    tt_025C_1v80 {section tt temp 25  vdd 1.80 liberty tt_025C_1v80}
    ss_100C_1v60 {section ss temp 100 vdd 1.60 liberty ss_100C_1v60}
    ff_n40C_1v95 {section ff temp -40 vdd 1.95 liberty ff_n40C_1v95}
    ss_n40C_1v60 {section ss temp -40 vdd 1.60 liberty ss_100C_1v60}
    sf_025C_1v80 {section sf temp 25  vdd 1.80 liberty tt_025C_1v80}
    fs_025C_1v80 {section fs temp 25  vdd 1.80 liberty tt_025C_1v80}
    tt_100C_1v80 {section tt temp 100 vdd 1.80 liberty tt_025C_1v80}
}
