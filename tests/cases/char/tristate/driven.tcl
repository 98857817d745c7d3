# sbbuf_2's description with driven_by on its data pin A: refused (char/three_state.tcl's enable and disable decks do not
# wire drivers)
name  sky130_mz_ef__sbbuf_2
base  sbbuf
drive 2
class three_state
pins {
    A    {direction input  use signal}
    TE   {direction input  use signal}
    TE_B {direction input  use signal complement TE}
    Z    {direction output use signal function "A" three_state "!TE"}
    VPWR {direction inout  use power  pg_type primary_power}
    VGND {direction inout  use ground pg_type primary_ground}
    VPB  {direction inout  use power  pg_type nwell}
    VNB  {direction inout  use ground pg_type pwell}
}
peers {
    hd sky130_fd_sc_hd__ebufn_2
    hs sky130_fd_sc_hs__ebufn_2
    arcs {{A Z A Z} {TE_B Z TE_B Z}}
    sites 7
    leakage 0.5
    note {sbbuf_2 has TE and TE_B (4 signal pins); ebufn_2 has TE_B only. TE and TE_B switch together and the Liberty
splits each enable or disable event's internal energy equally between them (char/README.md): the TE_B -> Z energy
above is half of the event's, TE's groups hold the other half. The disable rows are flat in load (a driver letting go
of the track has no transition of its own).}
}
vectors tests/cases/sim/sbbuf_2.vec
dont_use {TE and TE_B must be complements (one configuration bit's Q and Q_N); with both at 1 or both at 0 the
output stage drives one side only. A switch-box buffer, instantiated structurally with its configuration latch.}
driven_by {pins {A} cell cfglat_1 pin Q}
