# indep/tolerances.tcl: tolerances of the independent comparison (indep/compare.tcl), shared with
# the case runner so that limit cases sit exactly at 1.1 and 0.9 of them.
# kind -> {rel abs(SI) unit-name unit-scale}; an entry passes when |liberty - sim| <= max(rel |sim|, abs).
#   delay, transition 5 % or 2 ps   the brief's arc limit; the two benches agree to 0.1-2.4 %
#   constraint, mpw    2 % or 3 ps   the same declared criterion bisected twice: 3 time steps of the
#                                    benches; a 1 % error in d0 moves the setup boundary by ~1.5 ps
#   cap                5 % or 0.02 fF  one slew set (0.01, 0.1, 1.5 ns) against the Liberty's worst of 7
#   power              5 % or 0.3 fJ   integration windows differ; 0.3 fJ is 2 % of C V^2 at 5 fF
#   inpower            10 % or 0.1 fJ  input energies are 0.1-0.9 fJ, the mean of two stored states
#   leak               2 % or 0.05 pW  the same DC solution (gmin 1e-15); 100 x the observed agreement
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
