# indep/tolerances.tcl: tolerances and bounds of the independent comparison (indep/compare.tcl),
# shared with the case runner so that limit cases sit exactly at 1.1 and 0.9 of them (or just past
# and just inside a bound).
# kind -> {rel abs(SI) unit-name unit-scale}; an entry passes when |liberty - sim| <= max(rel |sim|, abs).
#   delay, transition 5 % or 2 ps   the brief's arc limit; every arc point has the same load on Q and
#                                    Q_N (the Liberty's stated condition), so the -5 % side of this
#                                    tolerance IS the check that the Liberty is never more than 5 %
#                                    faster than the bench with both outputs loaded
#   cap                5 % or 0.02 fF  one slew set (0.01, 0.1, 1.5 ns) against the Liberty's worst of 7
#   power              5 % or 0.3 fJ   integration windows differ; 0.3 fJ is 2 % of C V^2 at 5 fF
#   inpower            10 % or 0.1 fJ  input energies are 0.1-0.9 fJ, the mean of two stored states
#   leak               2 % or 0.05 pW  the same DC solution (gmin 1e-15); 100 x the observed agreement
#   maxcap             5 % or 0.2 fF   max_capacitance against the load at which the bench's own
#                                    slowest transition reaches the limit (the 5 % of the transitions it
#                                    is found from; the Liberty rounds down to 0.1 fF)
#   maxtran            0.1 % or 0.5 ps max_transition against the Liberty's own transition tables at
#                                    its max_capacitance (the same arithmetic: read here anew, it agreed
#                                    to 1e-9 ns at all three corners)
# The same kinds hold at the sampled points (four corners and middle of every table, indep/points.tcl).
# Limit cases: tests/cases/lib/limits.cases, points.cases, drive.cases.
#
# bounds: the function figures (setup, hold, min_pulse_width) are one-sided: the bench's criterion is
# its own (the value stored after WL has closed and the nodes settled), not the Liberty's, so the
# Liberty is checked never to be on the failing side and never absurdly pessimistic. b is the bench's
# worst figure over the corners the Liberty covers and both loads (indep/figures.tcl):
#   constraint  low edge b exactly (no tolerance on the failing side; b is the smallest offset seen to
#               pass, an upper bound of the boundary); high edge b + rel |b| + abs = 1.5 b + 50 ps for a
#               positive b (hold: or (WL ramp + BL ramp)/2 + 50 ps if larger: BL starting to move
#               when WL's ramp has ended is always held, and functional holds are negative)
#   mpw         [low x W, high x W] = [1.2 W, 1.5 W], W the shortest writing pulse: the issue's target
#               (>= 20 % over every covered corner's shortest writing pulse, at every table slew) and
#               at most 50 % over it
#   inuse       low x B: a delay of an arc from an input no driver holds, at 0.1 ns / 5 fF, against B, the in-use
#               bench's worst over every sensitising state with every driven pin driven by its driver cell
#               (indep/inuse.tcl): at most 5 % optimistic for the driver the cell is specified for (issue 14;
#               limit cases tests/cases/lib/inuse.cases: 0.94 B FAIL, 0.96 B PASS)
#   corner      rel, abs: the corner-bound check (indep/bound.tcl): a simulation-only corner's delay or transition
#               at a point is bounded when it is <= max((1 + rel) x, + abs) the slowest Liberty corner's value
#               there and >= min((1 - rel) x, - abs) the fastest's: the project's 5 % or 2 ps, the Liberty side
#               (limit cases tests/cases/lib/bound.cases: 1.051 x and 0.949 x past, 1.049 x and 0.951 x inside)
namespace eval tol {
    variable table {
        delay      {0.05 2e-12    ps 1e-12}
        transition {0.05 2e-12    ps 1e-12}
        cap        {0.05 0.02e-15 fF 1e-15}
        power      {0.05 0.3e-15  fJ 1e-15}
        inpower    {0.10 0.1e-15  fJ 1e-15}
        leak       {0.02 0.05e-12 pW 1e-12}
        maxcap     {0.05 0.2e-15  fF 1e-15}
        maxtran    {0.001 0.5e-12 ps 1e-12}
    }
    variable bounds {
        constraint {rel 0.5 abs 50e-12}
        mpw        {low 1.2 high 1.5}
        inuse      {low 0.95}
        corner     {rel 0.05 abs 2e-12}
    }
}

proc tol::of {kind sim} {
    variable table
    lassign [dict get $table $kind] rel abs
    return [expr {max($rel * abs($sim), $abs)}]
}
