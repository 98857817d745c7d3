# indep/comb.tcl: the independent benches of a combinational cell (class combinational), sourced by
# indep/sim.tcl, which dispatches here on the description's class. No code of char/: the arcs come
# from the Liberty's own groups (indep/points.tcl), the states from the description's function
# strings (indep/libexpr.tcl), the conventions from the Liberty header, implemented here anew:
#   delays 50 %-50 %, transitions 20-80 %, a table slew s driven as a linear full-swing ramp of s/0.6;
#   internal energy of an event = E(VPWR) - C V^2/2 (C the load on the switching output);
#   leakage by DC operating point with gmin 1e-15 (power of VPWR, VPB and the input sources).
#
# Arcs. Every timing and internal_power group of an output pin O with related pin R (and when W, if
# the Liberty gives one) is an arc set: its states are the assignments of the other inputs under
# which O depends on R (the output's function with R = 0 and R = 1 differs) and W holds; the Liberty
# with no when is compared with the worst (largest) figure over every sensitising state. A group
# whose when selects no sensitising state is an error. One ngspice process per arc set: one cell
# copy per state (own VPWR source, own load, the other inputs held at the state), one tran per point
# (`alter` of the loads and of R's PWL): R rises, then falls, each event in a window from 0.3 ns
# before its ramp to COMBSETTLE (1 ns + 60 ns/pF x load: a restoring output settles far sooner than
# a latch's storage nodes, for which SETTLE is 150 ns/pF) after it, whose ends must find O within
# 0.5 % of VDD of a rail (else the run stops: -combsettle too short). Points: the reference point (SLEW 0.1 ns, LOAD 5 fF), the four corners and
# middle of every table of the arc set (the Liberty's own indices), and, where the output pin has a
# max_capacitance, every index_1 slew of its transition tables at the two load indices around it
# (indep/figures.tcl finds the bench's own drive limit there): these drive points are simulated in a second
# process with only the states whose rise_transition and fall_transition are the slowest at the table point of the
# largest load (drivestates/R/O), and record the output transitions only (at a large load the output stage sets the
# transition: the transitions agreed within 0.1 % with every state simulated; the delays did not, and are not
# compared there).
# Timing sense: sense/R/O is the output function's unateness in R over every sensitising state
# (positive_unate, negative_unate, non_unate); sense/R/O/<when> the one seen over the arc set's
# states (a group per when-state of S -> X may state either).
# Drivers (the description's driven_by {pins {P ...} cell DRIVER pin OUT}, read by indep/desc.tcl): in the arc
# benches every driven pin but R is the output OUT of its own instance of DRIVER (its extracted netlist, -drvnetlist,
# parasitic C) holding the state's bit, not a source: the bit is written through DRIVER's latch group, its enable high
# from the DC operating point (data_in at the bit, or its complement when OUT is the stored bit's complement) and
# falling at DRVWL (a FAST ramp), 0.2 ns or more before the first event's window opens; each event's settle window is
# DRVSETTLE (1 ns) longer (the driver recovers from the select edge's charge sharing); at the start of every event
# window each driven pin must be within DRVTOL (3 %) of VDD of its bit's rail, else the run stops. The drivers share
# their own supply (vdrv: the copy's VPWR energy is the cell's alone). R itself, when driven, is the ideal ramp (the
# Liberty's input slew is at the pin). The input and leakage benches keep sources on every pin.
# Inputs: each input pin P toggled (rise, then fall) at every state of the other inputs, one copy per
# state, C0 (the smallest table load) on the outputs, at each slew of CAPSLEWS and of P's input power
# tables. Capacitance = charge drawn between 20 % and 80 % of the ramp / (0.6 VDD), the worst over
# every state (an output switching or not: a data pin of a pass-gate tree charges the tree where it
# is selected, and a driver must see that load) and CAPSLEWS (cap/P/<edge>). Input energy E(VPWR)
# over the event, the mean over the states under which no output depends on P (0 when there is none;
# inpow/P/<edge>/0 and /1 alike: indep/points.tcl's mean); in those states no output may move, in the
# others every output must end at its function's value.
# Leakage: every input vector (leak/<bits>/total, bits in the description's input order).
# -points all (indep/sim.tcl): every entry of every table instead of the sampled ones.
# Keys: arc/R/O/<table>[/<when>][@slew@load], pow/R/O/<rise|fall>_power[/<when>][@..],
#   arcstates/R/O[/<when>] (the states simulated, bits of the inputs but R in the description's
#   order), sensestates/R/O (every sensitising state), sense/..., cap/P/<edge>[/<slew>],
#   inpow/P/<edge>/<0|1>[@slew], leak/<bits>/total, info/class combinational, info/inputs,
#   state/R/O/<table>[/<when>]/<bits> (each state's figure at the reference point),
#   truth/O (the description's function of O over every input vector, in leak's order).
# Runtime: mk/indep.mk (per cell and Liberty corner).

namespace eval comb {
    variable ins {}
    variable outs {}
    variable funcs {}
    # class three_state (indep/tristate.tcl sets these; empty for a combinational cell):
    #   tsfuncs  output -> its parsed three_state condition (the output floats where it holds: comb::expect z)
    #   partner  input -> the input driven as its complement by contract (an input moved with it, inverted)
    #   skip     related pins whose Liberty groups another bench simulates (the enable arcs)
    variable tsfuncs {}
    variable partner {}
    variable skip {}
    # the driver of the driven pins (indep/desc.tcl desc::driver; "" when none) and its subckt's ports
    variable drv ""
    variable drvports {}
}

proc comb::init {D} {
    variable ins
    variable outs
    variable funcs
    set ins [desc::pins $D input]
    set outs [desc::pins $D output]
    set funcs {}
    foreach O $outs {
        set a [dict get $D pins $O]
        if {![dict exists $a function]} { error "sim: output $O of [dict get $D name] has no function in its description" }
        dict set funcs $O [lexpr::parse [dict get $a function]]
    }
    if {![llength $ins] || ![llength $outs]} { error "sim: [dict get $D name]: a combinational cell needs inputs and outputs" }
}

# every assignment of the pins in list ps: list of dicts pin -> 0/1 (the first pin the most significant)
proc comb::vectors {ps} {
    set out [list {}]
    foreach p $ps {
        set next {}
        foreach e $out { foreach v {0 1} { lappend next [dict merge $e [dict create $p $v]] } }
        set out $next
    }
    return $out
}

proc comb::f {O env} {
    variable funcs
    return [lexpr::eval [dict get $funcs $O] $env]
}

# env with every partner of a pin in it set to that pin's complement (a three-state cell's contract)
proc comb::full {env} {
    variable partner
    dict for {p q} $partner {
        if {[dict exists $env $p] && ![dict exists $env $q]} { dict set env $q [expr {![dict get $env $p]}] }
    }
    return $env
}

# the env keeps the contract: no pin equal to its partner
proc comb::valid {env} {
    variable partner
    dict for {p q} $partner {
        if {[dict exists $env $p] && [dict exists $env $q] && [dict get $env $p] == [dict get $env $q]} { return 0 }
    }
    return 1
}

# the value output O takes under env (partners completed): its function, or z where its three_state
# condition holds
proc comb::expect {O env} {
    variable tsfuncs
    set env [comb::full $env]
    if {[dict exists $tsfuncs $O] && [lexpr::eval [dict get $tsfuncs $O] $env] eq "1"} { return z }
    return [comb::f $O $env]
}

# the inputs but P and its partner
proc comb::others {P} {
    variable ins
    variable partner
    set o [lsearch -all -inline -not -exact $ins $P]
    if {[dict exists $partner $P]} { set o [lsearch -all -inline -not -exact $o [dict get $partner $P]] }
    return $o
}

# the assignments of pins ps that keep the contract
proc comb::valid_vectors {ps} {
    lmap env [comb::vectors $ps] { if {[comb::valid $env]} { set env } else continue }
}

# states of the inputs other than R under which O depends on R and when W holds: list of
# {env rise-sense} (env without R; rise-sense +1 when O follows R, -1 when it goes against it)
proc comb::arc_states {R O W} {
    set others [comb::others $R]
    set out {}
    foreach env [comb::valid_vectors $others] {
        set f0 [comb::expect $O [dict merge $env [dict create $R 0]]]
        set f1 [comb::expect $O [dict merge $env [dict create $R 1]]]
        if {$f0 eq $f1 || "z" in [list $f0 $f1]} continue
        if {$W ne ""} {
            if {[catch {lexpr::value $W [dict merge $env [dict create $R x]]} w]} { error "sim: when '$W' of $R->$O: $w" }
            if {$w ne "1"} continue
        }
        lappend out [list $env [expr {$f1 > $f0 ? 1 : -1}]]
    }
    return $out
}

proc comb::sense {ss} {
    set s [lsort -unique [lmap x $ss { lindex $x 1 }]]
    if {$s eq "1"} { return positive_unate }
    if {$s eq "-1"} { return negative_unate }
    return non_unate
}

# states of the inputs other than P under which no output depends on P (none for an input every state
# of the others makes an output follow)
proc comb::quiet_states {P} {
    variable outs
    set all [comb::valid_vectors [comb::others $P]]
    set q {}
    foreach env $all {
        set dep 0
        foreach O $outs {
            if {[comb::expect $O [dict merge $env [dict create $P 0]]] ne [comb::expect $O [dict merge $env [dict create $P 1]]]} { set dep 1 }
        }
        if {!$dep} { lappend q $env }
    }
    return $q
}

proc comb::bits {env} { join [dict values $env] "" }

# PWL points of a complement: every level of pw inverted
proc comb::inverted {pw} {
    set vdd [sim::vdd]
    set out {}
    foreach {t v} $pw { lappend out $t [format %.7g [expr {$vdd - $v}]] }
    return $out
}
proc comb::label {env} { join [lmap {p v} $env { string cat $p = $v }] , }

# the arc sets of the Liberty: dict "R O W" -> list of pts::tables records
proc comb::arcsets {} {
    set L $sim::L
    set out {}
    foreach rec [pts::tables $L] {
        if {[dict get $rec kind] ni {delay transition power}} continue
        if {[dict get $rec rel] in $comb::skip} continue
        dict lappend out [list [dict get $rec rel] [dict get $rec out] [dict get $rec when]] $rec
    }
    return $out
}

# SI max_capacitance of output O, "" if the Liberty gives none
proc comb::maxcap_of {O} {
    set L $sim::L
    set v [lib::attr [lib::pin [lindex [lib::children $L cell] 0] $O] max_capacitance]
    if {![string is double -strict $v]} { return "" }
    return [pts::fmt [expr {$v * [dict get [lib::units $L] cap]}]]
}

# the largest max_capacitance of the outputs ("" if none gives one)
proc comb::maxcap {} {
    variable outs
    set m {}
    foreach O $outs { set v [comb::maxcap_of $O]; if {$v ne ""} { lappend m $v } }
    return [expr {[llength $m] ? [tcl::mathfunc::max {*}$m] : ""}]
}

# points of an arc set: the reference point, the sampled points of its tables, the drive points; PART all (every
# one), table (the reference point and the sampled points) or drive (the drive points that are not table points)
proc comb::points {recs O {refonly 0} {part all}} {
    set L $sim::L
    set u [lib::units $L]
    set ref [dict create slew [pts::fmt $sim::opt(slew)] load [pts::fmt $sim::opt(load)]]
    set out [list $ref]
    if {$refonly} { return [expr {$part eq "drive" ? {} : $out}] }
    # a simulation-only corner's arcs serve the corner-bound check (indep/bound.tcl): its region's points, no drive points
    if {![sim::own]} { return [expr {$part eq "drive" ? {} : [sim::bound_points]}] }
    set cand {}
    foreach rec $recs {
        if {$sim::opt(points) eq "all"} {
            # every entry of the table (-points all: a full re-simulation, e.g. to write a stand-in)
            set t [lib::table $L [dict get $rec group]]
            for {set i 0} {$i < [llength [dict get $t idx1]]} {incr i} {
                for {set j 0} {$j < [llength [dict get $t idx2]]} {incr j} { lappend cand [pts::coords $t $i $j $u] }
            }
        } else {
            foreach p [pts::points $L $rec] { lappend cand [lindex $p 2] }
        }
    }
    set dcand {}
    set mc [comb::maxcap_of $O]
    if {$mc ne ""} {
        foreach rec $recs {
            if {[dict get $rec kind] ne "transition"} continue
            set t [lib::table $L [dict get $rec group]]
            set j [lindex [lib::seg [dict get $t idx2] [expr {$mc / [dict get $u cap]}]] 0]
            foreach s [dict get $t idx1] {
                foreach c [lrange [dict get $t idx2] $j [expr {$j + 1}]] {
                    lappend dcand [dict create slew [pts::fmt [expr {$s * [dict get $u time]}]] load [pts::fmt [expr {$c * [dict get $u cap]}]]]
                }
            }
        }
    }
    set seen [list [pts::key delay "" $ref]]
    set drive {}
    foreach c [concat $cand $dcand] {
        set k [pts::key delay "" $c]
        if {$k in $seen} continue
        lappend seen $k
        if {[lsearch -exact $dcand $c] >= 0 && [lsearch -exact $cand $c] < 0} { lappend drive $c } else { lappend out $c }
    }
    switch -- $part {
        table { return $out }
        drive { return $drive }
        default { return [concat $out $drive] }
    }
}

# the driver's subckt ports (from its netlist: the order its instance lines need)
proc comb::init_driver {} {
    variable drv
    variable drvports
    if {$drv eq ""} return
    set sub [regsub {__.*$} $sim::opt(cell) ""]__[dict get $drv cell]
    set f [open $sim::opt(drvnetlist)]; set t [read $f]; close $f
    regsub -all {\n\+} $t " " t
    if {![regexp -nocase -line "^\\.subckt\\s+$sub\\s+(.*)$" $t -> p]} { error "sim: no .subckt $sub in $sim::opt(drvnetlist)" }
    set drvports [lmap x $p { if {[string match *=* $x]} break; set x }]
    dict set drv subckt $sub
}

# the driven pins a driver holds while R switches
proc comb::held {R} {
    variable drv
    if {$drv eq ""} { return {} }
    return [lsearch -all -inline -not -exact [dict get $drv pins] $R]
}

# a driver instance on pin p of copy k holding bit b: its data_in at the level that writes b, its enable the shared
# dwl, its supplies the shared vdrv (power and nwell), vgnd and vnb
proc comb::driver {p k b} {
    variable drv
    variable drvports
    set vdd [sim::vdd]
    set dd [dict get $drv desc]
    set n "d[string tolower $p]_$k"
    set l "XD$n"
    foreach q $drvports {
        set a [dict get $dd pins $q]
        if {[dict exists $a pg_type]} {
            append l " [dict get {primary_power vdrv nwell vdrv primary_ground vgnd pwell vnb} [dict get $a pg_type]]"
        } elseif {$q eq [dict get $drv enable]} {
            append l " dwl"
        } elseif {$q eq [dict get $drv data]} {
            append l " data_$n"
        } elseif {$q eq [dict get $drv out]} {
            append l " [string tolower $p]_$k"
        } else {
            append l " [string tolower $q]_$n"
        }
    }
    append l " [dict get $drv subckt]\nVDATA_$n data_$n 0 [expr {($b ^ [dict get $drv inv]) * $vdd}]\n"
    return $l
}

# the netlist of n copies: copy k has input nodes <pin>_k (lowercase), output nodes, its own VPWR
# source vsup_k and a load cl<O>_k on each output; srcs: per copy, dict pin -> source text; held: the
# driven pins a driver holds (comb::driver), each at the copy's level of srcs (0 or VDD)
proc comb::copies {n srcs load {held {}}} {
    set pins $sim::pins
    set vdd [sim::vdd]
    set net ""
    if {[llength $held]} {
        set e [expr {$sim::opt(drvwl) + $sim::opt(fast) / 0.6}]
        append net ".include $sim::opt(drvnetlist)\nVDRV vdrv 0 $vdd\n"
        append net "VDWL dwl 0 pwl(0 $vdd [format %.7e $sim::opt(drvwl)] $vdd [format %.7e $e] 0)\n"
    }
    for {set k 0} {$k < $n} {incr k} {
        set l "X$k"
        foreach p $pins {
            switch $p {
                VPWR { append l " vpwr_$k" }
                VGND { append l " vgnd" }
                VPB { append l " vpb" }
                VNB { append l " vnb" }
                default { append l " [string tolower $p]_$k" }
            }
        }
        append net "$l $sim::opt(cell)\nVSUP_$k vpwr_$k 0 $vdd\n"
        dict for {p src} [lindex $srcs $k] {
            if {$p in $held} {
                append net [comb::driver $p $k [expr {$src > $vdd / 2}]]
            } else {
                append net "V[string toupper $p]_$k [string tolower $p]_$k 0 $src\n"
            }
        }
        foreach O $comb::outs { append net "CL${O}_$k [string tolower $O]_$k 0 [expr {max($load, 1e-21)}]\n" }
    }
    return $net
}

# the two events of a point: R rises at t1, falls at t2; {pwl-points events tend}, events
# {tag t50 tb ta}
# largest time step of an arc run at point pt: the input ramp / 20 (sim::tstep: 1 ps to 5 ps), but
# not below LOADSTEP x load (50 ps/pF): an output loaded by C has edges of at least ~C x 2 kOhm, so a
# fast input into a large load (0.01 ns, 115 fF: output edges of 0.3 ns and more) steps at 5 ps
proc comb::tstep {pt} {
    set s [dict get $pt slew]
    set C [dict get $pt load]
    return [expr {min($sim::opt(tstepmax), max($sim::opt(tstep), $s / 0.6 / 20, $sim::opt(loadstep) * $C))}]
}

proc comb::settle {C} {
    lassign $sim::opt(combsettle) s0 k
    return [expr {$s0 + $k * $C}]
}

# extra: added to the settle window (a driver holding a data pin recovers from a select edge's charge sharing more
# slowly than the output settles: at ss 100 C the latch driver's stored 1 on the LUT mux is 4 % of VDD off 1 ns after the edge,
# 0.7 % after 1.5 ns, 0.1 % after 2 ns; bench_arcs adds DRVSETTLE when drivers hold pins)
proc comb::wave {pt {extra 0}} {
    set s [dict get $pt slew]
    set f [expr {$s / 0.6}]
    set S [expr {[comb::settle [dict get $pt load]] + $extra}]
    set t1 [expr {0.5e-9 + $f / 2}]
    set a1 [expr {$t1 + $f / 2 + $S}]
    set t2 [expr {$a1 + 0.3e-9 + $f / 2}]
    set a2 [expr {$t2 + $f / 2 + $S}]
    set ev [list [list r $t1 [expr {$t1 - $f / 2 - 0.3e-9}] $a1] [list f $t2 [expr {$t2 - $f / 2 - 0.3e-9}] $a2]]
    return [list [sim::pwl_pts 0 [list [list $t1 $s] [list $t2 $s]]] $ev [expr {$a2 + 0.05e-9}]]
}

# measure lines of copy k, input node in, output O, event {tag t50 tb ta} with output edge oe
proc comb::event_meas {p k in O ev oe} {
    lassign $ev tag t tb ta
    set vdd [sim::vdd]
    set lo [expr {0.2 * $vdd}]; set mid [expr {0.5 * $vdd}]; set hi [expr {0.8 * $vdd}]
    set ie [expr {$tag eq "r" ? "rise" : "fall"}]
    set o [string tolower $O]_$k
    set n ${tag}_$k
    set x1 [expr {$oe eq "rise" ? $lo : $hi}]
    set x2 [expr {$oe eq "rise" ? $hi : $lo}]
    set d ""
    append d "meas tran e_$n integ i(vsup_$k) from=$tb to=$ta\necho RES $p/e/$n \$&e_$n\n"
    append d "meas tran b_$n find v($o) at=$tb\nmeas tran a_$n find v($o) at=$ta\n"
    append d "echo RES $p/b/$n \$&b_$n\necho RES $p/a/$n \$&a_$n\n"
    append d "meas tran d_$n trig v([string tolower $in]_$k) val=$mid $ie=1 td=$tb targ v($o) val=$mid $oe=1 td=$tb\n"
    append d "meas tran s_$n trig v($o) val=$x1 $oe=1 td=$tb targ v($o) val=$x2 $oe=1 td=$tb\n"
    append d "echo RES $p/d/$n \$&d_$n\necho RES $p/s/$n \$&s_$n\n"
    return $d
}

# the output's levels at an event window's ends: must be settled at the expected rails
proc comb::check_levels {r p n O want_b want_a} {
    set vdd [sim::vdd]
    set tol [expr {$sim::opt(settletol) * $vdd}]
    foreach w {b a} want [list $want_b $want_a] {
        set v [dict get $r $p/$w/$n]
        if {abs($v - $want * $vdd) > $tol} {
            error "sim: $p event $n: $O at $v V at the window [expr {$w eq "b" ? "start" : "end"}], want [expr {$want * $vdd}] (within [expr {100 * $sim::opt(settletol)}] % of VDD)"
        }
    }
}

# every held pin at its bit's rail (within DRVTOL of VDD) at the start of event n's window
proc comb::check_held {r p n env held} {
    set vdd [sim::vdd]
    foreach q $held {
        set v [dict get $r $p/h/$n/$q]
        set b [dict get $env $q]
        if {abs($v - $b * $vdd) > $sim::opt(drvtol) * $vdd} {
            error "sim: $p event $n: driven pin $q at $v V at the window start, its driver's bit is $b (not within [expr {100 * $sim::opt(drvtol)}] % of VDD)"
        }
    }
}

# ---- arcs: every arc set of the Liberty --------------------------------------------------------
proc comb::bench_arcs {{refonly 0}} {
    variable ins
    variable outs
    set sets [comb::arcsets]
    if {![dict size $sets]} { error "sim: the Liberty has no delay, transition or power table for [lindex [lib::children $sim::L cell] 0 1 0]" }
    # the function's unateness of every output in every input
    foreach O $outs {
        foreach R $ins {
            set ss [comb::arc_states $R $O ""]
            if {[llength $ss]} {
                sim::put sense/$R/$O [comb::sense $ss]
                sim::put sensestates/$R/$O [join [lmap s $ss { comb::bits [lindex $s 0] }] ,]
            }
        }
    }
    set nset 0
    dict for {arc recs} $sets {
        lassign $arc R O W
        if {$refonly && $nset > 0} break
        incr nset
        set wk [expr {$W eq "" ? "" : "/[string map {" " "" "\t" ""} $W]"}]
        set ss [comb::arc_states $R $O $W]
        if {![llength $ss]} { error "sim: arc $R->$O[expr {$W eq "" ? "" : " when $W"}]: no state of the other inputs makes $O depend on $R" }
        sim::put arcstates/$R/$O$wk [join [lmap s $ss { comb::bits [lindex $s 0] }] ,]
        if {$W ne ""} { sim::put sense/$R/$O$wk [comb::sense $ss] }
        set points [comb::points $recs $O $refonly table]
        set name arcs_[string map {/ _ ( "" ) "" ! n & a | o " " "" "\t" "" ^ x * a + o} $R$O$wk]
        set title "$R->$O[expr {$W eq "" ? "" : " when $W"}]"
        set res [comb::arc_sweep $name "$title, [llength $ss] state(s)" $R $O $ss $points]
        # the drive points (at the two loads around max_capacitance, for indep/figures.tcl's drive limit): only the
        # states whose rise_transition and fall_transition are the slowest at the table point of the largest load
        # (then slew): a large load's transition is the output stage's, and every state at every drive point cost
        # the 6-input LUT mux three quarters of its arc benches
        set dpoints [comb::points $recs $O $refonly drive]
        set dres {}
        set ds {}
        if {[llength $dpoints]} {
            set far 0
            for {set i 1} {$i < [llength $points]} {incr i} {
                set a [lindex $points $i]; set f [lindex $points $far]
                if {[dict get $a load] > [dict get $f load] || ([dict get $a load] == [dict get $f load] && [dict get $a slew] > [dict get $f slew])} { set far $i }
            }
            set pick {}
            foreach t {rise_transition fall_transition} {
                set best ""
                set k 0
                foreach fk [lindex $res $far] {
                    if {[dict exists $fk $t] && ($best eq "" || [dict get $fk $t] > [lindex $best 1])} { set best [list $k [dict get $fk $t]] }
                    incr k
                }
                if {$best ne ""} { lappend pick [lindex $best 0] }
            }
            set ds [lmap k [lsort -integer -unique $pick] { lindex $ss $k }]
            sim::put drivestates/$R/$O$wk [join [lmap x $ds { comb::bits [lindex $x 0] }] ,]
            set dres [comb::arc_sweep ${name}_drive "$title, drive points, [llength $ds] state(s)" $R $O $ds $dpoints]
        }
        set i 0
        foreach pt [concat $points $dpoints] perstate [concat $res $dres] {
            set fig {}
            set drive [expr {$i >= [llength $points]}]
            foreach fk $perstate s [expr {$drive ? $ds : $ss}] {
                dict for {t v} $fk {
                    # a drive point records the transitions (what it is simulated for) only
                    if {$drive && ![string match *_transition $t]} continue
                    if {![dict exists $fig $t] || $v > [dict get $fig $t]} { dict set fig $t $v }
                    # each state's figure at the reference point (compare.tcl's "min" column: the best
                    # state's figure in place of the worst)
                    if {$i == 0} { sim::put state/$R/$O/$t$wk/[comb::bits [lindex $s 0]] $v }
                }
            }
            dict for {t v} $fig {
                set base [expr {[string match *_power $t] ? "pow" : "arc"}]/$R/$O/$t$wk
                set kind [expr {[string match *_power $t] ? "power" : "delay"}]
                sim::put [pts::key $kind $base $pt] $v
                if {$i == 0} { sim::put $base $v }
            }
            incr i
        }
    }
}

# one ngspice process for the arc R -> O: a copy per state of ss (each {state-of-the-other-inputs sign}) at every
# point of points; returns per point the list, per state, of its figures {cell_<e> d <e>_transition s <e>_power E}
# for the output's two edges (each event's levels checked)
proc comb::arc_sweep {name title R O ss points} {
    variable outs
    set held [comb::held $R]
    set extra [expr {[llength $held] ? $sim::opt(drvsettle) : 0}]
    lassign [comb::wave [lindex $points 0] $extra] pw
    set srcs {}
    foreach s $ss {
        set src [dict create $R [sim::pwl $pw]]
        dict for {p v} [lindex $s 0] { dict set src $p [expr {$v * [sim::vdd]}] }
        lappend srcs $src
    }
    set net [comb::copies [llength $ss] $srcs $sim::opt(load) $held]
    set runs {}
    set i 0
    foreach pt $points {
        lassign [comb::wave $pt $extra] pw evs tend
        set C [dict get $pt load]
        set alters ""
        set meas ""
        set k 0
        foreach s $ss {
            append alters [sim::alter_pwl V[string toupper $R]_$k $pw]
            foreach OO $outs { append alters "alter CL${OO}_$k = [expr {max($C, 1e-21)}]\n" }
            set sg [lindex $s 1]
            foreach ev $evs {
                set oe [expr {([lindex $ev 0] eq "r") == ($sg > 0) ? "rise" : "fall"}]
                append meas [comb::event_meas p$i $k $R $O $ev $oe]
                # each held pin at the window's start
                foreach p $held {
                    set n h_[lindex $ev 0]_${k}_[string tolower $p]
                    append meas "meas tran $n find v([string tolower $p]_$k) at=[lindex $ev 2]\necho RES p$i/h/[lindex $ev 0]_$k/$p \$&$n\n"
                }
            }
            incr k
        }
        lappend runs [list p$i $alters [comb::tstep $pt] $tend $meas 1]
        incr i
    }
    set r [sim::sweep $name $title $net $runs]
    set vdd [sim::vdd]
    set out {}
    set i 0
    foreach pt $points {
        set C [dict get $pt load]
        set perstate {}
        set k 0
        foreach s $ss {
            set sg [lindex $s 1]
            set fk {}
            foreach tag {r f} {
                set oe [expr {($tag eq "r") == ($sg > 0) ? "rise" : "fall"}]
                set n ${tag}_$k
                comb::check_levels $r p$i $n $O [expr {$oe eq "rise" ? 0 : 1}] [expr {$oe eq "rise" ? 1 : 0}]
                comb::check_held $r p$i $n [lindex $s 0] $held
                set e [expr {-$vdd * [dict get $r p$i/e/$n] - $C * $vdd * $vdd / 2}]
                dict set fk cell_$oe [dict get $r p$i/d/$n]
                dict set fk ${oe}_transition [dict get $r p$i/s/$n]
                dict set fk ${oe}_power $e
            }
            lappend perstate $fk
            incr k
        }
        lappend out $perstate
        incr i
    }
    return $out
}

# ---- inputs: capacitance and input internal power ----------------------------------------------
proc comb::bench_inputs {} {
    variable ins
    set L $sim::L
    set vdd [sim::vdd]
    foreach P $ins {
        set quiet [comb::quiet_states $P]
        # the states P toggles in, each {env paired}: every state of the other inputs, kept to a three-state
        # cell's contract or not (the cell never fights itself; the capacitance is the worst over all); a pin
        # with a partner by contract toggles both with its partner moving inverted (paired, the contract: the
        # same 50 % point) and alone with the partner held at 0 and at 1. Levels and energies are read only in
        # the states that keep the contract (legal)
        set Q [expr {[dict exists $comb::partner $P] ? [dict get $comb::partner $P] : ""}]
        set cases {}
        if {$Q ne ""} {
            foreach env [comb::valid_vectors [comb::others $P]] { lappend cases [list $env 1] }
            foreach env [comb::vectors [concat [comb::others $P] $Q]] { lappend cases [list $env 0] }
        } else {
            foreach env [comb::vectors [comb::others $P]] { lappend cases [list $env 0] }
        }
        set qs [lmap c $cases { lindex $c 0 }]
        set ps {}
        foreach rec [pts::tables $L] {
            if {[dict get $rec kind] eq "inpower" && [string match "$P *" [dict get $rec name]]} {
                if {$sim::opt(points) eq "all"} {
                    set t [lib::table $L [dict get $rec group]]
                    foreach s [dict get $t idx1] { lappend ps [pts::fmt [expr {$s * [dict get [lib::units $L] time]}]] }
                } else {
                    foreach p [pts::points $L $rec] { lappend ps [dict get [lindex $p 2] slew] }
                }
            }
        }
        set slews [lsort -unique -real [concat [lmap s $sim::opt(capslews) { pts::fmt $s }] [pts::fmt $sim::opt(slew)] $ps]]
        set pt0 [dict create slew [lindex $slews 0] load $sim::opt(c0)]
        lassign [comb::wave $pt0] pw
        set srcs {}
        foreach c $cases {
            lassign $c env paired
            set src [dict create $P [sim::pwl $pw]]
            if {$paired} { dict set src $Q [sim::pwl [comb::inverted $pw]] }
            dict for {p v} $env { dict set src $p [expr {$v * $vdd}] }
            lappend srcs $src
        }
        set net [comb::copies [llength $qs] $srcs $sim::opt(c0)]
        set runs {}
        set i 0
        foreach s $slews {
            set pt [dict create slew $s load $sim::opt(c0)]
            lassign [comb::wave $pt] pw evs tend
            set f [expr {$s / 0.6}]
            set alters ""
            set meas ""
            for {set k 0} {$k < [llength $qs]} {incr k} {
                append alters [sim::alter_pwl V[string toupper $P]_$k $pw]
                if {[lindex $cases $k 1]} { append alters [sim::alter_pwl V[string toupper $Q]_$k [comb::inverted $pw]] }
                foreach ev $evs {
                    lassign $ev tag t tb ta
                    set n ${tag}_$k
                    set a [expr {$t - $f / 2 + 0.2 * $f}]
                    set b [expr {$t - $f / 2 + 0.8 * $f}]
                    append meas "meas tran c_$n integ i(V[string toupper $P]_$k) from=$a to=$b\necho RES p$i/c/$n \$&c_$n\n"
                    append meas "meas tran e_$n integ i(vsup_$k) from=$tb to=$ta\necho RES p$i/e/$n \$&e_$n\n"
                    foreach O $comb::outs {
                        append meas "meas tran a_${n}_$O find v([string tolower $O]_$k) at=$ta\necho RES p$i/a/$n/$O \$&a_${n}_$O\n"
                        append meas "meas tran b_${n}_$O find v([string tolower $O]_$k) at=$tb\necho RES p$i/b/$n/$O \$&b_${n}_$O\n"
                    }
                }
            }
            lappend runs [list p$i $alters [sim::tstep $s] $tend $meas 1]
            incr i
        }
        set r [sim::sweep inputs_$P "input $P: capacitance and energy, [llength $qs] state(s)" $net $runs]
        set i 0
        set cap {rise 0.0 fall 0.0}
        foreach s $slews {
            foreach tag {r f} e {rise fall} {
                set en 0.0
                for {set k 0} {$k < [llength $qs]} {incr k} {
                    set n ${tag}_$k
                    lassign [lindex $cases $k] env paired
                    set legal [expr {$Q eq "" ? [comb::valid $env] : $paired}]
                    set isq [expr {$legal && $env in $quiet}]
                    foreach O $comb::outs {
                        if {!$legal} continue
                        set b [dict get $r p$i/b/$n/$O]; set a [dict get $r p$i/a/$n/$O]
                        set want [comb::expect $O [dict merge $env [dict create $P [expr {$tag eq "r"}]]]]
                        if {$isq && abs($a - $b) > 0.1 * $vdd} { error "sim: input bench $P (slew $s, state [comb::label $env]) switched $O" }
                        # a floating output keeps its charge: no level to check
                        if {$want eq "z"} continue
                        if {abs($a - $want * $vdd) > $sim::opt(settletol) * $vdd} {
                            error "sim: input bench $P (slew $s, state [comb::label $env]): $O at $a V after the edge, want [expr {$want * $vdd}] V"
                        }
                    }
                    set c [expr {abs([dict get $r p$i/c/$n]) / (0.6 * $vdd)}]
                    sim::put cap/$P/$e/[comb::bits $env][expr {$paired ? "~$Q" : ""}]/$s $c
                    if {[pts::fmt $s] in [lmap x $sim::opt(capslews) { pts::fmt $x }]} {
                        dict set cap $e [expr {max([dict get $cap $e], $c)}]
                    }
                    if {$isq} { set en [expr {$en - $vdd * [dict get $r p$i/e/$n]}] }
                }
                set en [expr {[llength $quiet] ? $en / [llength $quiet] : 0.0}]
                foreach v {0 1} {
                    sim::put [pts::key inpower inpow/$P/$e/$v [dict create slew $s]] $en
                    if {$s == [pts::fmt $sim::opt(slew)]} { sim::put inpow/$P/$e/$v $en }
                }
            }
            incr i
        }
        dict for {e c} $cap { sim::put cap/$P/$e $c }
    }
}

# ---- leakage: every input vector, one operating point each ----------------------------------
# One copy whose input sources are altered between operating points (several copies in one
# operating point at gmin 1e-15 failed to converge: ngspice fell back to a transient op whose
# currents were 10-50 nA, against 0.2-1.5 pA for one copy). Tolerances -leakreltol / -leakabstol
# (1e-5, 1 fA: 25x below the leak tolerance's 0.05 pW at 1.95 V): with reltol 1e-6 a floating
# three-state output (a NAND/NOR-driven buffer at ff -40 C, data 1, disabled) did not converge at any abstol from 1e-18 to
# 1e-12 (a transient op, 90 nA); 1e-5 converges and moves the other vectors by under 0.3 %.
proc comb::bench_leak {} {
    variable ins
    set vdd [sim::vdd]
    lassign [sim::cfg] sec temp
    set vs [comb::valid_vectors $ins]
    set d "* leakage, every input vector ($sim::opt(corner))\n"
    append d [sim::models_line]
    append d ".include $sim::opt(netlist)\n.temp $temp\n.option gmin=1e-15 reltol=$sim::opt(leakreltol) abstol=$sim::opt(leakabstol)\n"
    append d "VGND vgnd 0 0\nVNB vnb 0 0\nVPWR vpwr 0 $vdd\nVPB vpb 0 $vdd\n"
    set l "X1"
    foreach p $sim::pins { append l " [string tolower $p]" }
    append d "$l $sim::opt(cell)\n"
    foreach p $ins { append d "VI_$p [string tolower $p] 0 0\n" }
    set srcs [concat VPWR VPB [lmap p $ins { string cat VI_ $p }]]
    append d ".control\n"
    foreach env $vs {
        set b [comb::bits $env]
        dict for {p v} $env { append d "alter VI_$p dc = [expr {$v * $vdd}]\n" }
        append d "op\n"
        foreach src $srcs { append d "echo RES i/$b/$src \$&i($src)\n" }
        foreach O $comb::outs { append d "echo RES v/$b/$O \$&v([string tolower $O])\n" }
        append d "destroy all\n"
    }
    append d "quit\n.endc\n.end\n"
    set r [sim::run leak $d]
    foreach env $vs {
        set b [comb::bits $env]
        foreach O $comb::outs {
            set v [dict get $r v/$b/$O]
            set want [comb::expect $O $env]
            # a floating output: its operating point is set by leakage alone (indep/tristate.tcl checks that it floats)
            if {$want eq "z"} continue
            if {abs($v - $want * $vdd) > 0.1 * $vdd} { error "sim: leakage vector [comb::label $env]: $O at $v V, the function gives $want" }
        }
        set tot 0.0
        foreach src $srcs {
            set v [expr {$src in {VPWR VPB} ? $vdd : [dict get $env [string range $src 3 end]] * $vdd}]
            set x [expr {-$v * [dict get $r i/$b/$src]}]
            sim::put leak/$b/$src $x
            set tot [expr {$tot + $x}]
        }
        sim::put leak/$b/total $tot
    }
    set log [file join $sim::opt(dir) leak.log]
    if {[file exists $log]} {
        set f [open $log]; set t [read $f]; close $f
        if {[string match "*stepping failed*" $t] || [string match "*Transient op*" $t]} {
            error "sim: leakage: an operating point did not converge directly (see $log)"
        }
    }
    sim::put info/inputs [join $ins ,]
    # the input vectors simulated (every one, or those keeping a three-state cell's contract), in leak's order
    sim::put info/vectors [join [lmap env $vs { comb::bits $env }] ,]
    # the description's truth table of every output (indep/compare_comb.tcl checks the Liberty's function)
    foreach O $comb::outs {
        sim::put truth/$O [join [lmap env $vs { comb::f $O [comb::full $env] }] ""]
    }
}

# the flattened models against the kit's combined .lib: the first arc set at the reference point
proc comb::guard {} {
    set keep $sim::results
    set models $sim::opt(models)
    set dir $sim::opt(dir)
    set sim::opt(models) $sim::opt(guard)
    set sim::opt(dir) [file join $dir guard]
    comb::bench_arcs 1
    set g $sim::results
    set sim::results $keep
    set sim::opt(models) $models
    set sim::opt(dir) $dir
    dict for {k v} $g {
        if {[regexp {^arc/([^@]*/cell_(rise|fall)[^@]*)$} $k -> b]} {
            sim::put guard/$b [expr {([dict get $keep $k] - $v) / $v}]
        }
    }
    sim::put info/guard $sim::opt(guard)
}
