# char: ngspice models and Liberty characterisation

- Models: `make models` writes `build/models/tt.spice` and `build/models/ss.spice` (the `tt`/`ss` sections of
  `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, every include inlined); in a deck use
  `.include build/models/tt.spice` (loads in ~0.2 s instead of ~4 s for `.lib ... tt`) and set the temperature yourself.
  Do NOT `set ngbehavior=hsa` (.spiceinit): with it ngspice 45 fails on special_pfet_01v8_hvt ("could not find a valid
  modelname"); `set ng_nomodcheck` is fine.

## Liberty

`make lib` runs `char/char.tcl` for tt_025C_1v80 and ss_100C_1v60 as two parallel processes (one ngspice thread each,
about 1.5 min together) and writes `build/lib/sky130_mz_ef__<corner>.lib`, a summary `build/char/<corner>.report`
(key figures at 0.1 ns / 5 fF) and decks, outputs and `char.log` under `build/char/<corner>/`.
`make libcheck` (indep/libcheck.tcl) compares the regenerated files with `views/`;
`make lib-commit` copies them to `views/`.

```
tclsh char/char.tcl -corner tt_025C_1v80 [-netlist F] [-lef F] [-out F] [-work D] [-check]
```

Netlist: `build/cfglat_1/sky130_mz_ef__cfglat_1.pex.spice` when present (written by `make layout`), else the hand
schematic; ports are connected by name. Area from the LEF SIZE when present (else 2.88 x 3.33). An unknown corner exits 2
with the list of known ones. The run is deterministic (fixed windows from a probe simulation, fixed bisection count).

Method (stated again in each Liberty's header comment):
- kit conventions (hd): delay 50 %, slew 20-80 %, derate 1.0 (table slew s = ramp of s/0.6), units ns/pF/V/mA/kohm/nW;
  tables 7x7, slews 0.01..1.5 ns, loads 0.0005..0.1 pF (geometric); the unmeasured output carries 0.0005 pF.
- one deck per arc family, a `.control` loop of `alter` + `tran` + `meas` + `echo`; gear, gmin 1e-15, step
  min(tend/1000, 5 ps). Windows: input ramp + 0.2 ns + 7 x the slowest 20-80 % transition (probe at 0.5 fF and 0.1 pF);
  every window must end with both outputs within 2 % of the rails, else the run stops.
- BL->Q/Q_N combinational (WL = 1); WL->Q/Q_N rising_edge (a rising WL writing the opposite value).
- internal power: E(VPWR) - sum C V^2/2 of the switching outputs per event, split between Q and Q_N by superposition.
- input capacitance: charge in 20-80 % of the ramp / (0.6 VDD) on edges that switch no output (WL = 0 for BL; WL edges
  with BL equal to the stored bit); worst over states and slews. Input internal power: E(VPWR) on those edges.
- setup_falling / hold_falling / min_pulse_width (WL high): bisection, 15 steps (brackets <= 0.4 ps), loads 5 fF.
  Setup passes when Q crosses 50 % of the new value within d0 + 10 % |d0| of BL's 50 % point (d0: the same edge with
  WL held high) and the new state holds. Hold passes when Q and Q_N stay within 10 % of VDD of the captured state.
  Min pulse width: the shortest pulse that writes both values (outputs within 10 % of the rails after the settle window)
  x 1.25 (`MPW_MARGIN` in char.tcl), at least the WL ramp s/0.6; if a pulse that just reaches VDD already writes, the
  ramp time itself (kit style). It may not exceed the pulse the cell's description promises
  (`write_pulse` in cells/<cell>/cell.tcl), which `make writefight` checks against the committed Liberty.
- leakage: one operating point with one instance per steady state (6, `.nodeset` picks the stored bit), power from
  VPWR, VPB, BL and WL; cell_leakage_power = mean.

Tests: `tests/test_char_models.sh`, `test_char_corner.sh`, `test_char_sta_reads.sh` (OpenSTA reads each Liberty cleanly
and `tablecheck.tcl` finds every table the shape of its indices).
