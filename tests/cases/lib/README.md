# tests/cases/lib: cases of the Liberty-derived views and the independent checks

Written by the project (helper A2; corners added by helper A3; the three Liberty corners, both
outputs loaded, function figures and drive by helper indep2). The perturbed files themselves are
made at run time under `build/indep/cases/` from the committed `views/sky130_mz_ef__<corner>.lib`
of each Liberty corner of `spec/corners.tcl` (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95)
(`indep/perturb.tcl` through `indep/runcases.tcl`); nothing generated is kept here.

Case files: one case a line, `NAME EXPECT OP ARGS...` (a Tcl list). EXPECT is `pass`, `fail`, or
`fail:REGEX` (the check must fail and one of its failing lines must match REGEX, so a case cannot
pass by failing for another reason). OP is an `indep/perturb.tcl` operation on a selector that
walks from the cell down, e.g. `{pin:Q timing@related_pin=BL cell_rise}` (`scalepart` takes glob
patterns in the steps, e.g. `{pin timing cell_*}` for every delay table, and a part: `cols:K` the K
largest-load columns, `rows:K` the K largest-slew rows, `at:I,J` one entry); `target` (arc cases)
scales a table so that its bilinear value at the simulation's point is a given multiple of the
simulated figure; `near`, `nearattr`, `nearpts` and `mpwedge` put a value at the simulated figure
plus a multiple of its tolerance; `fnset` puts the setup, hold and pulse-width entries at an
expression of the bench's worst figure `b` and the band edges `lo`, `hi`; `setkey` writes a
simulated figure into one entry (the old proxy setup); `setmaxcap` moves max_capacitance with
max_transition kept on the tables (`indep/runcases.tcl` explains them). `near` moves only the entries
the reference point interpolates, not the sampled points among them, so that the other compared
entries keep their values. `%OTHER%` in a case's
arguments is the other corner's committed Liberty (`runcases.tcl -other`); the selector `library`
names the library group (its header).

`make -j2 indep-sim` simulates, one make job per part, each Liberty corner (all benches) and every
corner it covers (tt covers sf_025C_1v80 and fs_025C_1v80, ss_100C_1v60 covers ss_n40C_1v60: the
function and drive benches only), one ngspice thread each; `make indep` compares each corner's
Liberty with its merged simulation (`build/cfglat_1/indep_<corner>.rpt`). Every arc point puts the
same load on Q and on Q_N (the Liberty's stated condition), so the 5 % delay tolerance is also the
check that the Liberty is never more than 5 % optimistic with both outputs loaded; extra both-loaded
points at 0.1 ns with 20 fF and with max_capacitance. Points: the reference point (0.1 ns, 5 fF),
the four corners and middle of every delay, transition, output and input power table and of the
setup/hold tables, the three slews of the pulse width (`indep/points.tcl`; the points are the
Liberty's own indices, so a re-indexed table fails as "not simulated"). Setup, hold and
min_pulse_width are judged by the bench's own functional criterion (the intended value stored, Q and
Q_N within 10 % of their rails over a window 3 ns + 80 ns/pF x load after the last ramp, 1 ns
long), at 0.5 fF and at max_capacitance on both outputs, at every covered corner; the Liberty must
lie in [b, b + 0.5|b| + 50 ps] (hold: or ramps/2 + 50 ps), the pulse width in [1.2 W, 1.5 W]. Every
case file of `make indep` and the in-use cases run at all three Liberty corners; the arc, libcheck and
function cases, the Verilog view and the peer report at tt.

| file | gate under test | test |
|---|---|---|
| `libcheck.cases` | `make libcheck`: committed vs regenerated Liberty, 1 % or floor (time 0.5 ps, cap 0.01 fF, energy 0.01 fJ, leakage 0.05 pW), same structure | `tests/test_lib_libcheck.sh` |
| `arc.cases` | one-arc check: BL->Q at 0.1 ns / 5 fF, rise and fall, within max(5 %, 2 ps) of the simulation | `tests/test_lib_indep_arc.sh` |
| `limits.cases` | `make indep`, each corner: each two-sided tolerance kind at +-1.1 (FAIL) and +-0.9 (PASS) of its tolerance; the both-loaded point at max_capacitance | `tests/test_lib_indep_cases.sh` |
| `damage.cases` | `make indep`, each corner: every entry type vs the simulation; factor 2, rise/fall swap (setup with hold), unateness swap, min for max | `tests/test_lib_indep_cases.sh` |
| `constraint.cases` | `make indep`, each corner: setup/hold against the functional boundary and the pessimism bound, the old 50 %-crossing setup, min_pulse_width at 1.19/1.21/1.49/1.51 x the shortest writing pulse | `tests/test_lib_indep_cases.sh` |
| `drive.cases` | `make indep`, each corner: max_capacitance against the bench's load at the drive limit, max_transition against the tables at max_capacitance | `tests/test_lib_indep_cases.sh` |
| `comb_damage.cases` | `make indep`, each corner, a combinational cell (MZ_COMB_CASE_CELL, tgmux2_1; indep/compare_comb.tcl): factor 2 (delay, transition, output power, input capacitance, leakage), rise/fall swapped, unateness swapped (`flipsense`: the select arc's sense to one neither its function nor its when-states give), min for max (`near ... min:`: the select arc's worst-state group at its best state's figure; `fillmin`), a when-state dropped (leakage, a select arc's timing or power group): each FAIL, the clean copy PASS | `tests/test_lib_indep_cases.sh` |
| `comb_limits.cases` | the same: delay (data and select arcs), transition, output power, input capacitance, leakage per when at the simulation +-1.1 x the tolerance FAIL, +-0.9 x PASS, at the reference point (`near ... auto`: the selected group's own key, with its when; `nearattr ... leakauto`) and at the sampled points (`nearpts`) | `tests/test_lib_indep_cases.sh` |
| `points.cases` | `make indep`, each corner: the sampled points (corners and middle of every table): damage the reference point cannot see, a re-indexed table, +-1.1 (FAIL) and +-0.9 (PASS) of the tolerance at the sampled points | `tests/test_lib_indep_cases.sh` |
| `corner.cases` | `make indep`, each corner: halved delays, the other corner's numbers or file (corner swap), the declared corner (name, supply, temperature) | `tests/test_lib_indep_corner.sh` |
| `tb_cfglat.v` | `make verilog` / `make vcheck`: Icarus testbench printing each output delay of the view | `tests/test_lib_verilog.sh` |
| `tb_sbbuf.v` | `make vcheck`: Icarus testbench of sbbuf_2 (TE and TE_B together) printing the data, enable (z1 / z0) and disable (1z / 0z) delays of the view | `tests/test_lib_verilog.sh` |
| `function.cases` | `make funccheck`: function strings and latch group vs the Verilog model (Icarus) over every reachable stored state and input vector; timing_sense vs the model; specify polarity vs timing_sense | `tests/test_lib_function.sh` |
| `function_tristate.cases` | the same on sbbuf_2 (`-desc`: TE_B = !TE by contract): three_state negated, dropped, constant; function negated; enable/disable senses flipped; a polarity on an enable path | `tests/test_lib_function.sh` |
| `tristate_damage.cases`, `tristate_limits.cases` | `make indep`, each corner, a three-state cell (MZ_TRI_CASE_CELL, sbbuf_2; indep/tristate.tcl): factor 2 on every entry type, rise/fall and senses swapped, enable for disable, min for max, a when-state dropped, the three_state string changed: each FAIL; data/enable/disable delay, enable transition, off-state and enable capacitance, leakage at +-1.1 x the tolerance FAIL, +-0.9 x PASS | `tests/test_lib_indep_cases.sh` |
| `expr.cases` | the Liberty boolean expression reader (`indep/libexpr.tcl`): every operator, precedence, unknown values, malformed expressions refused; each expected value from the rules in the file's header (precedence, three-valued logic), the grouping of every precedence case written beside it | `tests/test_lib_function.sh` |
| `peer_tristate.cases` | `make peer` of a three-state cell (MZ_TS_CASE_CELL, sbbuf_2 beside hd/hs ebufn_2): an enable arc's delays from a disable table (kit side: caught by the peer table), enable and disable groups mixed or retyped (ours and the kit's), a data arc paired with an enable arc: each FAIL, the clean copies PASS | `tests/test_lib_peer.sh` |
| `inuse.cases` | the in-use check (`indep/inuse.tcl -mode check`, issue 14), each Liberty corner, on MZ_INUSE_CASE_CELL (lutmux4_1): S0->X and S1->X cell_rise / cell_fall at 0.94 x the in-use bench (driven pins driven by cfglat_1, every sensitising state) FAIL, 0.96 x PASS; halved, the S0 group dropped, another declared corner FAIL; the old ideal-source tables (`cellfrom` `inuse_ideal_<corner>.lib`) FAIL; the clean copy PASS | `tests/test_lib_inuse.sh` |
| `inuse_ideal_<corner>.lib` | lutmux4_1's S0->X and S1->X cell_rise / cell_fall of the committed Liberty before issue 14 (ideal sources on every data pin; views/ at 4eae9ef), the library header kept: the old tables `inuse.cases` must FAIL | `tests/test_lib_inuse.sh` |
| `inuse_clut.cases` | the c-lut-driver bench's conditions and figures (shared/cases/c-lut-driver, tt and ss): printed beside the in-use bench's figure over the same states and the Liberty's, the Liberty checked against them with the same bound | `tests/test_lib_inuse.sh` |
| `reader_small.lib` | the Liberty reader and bilinear interpolation; the expected values are the plane through each 2x2 table (a zero cross term makes bilinear interpolation and linear extrapolation exact): the formula and every point in the file's comment | `tests/test_lib_reader.sh` |

Limit cases, each side of each limit:

- libcheck: a delay table scaled by 1.011 and 0.989 FAIL, 1.009 and 0.991 PASS; the smallest
  BL->Q cell_fall (about 22 ps, where the 0.5 ps floor decides) moved by +-0.6 ps FAIL, +-0.4 ps
  PASS; a setup table +1.1 % FAIL, +0.9 % PASS; rise capacitance +-1.1 % FAIL, +0.9 % PASS; an
  output energy table +-1.1 % FAIL, +0.9 % PASS; the smallest input energy (floor 0.01 fJ) +0.011 fJ
  FAIL, +0.009 fJ PASS; leakage of a state (floor 0.05 pW) +-0.055 pW FAIL, +0.045 pW PASS, the cell
  leakage the same; a missing arc, table or leakage state FAIL; a changed timing_sense FAIL.
- arc: the Liberty at 1.055 and 0.945 x the simulated delay FAIL, 1.045 and 0.955 PASS (rise and
  fall; both delays are above 40 ps so 5 % governs); a halved delay FAIL.
- damage (each corner): a factor of 2 on a delay, transition, setup (x2 caught by the pessimism
  bound, x0.5 on the failing side), hold (x2, caught where the hold is negative, @1.5/1.5 and
  @0.5/0.5), min_pulse_width (x2, x0.5), capacitance, power, leakage and max_capacitance; rise/fall
  swapped on delays, transitions and powers, and setup swapped with hold; unateness swapped; min for
  max (hold as setup, a table's smallest value throughout, also of min_pulse_width): each FAIL on
  the damaged entry. Not caught, by design: a setup rise/fall swap (both stay between the functional
  boundary and the bound) and a hold halved (the Liberty's glitch-free holds lie inside the functional
  boundary: tt @0.01/0.01 0.0045 ns against -0.0505 ns).
- limits (each corner): the Liberty value at the simulated figure +-1.1 x its tolerance FAIL, +-0.9 x
  PASS, for a WL->Q_N delay, a transition, BL rise capacitance, an output energy where the 0.3 fJ
  floor governs and one where 5 % governs, a WL input energy, a leakage state and the cell leakage;
  BL->Q cell_rise at (0.1 ns, max_capacitance on both outputs) +-1.1 / +-0.9 x, and WL->Q_N
  cell_rise there -1.1 x (5.5 % optimistic: FAIL) / -0.9 x (PASS).
- constraint (each corner): every sampled setup and hold entry at b - 0.2 ps FAIL, b + 0.2 ps PASS
  (no tolerance on the failing side), one entry at b - 0.2 ps (setup fall, hold rise @0.01/0.01)
  FAIL; at the pessimism bound + 1 ps FAIL, - 1 ps PASS, one setup corner + 1 ps FAIL; the old
  50 %-crossing setup (proxy, Liberty corner, 0.01 ns slews) at 5 fF for BL rising and falling and
  at max_capacitance for BL falling written into @0.01/0.01 FAIL (tt: 0.143 / 0.054 / 0.308 ns
  against a functional 1.234 / 1.218 ns at fs, 45.4 fF); min_pulse_width at 1.19 x W FAIL, 1.21 x
  PASS, 1.19 x at the slowest slew alone FAIL, 1.51 x FAIL, 1.49 x PASS.
- drive (each corner): max_capacitance x2 (Q or Q_N) or x0.5 FAIL, x2 also on max_transition (the
  tables at twice the load); max_transition x2 FAIL; max_capacitance at the bench's load (tt
  45.40 fF, ss 21.55 fF, ff 75.06 fF) +-1.1 x the 5 % tolerance FAIL, +-0.9 x PASS; max_transition at
  the tables' value at max_capacitance +-1.1 x 0.1 % FAIL, +-0.9 x PASS.
- points (each corner): the two largest-load columns of every delay table halved, the largest-slew
  row of every transition table halved, the setup rise_constraint at (1.5, 1.5) ns halved, the hold
  fall_constraint at (0.01, 1.5) ns 20 ps past the functional boundary, BL->Q rise_power's largest-load column x2, WL's input
  rise_power at 1.5 ns halved: each FAIL at a sampled point (`@...` entries; the reference point
  still passes); a delay table's load index or a setup table's WL-slew index x1.1 (values kept) FAIL
  as "not simulated"; the sampled entries of every delay table's largest-load column, every
  transition table's largest-slew row (max_transition re-derived from the moved tables), every
  output power table's largest-load column and every input power table's largest slew at the simulated figure
  +-1.1 x the tolerance FAIL, +-0.9 x PASS. The clean copy PASS.
- options (in `tests/test_lib_indep_cases.sh`): compare.tcl, sim.tcl, runcases.tcl and peer.tcl given
  an unknown option (e.g. `-meass`, `-slews`), an option without a value, a required option missing,
  `-only arcs` or `-corner nokit` exit 2 with a message, sim.tcl before writing anything, also for
  a missing corner table, `-only arcs` at a covered corner and a Liberty that is not the covering
  one (the tt Liberty for ss_n40C_1v60); libcheck.tcl with one file exits 2.
- corner (each corner, the next Liberty corner as %OTHER%: tt -> ss -> ff -> tt): BL->Q cell_rise at the simulated delay +-1.1 x its
  tolerance FAIL, +-0.9 x PASS; BL->Q cell_rise or cell_fall, WL->Q_N cell_rise or the setup
  (rise) halved FAIL; the other corner's cell under this corner's header FAIL on BL->Q cell_rise and
  on the setup (its header lines pass: the numbers alone catch it); the other corner's
  whole file FAIL on default_operating_conditions and on WL->Q_N cell_fall; nom_voltage scaled
  by 1 + 1.1e-6 FAIL, 1 + 0.9e-6 PASS, nom_temperature by 1 +- 1.1e-6 FAIL, 1 - 0.9e-6 PASS (they
  must equal the simulation's supply and temperature within 1e-6, relative); a different
  default_operating_conditions FAIL. `make indep` itself must PASS and write all three reports, each
  naming every covered corner as simulated.
- verilog (in the test script): the BL => Q rise number written as the Liberty value +-0.6 ps FAIL,
  +-0.4 ps PASS; a dropped `$width`, a dropped `-=>` polarity and a view that does not compile FAIL.
- verilog options (in the test script): an unknown option, an option without its value, a word
  that is not an option and a missing -lib are refused by vcheck (exit 2); a `(BL => Q)` (IEEE 1364
  unknown polarity, i.e. non_unate) for the positive_unate arc FAIL.
- function (`function.cases`, run by `indep/funccases.tcl` on copies of the tt Liberty, the
  functional model and the view; `{regen}` rewrites the view from the damaged Liberty): Q and Q_N
  function strings swapped FAIL (timing untouched; and with the view regenerated, where the polarity
  check alone also catches the flipped `(Q -: BL)`); a function negated, the latch enable and
  data_in swapped, either inverted FAIL; Q written as `BL` (wrong only while WL is low) FAIL; the
  limit: Q wrong in one of the six reachable (state, inputs) pairs, `IQ ^ (!WL & BL & !IQ)`, FAIL and
  the same term times 0 PASS; the same functions in every operator form (`!IQN`, `IQN'`, `IQ IQ`,
  `IQ * 1 + 0`, `1 ^ IQ`, ...) PASS; a model with Q_N not inverted, enable active low or no hold
  FAIL; timing_sense flipped or made non_unate with the specify block untouched FAIL (polarity and
  sense each), flipped with the view regenerated FAIL (sense; the edge path's data polarity);
  every specify polarity flipped, `=>` for `+=>`, `(Q : BL)`, `negedge WL` FAIL; no specify block
  FAIL; funccheck's unknown options refused (in the test script).
- peer (in `tests/test_lib_peer.sh`): the shared peer table's hd dlxtp_1 D->Q rise written as our
  figure +-0.6 ps FAIL, +-0.4 ps PASS; a table without the arc rows FAIL.
