# indep/tolerances.tcl: tolerances of the independent comparison (indep/compare.tcl), shared with
# the case runner so that limit cases sit exactly at 1.1 and 0.9 of them.
# kind -> {rel abs(SI) unit-name unit-scale}; an entry passes when |liberty - sim| <= max(rel |sim|, abs).
#   delay, transition 5 % or 2 ps   the brief's arc limit; the two benches agree to 0.1-2.4 %
#   constraint, mpw    2 % or 3 ps   the same declared criterion found by two searches: the
#                                    independent one stops at a bracket of 0.5 ps or 0.2 % (a sixth
#                                    and a tenth of this), char/ bisects to 0.4 ps; a 1 % error in
#                                    d0 moves the setup boundary by ~1.5 ps
#   cap                5 % or 0.02 fF  one slew set (0.01, 0.1, 1.5 ns) against the Liberty's worst of 7
#   power              5 % or 0.3 fJ   integration windows differ; 0.3 fJ is 2 % of C V^2 at 5 fF
#   inpower            10 % or 0.1 fJ  input energies are 0.1-0.9 fJ, the mean of two stored states
#   leak               2 % or 0.05 pW  the same DC solution (gmin 1e-15); 100 x the observed agreement
# The same kinds hold at the sampled points (four corners and middle of every table, indep/points.tcl):
# no point type needs its own. Largest share of its tolerance used by a clean Liberty (2026-12, both
# corners): 0.66 (tt hold_falling fall_constraint @1.5/0.01 ns: 2.0 of 3 ps), 0.61 (tt setup_falling
# fall_constraint @1.5/0.01: 14 of 23.5 ps), 0.58 (ss setup fall @0.01/0.01), 0.54 (WL->Q fall_power
# @0.122/0.0071: 0.16 of 0.3 fJ); delays and transitions at most 0.39, at 0.1 pF and 1.5 ns within
# 0.5 %. Limit cases at the sampled points: tests/cases/lib/points.cases.
namespace eval tol {
    variable table {
        delay      {0.05 2e-12    ps 1e-12}
        transition {0.05 2e-12    ps 1e-12}
        constraint {0.02 3e-12    ps 1e-12}
        mpw        {0.02 3e-12    ps 1e-12}
        cap        {0.05 0.02e-15 fF 1e-15}
        power      {0.05 0.3e-15  fJ 1e-15}
        inpower    {0.10 0.1e-15  fJ 1e-15}
        leak       {0.02 0.05e-12 pW 1e-12}
    }
}

proc tol::of {kind sim} {
    variable table
    lassign [dict get $table $kind] rel abs
    return [expr {max($rel * abs($sim), $abs)}]
}
