# char: ngspice models and Liberty characterisation

- Models: `make models` writes `build/models/<section>.spice` for every model section of the corner table
  (`MODEL_SECTIONS` of `mk/corners.mk`: tt ss ff sf fs), each the section of
  `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` with every include inlined (`flatten_models.tcl`); in a deck
  use `.include build/models/tt.spice` (loads in ~0.2 s instead of ~4 s for `.lib ... tt`) and set the temperature
  yourself. Do NOT `set ngbehavior=hsa` (.spiceinit): with it ngspice 45 fails on special_pfet_01v8_hvt ("could not
  find a valid modelname"); `set ng_nomodcheck` is fine.

## Liberty

Corners come from the project's one corner table, `spec/corners.tcl`: a row whose `liberty` is its own name is a
Liberty corner (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95); the other rows are simulation-only corners, each naming
the Liberty whose *constraint* figures include it (tt: sf_025C_1v80 and fs_025C_1v80; ss 100 C: ss_n40C_1v60): a
latch's setup, hold and min_pulse_width are the worst over the Liberty corner and those rows ("covered" below means
this and nothing more). Delays, transitions, power and max_capacitance are the Liberty corner's own: no Liberty bounds
the delays at ss -40 C, sf or fs (`make indep-bound` measures how far they lie outside every Liberty corner's tables;
ss -40 C is slower than ss 100 C at 1.6 V; the misses are rows of unmet.tsv). `make lib` builds one Liberty per corner
holding every cell (`build/lib/sky130_mz_ef__<corner>.lib`): one make target per (cell, corner) writes a fragment
`build/char/<cell>/<corner>.lib` (a Liberty of that cell alone), with a summary `build/char/<cell>/<corner>.report`,
a log `build/char/<cell>/<corner>.log` and decks under `build/char/<cell>/<corner>/`; `char/mergelib.tcl` then writes
each corner's library from its fragments (one header: the statements must agree; each cell's method notes before
its group). So `make -j$(nproc) lib` runs every (cell, corner) at once, one ngspice thread each; `make char
CELL=<cell>` just that cell's. `make libcheck` (indep/libcheck.tcl) compares the regenerated files with `views/`;
`make lib-commit` copies them to `views/`.

**Classes.** char/char.tcl is the common part (arguments, corner table, the description `cells/<cell>/cell.tcl`,
netlist ports against the description's pins, area, the deck runner, the library header and the fragment); the
characteriser of the cell's class is `char/<class>.tcl`, sourced by it (it sets the cell's notes, its cell group and
the report lines). `char/latch.tcl`: the roles (data_in, enable, the stored-bit output and its complement) come
from the description's latch group and functions, and its arcs must be the description's. `char/combinational.tcl`:
the arcs, their senses and sensitising states come from the output functions (below); its phases (probe, screen,
tables, drive, inputs, leakage, Liberty text, summary) are procs that `char/three_state.tcl` calls with its hooks.
`char/three_state.tcl`: the data arcs by combinational.tcl's method with the cell enabled, the enable and disable arcs,
the off-state output (below). A class without its file is refused before anything runs; physical cells have no
Liberty.

Runtime on one core (this machine, shared, 3 to 8 jobs at a time, 2026-12-17), per corner tt / ss / ff: cfglat_1 166 /
106 / 54 s (3, 2 and 1 corners covered); tgmux2_1 17 / 17 / 16 s; lutmux4_1 296 / 284 / 293 s (64 sensitising states
screened, 10-12 tabled, 192 input runs; cfglat_1 on its static data pins; 496-540 s with the old fixed time step);
sbbuf_2 12 / 11 / 11 s (54 data-arc, 98 enable, 2 x 14 disable, 4 off-state and 12 input trials). Every (cell,
corner) is one make job, the cells with the most input states first (lutmux4_1's are the longest jobs): the runtimes
above add up to about 1600 s of CPU, lutmux4_1 873 s of it.

```
tclsh char/char.tcl -corner tt_025C_1v80 -cell cfglat_1 [-lib sky130_mz_ef] [-desc cells/cfglat_1/cell.tcl]
                    [-corners spec/corners.tcl] [-models build/models] [-netlist F] [-lef F] [-out F] [-work D] [-check]
```

The cell comes from `-cell` (the Makefile's `CELL`); the subckt is `<lib>__<cell>`. Netlist: the extracted
`build/<cell>/<lib>__<cell>.pex.spice` (the Makefile passes it), ports connected by name; area from the LEF SIZE.
Refused with exit 2 and the list of Liberty corners: an unknown corner, a simulation-only corner, no `-cell`, a cell
name without a drive, an unknown option, a corner table whose rows name a covering corner that has no Liberty
(`tests/test_char_corner.sh`). The run is deterministic (fixed windows from probe simulations, fixed bisection count).

## Method (stated again in each Liberty's header comment)

- Kit conventions (hd): delay 50 %, slew 20-80 %, derate 1.0 (table slew s = ramp of s/0.6), units
  ns/pF/V/mA/kohm/nW; tables 7x7, slews 0.01..1.5 ns, loads 0.0005..0.1 pF (geometric).
- **Both outputs loaded**: every arc is simulated with the index_2 load on Q *and* on Q_N (the outputs are the two
  storage nodes: one output's load slows the other's edges). A design loading one output only is faster than the
  tables. One simulation gives both outputs' arcs of an event.
- One deck per family and corner, a `.control` loop of `alter` + `tran` + `meas` + `echo`; gear, gmin 1e-15, step
  min(tend/1000, 5 ps). Windows: input ramp + 0.2 ns + 7 x the slowest 20-80 % transition T(C) (linear between
  probes at 0.5 fF and 0.1 pF, at each corner); every arc window must end with both outputs within 2 % of the rails.
- BL->Q/Q_N combinational (WL = 1); WL->Q/Q_N rising_edge (a rising WL writing the opposite value).
- internal power: each output's arc carries half of E(VPWR) - 2 C V^2/2 of its event.
- input capacitance: charge in 20-80 % of the ramp / (0.6 VDD) on edges that switch no output (WL = 0 for BL; WL edges
  with BL equal to the stored bit); worst over states and slews. Input internal power: E(VPWR) on those edges.
- **Output drive**: `max_capacitance` (on each output) = the largest load at which the slowest output transition of
  the Liberty's own tables (comb and write arcs, both outputs, both edges, any input slew, linear in load as STA
  interpolates) stays <= 1.5 ns (the largest table slew and the inputs' max_transition, as the kit's hd cells do),
  rounded down to 0.1 fF; `max_transition` = that slowest transition. Then setup, hold and min_pulse_width below are
  found with that load on both outputs (and with 0.5 fF), at every corner the Liberty covers.
- leakage: one operating point with one instance per steady state (6, `.nodeset` picks the stored bit), power from
  VPWR, VPB, BL and WL; cell_leakage_power = mean.

### Constraint and pulse-width criteria (for an independent bench to implement its own)

All at the smallest and the largest allowed load (0.5 fF and max_capacitance, the *same* load on Q and Q_N), at the
Liberty corner and every corner it covers, for both directions ("rise" = BL rises / a 1 is written), WL slews and BL
slews of 0.01, 0.5, 1.5 ns (ramps s/0.6, times between 50 % points); the Liberty takes the worst. An output is *at its
rail* when within 10 % of VDD of it. Bisection, 12 steps (final brackets <= 2 ps); the reported value is the
smallest passing one.

- **setup_falling** (BL against WL falling), x = BL's 50 % point before WL's falling 50 % point, BL going from the old
  to the new value with WL high and the old value stored. Reference ts0: the same BL edge with WL held high; ts0 =
  time from BL's 50 % point until both Q and Q_N are at their new rails for good (the later of the two outputs'
  last entries into their rail bands). Passes when (a) with WL falling, both outputs are at their new rails no later
  than 1.10 x ts0 after BL's 50 % point (a 10 % push-out of the completed write, not of Q's 50 % crossing), and
  (b) they are still there at the end of a settle window after WL has closed: max(2 ns, 0.3 ns + 4 T(C)) after the
  later of WL's fall and BL's 50 % point + 1.1 ts0. Why not the old criterion (Q crosses 50 % within 1.1 d0): with
  the pass device open, Q follows BL and crosses 50 % in time, then the loop snaps back when WL closes; the old tt and
  ss setup of BL falling (0.1285 / 0.2796 ns at 0.01/0.01, 5 fF) lose the 0 (`tests/test_char_setup.sh`).
- **hold_falling**, x = BL's 50 % point after WL's falling 50 % point, BL moving away from the captured value. Passes
  when Q and Q_N never leave their rail bands (glitch < 10 % of VDD) and are at their rails at the end of the settle
  window after the later of the two edges.
- **min_pulse_width** (WL high): BL already at the new value, a WL pulse of 50 %-50 % width x with ramps of the table
  slew; a pulse shorter than its ramp time is a triangle peaking below VDD (no floor at the ramp time). Writes when
  both outputs are at their new rails at the end of the settle window after the pulse. min_pulse_width =
  1.25 x the shortest writing pulse, worst of both directions, both loads and every covered corner, per WL slew
  (target >= 1.20 x at every slew point of every covered corner; 5 % is left for a bench's own settle criterion).
  The report lists the shortest writing pulse and the margin per corner and slew.
- Loads: setup and pulse width are searched at max_capacitance, hold at 0.5 fF (where each is worst); every value is
  then simulated at the other load end, and a point that fails there is searched there too (none did).

Tests: `tests/test_char_models.sh`, `test_char_corner.sh`, `test_char_sta_reads.sh` (OpenSTA reads each Liberty cleanly
and `tablecheck.tcl` finds every table the shape of its indices), `test_char_comb.sh` (the combinational
characteriser refuses descriptions whose arcs or functions it cannot take; each combinational cell's Liberty has one
leakage state per input state, its footprint, dont_use as its description says, the LEF's area, one group per arc), `test_char_setup.sh` (own bench: the Liberty's
setup stores, the old proxy point does not), `test_char_dontuse.sh` (Yosys maps no latch onto the cell; OpenROAD keeps
the dont_use instance and buffers a bit past max_capacitance).

## Combinational cells (char/combinational.tcl; stated again before each cell's group)

- **Arcs from the functions.** For each output and each input its function depends on, the sensitising states are the
  assignments of the other inputs under which the output follows the input (positive) or opposes it (negative):
  tgmux2_1 A0->X: !A1&!S, A1&!S (positive); S->X: !A0&A1 (positive), A0&!A1 (negative). timing_sense is
  positive_unate / negative_unate when every sensitising state agrees, else **non_unate** (a mux's select).
  A description's `arcs`, when given, must be these (when-conditions are not taken from it).
- **One timing group per (input, output), no `when`; the worst state.** Each table entry is the largest over the
  arc's sensitising states, both senses for a non_unate arc (cell_rise of S->X is the slower of S rising and S falling
  into a rising X). Like hd mux2_1's S->X pair, unlike hs mux2_1's conditional arcs: STA without case analysis takes
  the worst of conditional arcs anyway, and one group per arc keeps the Verilog specify one path per arc
  (`(S => X)` for non_unate, IEEE 1364's unknown polarity). The states behind each table are in the report.
- **Screen, then tables.** Every sensitising state is simulated at five table points (slews 0.01 and 1.5 ns x loads
  0.5 fF and 65 fF (the largest, 173 fF, is past every max_capacitance and 2.5x as slow to simulate), and the middle
  point 0.122 ns / 9.3 fF); 7x7 tables are simulated for the fewest states whose cell_rise, cell_fall, rise_ and
  fall_transition, rise_ and fall_power come within 0.5 % (energies: or 0.03 fJ) of the worst state's at every screen point
  (greedy cover); each entry is the worst over those candidates. tgmux2_1: 1-2 states per arc of 2; lutmux4_1: 10-12
  states of 64 (S0->X 4-6 of 16).
- Indices: slews as the latch (0.01..1.5 ns); loads sky130_fd_sc_hd__mux2_1's index_2 (0.5 fF .. 0.173 pF, 7 points
  geometric; hs mux2_1 spans 0 .. 0.208 pF in 19). Ideal PWL sources on every input, the other inputs held, except:
- **Driven pins** (the description's `driven_by {pins {P ...} cell DRIVER pin OUT}`, cells/README.md: P is only ever
  driven by DRIVER's OUT; lutmux4_1's A0..A3 by cfglat_1's Q). In every timing deck (probe, screen, tables) each driven
  pin that is static during the event is an instance of DRIVER (its extracted netlist, `-drivernet`, the Makefile
  passes `build/DRIVER/<lib>__DRIVER.pex.spice` and makes the fragment depend on DRIVER's layout) holding the state's
  bit instead of an ideal source; a driven pin that is itself the switching input keeps the ideal ramp (the Liberty's
  input slew is at the pin). The bit is written through DRIVER's latch group: the DC operating point with the enable
  high and data_in at the bit (at its complement when OUT is the complement of the stored bit), the enable falling at
  0.05 ns (a 0.01 ns table slew); the events start at 0.3 ns (at ss 100 C cfglat_1's stored 1, pulled down 30 mV by
  the enable's coupling, is back within 0.3 % of VDD 0.2 ns after it), and every driven pin must be within 2 % of VDD
  of its bit's rail at the start of each input ramp, or the run stops. The drivers have their own supply sources
  (vdpwr, vdpb): internal power stays E(VPWR) of the cell alone (an ideal source's charge was not counted either).
  One deck per switching input (its drivers differ). Input capacitance and leakage keep ideal sources on every pin.
  Why: a transmission-gate data pin shares charge with its driver on a select edge; with cfglat_1's weak hvt holder
  driving, lutmux4_1's S0->X was 19-30 % slower than with ideal sources (issue 14, shared/cases/c-lut-driver), and
  the block's STA reads these tables. Cost: lutmux4_1's screen and tables 2.2-2.8x (four 7-device drivers beside a
  20-device cell), see the runtimes above.
- Windows: the input ramp + 1.5 D(C) + 0.2 ns + 4 T(C), D(C) and T(C) the slowest 50 % delay and 20-80 % output
  transition at load C (linear between probes at 0.5 fF and 173 fF); every event window must end with the output
  within 2 % of its rail, or the run stops.
  Time step: ngspice's truncation error control (chgtol 1e-18 C, trtol 1), at most 50 ps, the first step
  min(tend/1000, max(5 ps, T(C)/100)) (char/char.tcl: STEP_OPTIONS, with what it was measured against; the old fixed
  step of that size cost 1.7-3x the Newton iterations and was no more accurate).
- internal_power of an arc: E(VPWR) - C V^2/2 of its output edge (kit convention), worst over the same states.
- Input capacitance: charge in 20-80 % of each input ramp / (0.6 VDD), each input rising and falling at the seven
  slews under every state of the other inputs (0.5 fF on the outputs; switching or not), the worst; input
  internal_power: E(VPWR) on the edges that switch no output, the mean over those states (0 where there are none).
- max_capacitance / max_transition as the latch (slowest table transition <= 1.5 ns, rounded down to 0.1 fF).
- Leakage: one DC operating point, one instance per input state (tgmux2_1 8, lutmux4_1 64), power from the supplies
  and the inputs (a data pin of lutmux4_1 is a diffusion: current flows between data pins through off gates);
  `leakage_power` per state with its `when`, cell_leakage_power the mean.
- Characterised at the Liberty corner only: a combinational cell has no constraints. The simulation-only corners are
  checked for function by the vector simulation (sim/vecsim.tcl) at every corner of the table, and their delays
  against every Liberty corner by the corner-bound check (indep/bound.tcl): no Liberty holds them.
- dont_use from the description (`dont_use` with its reason): lutmux4_1 is dont_use (its data pins are
  transmission-gate diffusions: a select edge shares charge with the data pin's driver, so the tables hold for the
  driver of its driven_by, cfglat_1's Q, only; a LUT instantiates it structurally); tgmux2_1 is not (every input a gate, X restored: the tables hold for
  any driver, synthesis may use it as a 2:1 mux).

## Three-state cells (char/three_state.tcl; stated again before each cell's group)

- **Roles from the description.** Every output has a `function` and a `three_state` condition (the Liberty attribute:
  high impedance while it holds). The *enable pins* are the inputs the conditions name; a *complement* is an input
  with the pin key `complement P` (sbbuf_2: `TE_B {... complement TE}`: TE_B = !TE by contract, both from one
  configuration latch's Q and Q_N), never named by a condition (the Liberty names the true pin: `three_state : "!TE"`);
  the *data inputs* are the others, and the functions name only them. A state is *legal* when every complement is the
  opposite of its pin. Refused (exit 2, `tests/test_char_tristate.sh`): a condition naming a non-input or an output,
  a condition on an output without function or on another class, a class three_state without condition, a complement
  of a pin no condition names, a condition on a complement, a function naming an enable pin, declared arcs that are
  not those of the functions and conditions.
- **Data arcs** (A->Z, combinational): combinational.tcl's probe, screen and tables, the sensitising states restricted
  to legal states with every condition false (sbbuf_2: TE = 1, TE_B = 0).
- **three_state_enable** from each enable pin and each complement; a pin and its complements switch together (one
  ramp each, the same 50 % point: the contract), so a pin's and its complement's tables are the same measurement
  (opposite timing_sense: TE positive_unate, TE_B negative_unate, as the kit's ebufn has TE_B's). The output starts
  at the opposite rail (the cell disabled, `.ic`: a track left at the other level), the table load on it, no pull:
  Z -> 1 (cell_rise, rise_transition) with the data at 1, Z -> 0 (cell_fall, fall_transition) with it at 0. 7x7 on
  the combinational indices; windows from an enable probe as combinational.tcl's, every window ends settled.
- **three_state_disable** (the criterion). The output driven at its rail and pulled to the opposite rail through
  **100 kohm**, a **fixed load of 0.5 fF** (the first index_2 point) whatever the table load; the delay is the time
  from the enable edge's 50 % point until the output has **moved 10 % of VDD from its level before the edge**
  (cell_rise: 0 -> Z, cell_fall: 1 -> Z, Liberty's convention). Written as 7x7 tables with every index_2 column the
  same value, rise/fall_transition 0. Why: the kit's ebufn_2 gives exactly this shape: hs `three_state_disable` has
  cell_rise/cell_fall on its 13x18 slew x load template with every load column equal and all-zero transitions; hd
  gives 7x7 cell_rise/cell_fall flat in load (within 1 ps) and `scalar` 0 transitions, its values going negative at
  slow slews (1.5 ns: -0.10 ns): a small output move under a pull, measured from the input's 50 % point, with a load
  that is not the table's. A disabled driver has no output transition of its own; what the arc promises is when it
  has let go of the track. 100 kohm keeps the driven output near its rail (tt: 77 mV at most, the hvt pfet side; a
  driven level is required within 15 % of VDD) so the 10 % move is the output stage turning off; measured from the
  level before the edge, not the rail, so the pull's offset does not eat into the 10 %. The pull's R C with the
  output's own capacitance (about 2 fF) adds some 20 ps to the figure; a bench must use the same R, load and
  threshold.
- **Internal power**: per enable pin and complement, one group per data state (`when "A"`, `"!A"`, as hd ebufn_2's
  TE_B groups): rise_power = enabling into 1 (E(VPWR) - C V^2/2) or disabling from 0, fall_power = enabling into 0
  (E(VPWR)) or disabling from 1 (E(VPWR) over the disable edge's window, the load floating at its level), measured in
  the enable tables' trials (each enables, then disables); each event's energy split equally between the pins that
  switch together (TE and TE_B half each: a power tool adds both arcs for one event). The data arc's as combinational.
- **Off-state output capacitance** (`capacitance`, `rise_capacitance`, `fall_capacitance` on Z, as the kit gives
  `capacitance` on ebufn_2's Z: the track's load from a disabled driver): the cell disabled (every legal disabled
  state, every data state), Z driven by a source at the seven slews, charge in 20-80 % of the ramp / (0.6 VDD), worst;
  capacitance = mean of the rise and fall worst.
- **Inputs**: combinational.tcl's (every state of the other inputs, legal or not: the NAND/NOR stage never fights
  itself, TE = TE_B only leaves one side driving); only legal states' output levels are checked; input internal power
  from quiet legal edges only (TE and TE_B have none: every legal edge of theirs is an enable or disable event, whose
  energy is the output's internal_power; their input internal_power is 0).
- **Leakage**: per legal state (sbbuf_2: 4 of 8, disabled ones included), `when` naming every input; the mean.
- **Drive**: max_capacitance from the data and the enable transition tables (slowest <= 1.5 ns).
- A disabled output floating at 0.5 fF moves by the coupling of the turning-off gates (tt: 0.26 V); reported.
- OpenSTA adds an output pin's `capacitance` to the load of the net it drives, its own driver included: sbbuf_2
  driving 9.52 fF is timed at 11.1 fF (A->Z fall .185 ns instead of the table's .179), the kit's ebufn_2 likewise
  (its Z capacitance 2.75 / 4.52 fF): a few ps of pessimism, the price of giving the track its disabled drivers' load.

## dont_use

Each Liberty marks the latch `dont_use : true`: it is a configuration latch written by a frame controller, not a
general-purpose latch. Yosys' `dfflibmap` honours it (with only our Liberty a behavioural latch is left unmapped, "D
latches are not supported"; without `dont_use` it maps onto our cell). The block flow instantiates the cell in a
structural netlist (`SYNTH_NETLIST_FILES`, no Yosys): OpenROAD links it, reports it dont_use, and `repair_design`
neither removes nor swaps it; it buffers a net past the cell's `max_capacitance`. No flow setting is needed.
