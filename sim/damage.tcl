# sim/damage.tcl: write a damaged copy of a cell netlist (for the tests of the sim gates).
#
#   tclsh sim/damage.tcl -in F -out G [-swap A,B] [-remove ROLE,...] [-width ROLE=W,...]
#
#   -swap BL,WL       swap two names in the .subckt pin list (the devices keep their nets)
#   -remove N2        delete the devices of roles (NA pass, NB/NC write stack, N1/N2 storage pull-downs of Q/Q_N,
#                     P1/P2 pull-ups of Q/Q_N; roles found by connectivity, see simlib::roles)
#   -width P1=0.9     set the total width of a role (um; model name switched at 0.42, ad/as/pd/ps adjusted)
# Operations apply in the order width, remove, swap.

set here [file dirname [file normalize [info script]]]
source [file join $here simlib.tcl]
set o [simlib::opts $argv [dict create in "" out "" swap "" remove "" width ""]]
dict with o {}
if {$in eq "" || $out eq ""} { simlib::die "usage: damage.tcl -in F -out G [-swap A,B] [-remove R,..] [-width R=W,..]" }
set nl [simlib::read_netlist $in]
set ro [simlib::roles $nl]
foreach item [split $width ,] {
    if {$item eq ""} continue
    lassign [split $item =] role w
    if {![dict exists $ro $role] || [llength [dict get $ro $role]] == 0} { simlib::die "no devices of role $role" }
    set nl [simlib::set_role_width $nl [dict get $ro $role] $w]
}
set gone {}
foreach role [split $remove ,] {
    if {$role eq ""} continue
    if {![dict exists $ro $role] || [llength [dict get $ro $role]] == 0} { simlib::die "no devices of role $role" }
    lappend gone {*}[dict get $ro $role]
}
set nl [simlib::remove_role $nl $gone]
if {$swap ne ""} {
    lassign [split $swap ,] a b
    set pins [dict get $nl pins]
    set ia [lsearch -exact $pins $a]; set ib [lsearch -exact $pins $b]
    if {$ia < 0 || $ib < 0} { simlib::die "pins $a/$b not in the pin list" }
    lset pins $ia $b; lset pins $ib $a
    dict set nl pins $pins
}
file mkdir [file dirname $out]
simlib::write_netlist $nl $out
puts "damage: $in -> $out (width '$width' remove '$remove' swap '$swap')"
