# cells/lutmux4_1/cell.tcl: description of sky130_mz_ef__lutmux4_1 (format: cells/README.md).
# X = {S1,S0} selects A0..A3: A0..A3 are the LUT's configuration bits, S0/S1 the LUT inputs. Two-level
# transmission-gate tree (S0 first), two-inverter output buffer.
name  sky130_mz_ef__lutmux4_1
base  lutmux4
drive 1
class combinational
pins {
    A0   {direction input  use signal}
    A1   {direction input  use signal}
    A2   {direction input  use signal}
    A3   {direction input  use signal}
    S0   {direction input  use signal}
    S1   {direction input  use signal}
    X    {direction output use signal function "(A0&!S0&!S1) | (A1&S0&!S1) | (A2&!S0&S1) | (A3&S0&S1)"}
    VPWR {direction inout  use power  pg_type primary_power}
    VGND {direction inout  use ground pg_type primary_ground}
    VPB  {direction inout  use power  pg_type nwell}
    VNB  {direction inout  use ground pg_type pwell}
}
peers {
    hd sky130_fd_sc_hd__mux4_1
    hs sky130_fd_sc_hs__mux4_1
    # S1->X: the shared peer table (shared/peers/peer_table.md) has no row for it: read from the kit Liberty files alone
    arcs {{A0 X A0 X} {S0 X S0 X} {S1 X S1 X unlisted}}
    sites 12
    sites_stretch 11
    leakage 0.5
}
vectors tests/cases/sim/lutmux4_1.vec
# driven_by: the contract that A0..A3 are driven by cfglat_1's Q (a LUT's configuration bits), the weakest driver they
# meet: char/ and indep/ time every arc with a cfglat_1 (extracted) on each data pin that is static during the event,
# holding the state's bit (written through its WL and BL before the event); the switching input keeps the ideal ramp.
# In the tile (flow/tile/README.md) the LUT leaves' data pins are cfglat_1 Q; the LUT roots' are leaf outputs X and
# the switches' are tracks, stronger drivers: tt S0->X with lutmux4_1 X on A0..A3 is .414 ns worst over the 16
# states, against .473 with cfglat_1 and .355 with ideal sources (README).
driven_by {pins {A0 A1 A2 A3} cell cfglat_1 pin Q}
# dont_use (the Liberty marks the cell dont_use; the text is stated in its notes): synthesis must not pick it as a
# general 4:1 mux
dont_use {the data pins A0..A3 are transmission-gate diffusions (no input inverters): a select edge shares charge with
whatever drives a data pin, so the tables hold for the driver of the description's driven_by, cfglat_1's Q (the tables
are timed with it on every static data pin), or a stronger one. It is a LUT's mux, instantiated structurally with
cfglat_1 Q on A0..A3 (a LUT leaf) or with outputs of its own kind or tracks (a LUT root, a switch).}
