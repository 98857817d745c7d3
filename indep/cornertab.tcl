# indep/cornertab.tcl: read the project's one corner table (spec/corners.tcl, data only) for the
# independent benches. No corner is named here: every corner, its model section, temperature,
# supply and covering Liberty corner come from the table.
#   ct::read FILE        dict corner -> {section S temp T vdd V liberty L}; the file is sourced in a
#                        namespace of its own and must set MZ_CORNERS; each row must give all four
#                        keys and name a covering corner that is a Liberty corner (liberty = own name)
#   ct::liberty T C      the Liberty corner that covers corner C
#   ct::covered T L      the corners whose figures Liberty corner L must cover: L first, then the
#                        others in table order
#   ct::lib_corners T    the Liberty corners

namespace eval ct {}

proc ct::read {file} {
    if {![file readable $file]} { error "corner table $file: no such file" }
    namespace eval ::ct::data { variable MZ_CORNERS }
    if {[catch {namespace eval ::ct::data [list source $file]} msg]} { error "corner table $file: $msg" }
    if {![info exists ::ct::data::MZ_CORNERS]} { error "corner table $file: sets no MZ_CORNERS" }
    set t $::ct::data::MZ_CORNERS
    namespace delete ::ct::data
    if {[catch {dict size $t}] || [dict size $t] == 0} { error "corner table $file: MZ_CORNERS is not a list of rows" }
    dict for {c row} $t {
        foreach k {section temp vdd liberty} {
            if {[catch {dict get $row $k}]} { error "corner table $file: row $c lacks $k" }
        }
        foreach k {temp vdd} {
            if {![string is double -strict [dict get $row $k]]} { error "corner table $file: row $c: $k '[dict get $row $k]' is not a number" }
        }
    }
    dict for {c row} $t {
        set l [dict get $row liberty]
        if {![dict exists $t $l] || [dict get $t $l liberty] ne $l} {
            error "corner table $file: row $c is covered by $l, which is not a Liberty corner"
        }
    }
    return $t
}

proc ct::liberty {t c} { dict get $t $c liberty }

proc ct::covered {t l} {
    set out [list $l]
    dict for {c row} $t {
        if {$c ne $l && [dict get $row liberty] eq $l} { lappend out $c }
    }
    return $out
}

proc ct::lib_corners {t} {
    set out {}
    dict for {c row} $t { if {[dict get $row liberty] eq $c} { lappend out $c } }
    return $out
}
