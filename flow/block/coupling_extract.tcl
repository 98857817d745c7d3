# coupling_extract.tcl: OpenRCX extraction of the routed block with its coupling capacitances kept, one SPEF per
# corner of spec/block.spec (openroad -exit). Each corner uses its own OpenRCX rules (spec key rcx).
#   -coupling_threshold MZ_CC_THRESHOLD fF: coupling below it would be grounded; 0 keeps every coupling capacitor.
#   -cc_model MZ_CC_MODEL: how many tracks away a wire still couples (OpenRCX's default is 10).
# Env: MZ_ROOT, MZ_SPEC, MZ_RESULTS (ORFS results dir with 6_final.odb), MZ_OUT (dir for <corner>.spef),
#      MZ_CC_THRESHOLD, MZ_CC_MODEL, FLOW_HOME, PDK_ROOT, PDK.
source $::env(MZ_ROOT)/flow/block/spec.tcl
set spec [mz_read_spec $::env(MZ_SPEC)]
set platform $::env(FLOW_HOME)/platforms/sky130hs
set out $::env(MZ_OUT)
file mkdir $out
read_db $::env(MZ_RESULTS)/6_final.odb
foreach c [mz_spec_get $spec corners] {
  lassign [dict get [mz_spec_get $spec rcx] $c] root rel
  switch $root {
    platform { set rules $platform/$rel }
    pdk { set rules $::env(PDK_ROOT)/$::env(PDK)/$rel }
    default { error "spec rcx: unknown root $root" }
  }
  if { ![file exists $rules] } { error "corner $c: no OpenRCX rules $rules" }
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $rules -coupling_threshold $::env(MZ_CC_THRESHOLD) \
    -cc_model $::env(MZ_CC_MODEL)
  # written whole or not at all: the checker never reads half a SPEF
  write_spef $out/$c.spef.tmp
  file rename -force $out/$c.spef.tmp $out/$c.spef
  puts "coupling_extract: corner $c rules [file tail $rules] -> $out/$c.spef"
}
