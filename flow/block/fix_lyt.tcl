#!/usr/bin/env tclsh
# fix_lyt.tcl IN.lyt OUT.lyt: copy the platform's KLayout tech with a working <lefdef> block.
# With KLayout 0.30 the sky130hs.lyt <lefdef> settings (routing-suffix/-datatype, pins-datatype 2)
# write 6_final.gds routing and vias on layers 1/0..12/0 instead of the sky130 GDS layers, so DRC
# on it passes falsely. The replacement keeps the platform's layer map and asks for the sky130
# purposes: wires and special wires .drawing (x/20), vias .drawing datatype 44, pins .pin (x/16),
# labels .label (x/5), blockages x/10, cell outlines on prBoundary. Run at build time (never committed).
lassign $argv in out
set f [open $in]; set t [read $f]; close $f
if { ![regexp {(?s)\n(\s*)<lefdef>(.*?)</lefdef>} $t all ind body] } { error "$in: no <lefdef> block" }
if { ![regexp {<layer-map>[^<]*</layer-map>} $body lmap] } { error "$in: <lefdef> has no layer map" }
foreach need {met1.drawing met1.pin via.drawing li1.drawing} {
  if { [string first "'$need : " $lmap] < 0 } { error "$in: layer map lacks $need" }
}
set keep {}
foreach tag {lef-files} { if { [regexp "<$tag>\[^<\]*</$tag>" $body x] } { lappend keep $x } }
set opts {
  read-all-layers true
  dbu 0.001
  produce-net-names true          net-property-name #1
  produce-inst-names true         inst-property-name #1
  produce-pin-names false         pin-property-name #1
  produce-cell-outlines true      cell-outline-layer prBoundary.boundary
  produce-placement-blockages true placement-blockage-layer PLACEMENT_BLK
  produce-regions true            region-layer REGIONS
  produce-via-geometry true
  special-via_geometry-suffix-string .drawing  special-via_geometry-datatype-string 44
  produce-pins true
  special-pins-suffix-string .pin              special-pins-datatype-string 16
  produce-lef-pins true
  special-lef_pins-suffix-string .pin          special-lef_pins-datatype-string 16
  produce-fills true
  special-fills-suffix-string .FILL            special-fills-datatype-string 28
  produce-obstructions false
  obstructions-suffix .blockage                obstructions-datatype 10
  produce-blockages true
  blockages-suffix .blockage                   blockages-datatype 10
  produce-labels true
  labels-suffix .label                         labels-datatype 5
  produce-lef-labels true
  lef-labels-suffix .label                     lef-labels-datatype 5
  produce-routing true
  special-routing-suffix-string .drawing       special-routing-datatype-string 20
  produce-special-routing true
  routing-suffix-string .drawing               routing-datatype-string 20
  via-cellname-prefix VIA_
  read-lef-with-def true
  macro-resolution-mode default
  separate-groups false
}
set new "\n$ind<lefdef>\n$ind $lmap\n"
foreach {k v} $opts { append new "$ind <$k>$v</$k>\n" }
append new "$ind <map-file/>\n"
foreach x $keep { append new "$ind $x\n" }
append new "$ind</lefdef>"
set t [string map [list $all $new] $t]
set f [open $out w]; puts -nonewline $f $t; close $f
