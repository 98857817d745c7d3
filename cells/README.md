# cells/: one folder per cell, one description per cell

A cell is the folder `cells/<base>_<drive>/` holding `cell.tcl` (its description), `layout.tcl` (layout source),
`<lib>__<cell>.spice` (hand schematic), `<lib>__<cell>.functional.v` (functional Verilog model), its README and
short committed reports. The Makefile finds the cells as `cells/*/cell.tcl` (`CELLS`); a folder without
`cell.tcl` is not a cell. No script in char/ indep/ sim/ phys/ flow/ mk/ gen/ names a cell: they read the
description (or take `CELL` from make).

## cell.tcl

Data only, in the spirit of the kit's per-cell definition files: lines whose first non-blank character is `#` are
comments, the rest is one Tcl dict. Read by `desc::read` (`cells/desc.tcl`, checked: unknown keys and bad values are
refused with the file and key); indep/ has its own reader (`indep/desc.tcl`: no code shared with char/).
From the shell: `tclsh cells/desc.tcl CELL class`, `tclsh cells/desc.tcl CELL -pins input`.

| key | value |
|---|---|
| `name` | `<lib>__<base>_<drive>` (the subckt, module, LEF macro and Liberty cell name) |
| `base`, `drive` | the folder's name is `<base>_<drive>`; the Liberty footprint is `<lib>__<base>` |
| `class` | `combinational`, `latch`, `three_state` or `physical`: the scripts dispatch on it and refuse a class they do not handle yet |
| `pins` | `NAME {direction input\|output\|inout use signal\|clock\|power\|ground [function F] [three_state EXPR] [complement P] [pg_type T]}`; the port order follows from this order as in the kit's SPICE netlists (the input pins in this order, the supply pins by name, then the other pins in this order: tgmux2_1 `A0 A1 S VGND VNB VPB VPWR X`) and the `.subckt` lines of the hand schematic and of the extracted layout (the `port index` of each pin in layout.tcl) must be that list (`gen/portorder.tcl`, part of the LVS gate); every signal output has a Liberty `function` (not for `physical`); supplies have `pg_type` (primary_power, primary_ground, nwell, pwell); `three_state` (class three_state only, on an output with a function, at least one per such cell): the Liberty `three_state` attribute, the condition under which the output is high impedance, over input pins (e.g. `"!TE"`; see sbbuf_2); `complement P` (class three_state only, on a signal input): this input is input P's complement by contract (sbbuf_2's `TE_B {... complement TE}`: one latch's Q_N and Q), P named by a three_state condition and the complement by none; char measures its enable arcs with P's (both edges together), funccheck (`-desc`) moves it with P |
| `latch` | class latch only: `{enable PIN data_in PIN state {IQ IQN}}`, the Liberty latch group |
| `arcs` | optional; list of `{from PIN to PIN type T [sense S] [when EXPR]}` (from = related pin, type = Liberty timing_type). Needed where the arcs cannot be derived from the functions: a latch's, or a when-condition the function does not give. A combinational cell's arcs default to every input of each output's function, sense and when-states derived from the function. |
| `peers` | optional; `{hd KITCELL hs KITCELL arcs {{ours-from ours-to peer-from peer-to [unlisted]} ...} [setup {data enable peer-data peer-enable}] [sites N] [sites_stretch N] [leakage F] [note TEXT]}`: the peer report (`make peer`, indep/peer.tcl: per arc delays and internal energy at 0.1 ns / 5 fF and at the hs peer's load point in the shared peer table, an arc from an enable pin as two rows, its three_state_enable and its three_state_disable groups, never mixed; per input of the arcs its capacitance; and the cell alone at every Liberty corner, the figures its README points to instead of quoting them), targets in sites and leakage as a fraction of the hs peer's (class three_state also: each data arc no slower than the hs peer's at its load point); `unlisted` marks an arc the shared peer table has no row for (read from the kit Liberty alone, not cross-checked) |
| `dont_use` | optional; the reason (text) why synthesis must not map onto the cell: the Liberty marks it `dont_use : true` and states the reason (combinational cells; a latch is always dont_use) |
| `driven_by` | optional (class combinational; three_state is refused by char/ and indep/ until their enable decks wire drivers); `{pins {P ...} cell DRIVER pin OUT}`: the contract that input pins P ... are only ever driven by output OUT of cell DRIVER of cells/ (lutmux4_1: `{pins {A0 A1 A2 A3} cell cfglat_1 pin Q}`, its data pins are the LUT's configuration bits). DRIVER must be a latch whose only inputs are its latch group's enable and data_in, OUT its stored bit or the complement. char/ and indep/ time every arc with an instance of DRIVER (its extracted netlist, `build/DRIVER/<lib>__DRIVER.pex.spice`) on each driven pin that is static during the event, holding the state's bit (written through enable and data_in; the pin checked to be at its rail before each event), the switching input an ideal ramp; input capacitance and leakage keep ideal sources. The in-use check (`indep/inuse.tcl`, `tests/test_lib_inuse.sh`) times the arcs from the other inputs with the drivers at every Liberty corner. The Makefile makes the cell's char and indep parts depend on DRIVER's layout build (`tclsh cells/desc.tcl -drivers CELL...`) |
| `vectors` | the vector file of the simulation check (sim/vecsim.tcl: extracted netlist in ngspice against the functional model in Icarus); not for `physical` |
| `write_pulse`, `write_load` | latch: the promised enable pulse and its load range per corner (sim/writefight.tcl; see cfglat_1) |

Which gates apply to which class: `tests/cells.sh` (`gate_cells`) and each test's header. char/ handles classes
`latch` (char/latch.tcl), `combinational` (char/combinational.tcl: arcs, senses and sensitising states from the
functions) and `three_state` (char/three_state.tcl: the data arcs by the combinational method with the cell enabled,
three_state_enable / _disable from the enable pins and their complements, the off-state output capacitance); indep/sim.tcl handles latch, combinational and three_state (the combinational benches in indep/comb.tcl: the arcs are
the Liberty's own timing and internal_power groups, their states the description's function strings; compared by
indep/compare_comb.tcl; a three_state cell's data arcs by the same benches, its enable and disable arcs and off-state
capacitance by indep/tristate.tcl); sim/writefight.tcl and sim/coupling.tcl handle `latch`; the vector simulation handles
`combinational`, `latch` and `three_state` (a floating output held at VDD/2 by a 100 kOhm divider, read as z). A script refuses a class it does not handle with an error saying so.

## Example: a combinational cell (tgmux2_1, X = S ? A1 : A0)

```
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
# no arcs: A0->X, A1->X (positive_unate) and S->X (non_unate: sensitising states !A0&A1 rising, A0&!A1 falling)
# follow from the function
peers {
    hd sky130_fd_sc_hd__mux2_1
    hs sky130_fd_sc_hs__mux2_1
    arcs {{A0 X A0 X} {S X S X}}
    sites 7
    sites_stretch 6
    leakage 0.5
}
vectors tests/cases/sim/tgmux2_1.vec
```
