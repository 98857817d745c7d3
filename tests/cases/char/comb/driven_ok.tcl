# tgmux2_1's description with its data pins driven by cfglat_1's Q (driven_by): accepted
name  sky130_mz_ef__tgmux2_1
base  tgmux2
drive 1
class combinational
pins {
    A0   {direction input  use signal}
    A1   {direction input  use signal}
    S    {direction input  use signal}
    X    {direction output use signal function "(A0&!S) | (A1&S)"}
    VPWR {direction inout  use power  pg_type primary_power}
    VGND {direction inout  use ground pg_type primary_ground}
    VPB  {direction inout  use power  pg_type nwell}
    VNB  {direction inout  use ground pg_type pwell}
}
peers {
    hd sky130_fd_sc_hd__mux2_1
    hs sky130_fd_sc_hs__mux2_1
    arcs {{A0 X A0 X} {S X S X}}
    sites 7
    sites_stretch 6
    leakage 0.5
}
vectors tests/cases/sim/tgmux2_1.vec
driven_by {pins {A0 A1} cell cfglat_1 pin Q}
