# char: ngspice models and Liberty characterisation

- Models: `make models` writes `build/models/tt.spice` and `build/models/ss.spice` (the `tt`/`ss` sections of
  `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, every include inlined); in a deck use
  `.include build/models/tt.spice` (loads in ~0.2 s instead of ~4 s for `.lib ... tt`) and set the temperature yourself.
  Do NOT `set ngbehavior=hsa` (.spiceinit): with it ngspice 45 fails on special_pfet_01v8_hvt ("could not find a valid
  modelname"); `set ng_nomodcheck` is fine.
