# indep/tristate.tcl: the independent benches of a three-state cell (class three_state), sourced by
# indep/sim.tcl, which dispatches here on the description's class. No code of char/. What a
# three-state cell shares with a combinational one runs on indep/comb.tcl's benches with the roles
# set here (comb::tsfuncs, comb::partner, comb::skip); the enable arcs, the off-state output and the
# check that the output floats exactly where its three_state condition holds are here.
#
# Roles, from the description (cells/<cell>/cell.tcl, read by indep/desc.tcl):
#   data inputs   the pins the output functions name (e.g. A of a buffer);
#   enable inputs the pins the three_state conditions name (TE);
#   complements   inputs with the pin key `complement P` (TE_B of TE), or, in a description without the key,
#                 an input named by no function and no condition while exactly one enable input exists;
#                 a complement moves with its pin, inverted, both ramps with the same 50 % point (the
#                 contract: one configuration bit's Q and Q_N). A state is legal when every complement is
#                 the opposite of its pin.
# Benches (-only "arcs inputs leak", all at a Liberty corner; a covered corner runs none):
#   arcs     the data arcs: comb::bench_arcs over the legal enabled states (the Liberty's groups of the
#            data pins); then the enable arcs: every timing group of type three_state_enable or
#            three_state_disable of an output O, related pin R (an enable input or a complement):
#            R's enabling level lv (O leaves high impedance when R goes to lv), the data states giving O = 1
#            and O = 0 (legal, R at lv), and per point (the reference point, the sampled points of the
#            group's tables, the drive points around max_capacitance):
#              enable (the Liberty notes' criterion, implemented here anew): O starts at the rail opposite
#                to the level it is enabled into, floating on its load (.ic: the cell disabled, the data
#                at the target state from the start), R (and its partner) ramp to lv at the table slew; delay R 50 % -> O 50 %, transition 20-80 %;
#                cell_rise / rise_transition: O enabled into 1 (Z->1), cell_fall / fall_transition into 0;
#                then R ramps back (the disable event on the load: its energy only);
#              disable: O driven at its rail, pulled to the opposite rail through R_PULL (100 kOhm, its
#                own source) with the fixed load C_DIS (0.5 fF) on O, R (and its partner) ramp to !lv at
#                the table slew; delay from R's 50 % until O has moved DIS_FRAC (10 %) of VDD from its
#                level just before the edge (the pull holds it a little off the rail: 77 mV at tt);
#                cell_rise: 0->Z, cell_fall: 1->Z (Liberty's convention); load-independent (every
#                load of a table gets the figure of its slew); rise/fall_transition 0 (no output edge);
#            the worst figure over the data states; timing_sense: the active edge of R (OpenSTA's reading:
#            positive_unate = R rising enables / disables).
#            Energies of each event, E(VPWR) over its window (no C V^2/2 taken off: compare.tcl does, per the
#            Liberty's convention), each data state: en/R/O/<enable|disable>/<level of O>[@slew@load].
#   inputs   comb::bench_inputs: each input toggled in every state of the others (a complement paired with
#            its pin and alone), the capacitance the worst over them; energies from legal quiet edges only.
#   leak     comb::bench_leak over the legal input vectors; then the float check: per legal vector, an
#            operating point with O held by a divider to VDD/2 (two 200 kOhm resistors: Thevenin
#            R_FLOAT = 100 kOhm): O floats when it sits within FLOAT_BAND (0.1 VDD) of VDD/2, driven
#            when within FLOAT_BAND of a rail, else the run stops (floats/O: 1/0 per vector in
#            info/vectors order); and the off-state capacitance: with the cell disabled (every legal
#            disabled state, every data state) O driven by a ramp at each slew of CAPSLEWS, the charge
#            between 20 % and 80 % of the ramp / (0.6 VDD), worst over states and slews (cap/O/rise,
#            cap/O/fall).
# Keys (besides comb's): arc/R/O/<table>/three_state_<enable|disable>[@slew@load],
#   sense/R/O/three_state_<enable|disable>, enstates/R/O (data states simulated), en/..., floats/O,
#   cap/O/<edge>[/<bits>/<slew>], info/class three_state, info/enable/R (R's enabling level).

namespace eval tri {
    # the disable criterion of the Liberty notes (facts carried over; implemented here anew)
    variable R_PULL 100e3
    variable C_DIS 0.5e-15
    variable DIS_FRAC 0.1
    # the float check: divider Thevenin resistance and the band around VDD/2 read as floating
    variable R_FLOAT 100e3
    variable FLOAT_BAND 0.1
    variable enables {}
    variable data {}
}

proc tri::init {D} {
    comb::init $D
    variable enables
    variable data
    set ins $comb::ins
    set comb::tsfuncs {}
    set named {}
    foreach O $comb::outs {
        set a [dict get $D pins $O]
        lappend named {*}[lexpr::vars [dict get $comb::funcs $O]]
        if {![dict exists $a three_state]} continue
        set t [lexpr::parse [dict get $a three_state]]
        dict set comb::tsfuncs $O $t
        lappend enables {*}[lexpr::vars $t]
    }
    if {![dict size $comb::tsfuncs]} { error "sim: [dict get $D name] is class three_state but no output has a three_state condition" }
    set enables [lsort -unique $enables]
    set data [lsort -unique $named]
    foreach p $enables { if {$p in $data} { error "sim: [dict get $D name]: $p is named by a function and a three_state condition" } }
    set comb::partner {}
    foreach p $ins {
        set a [dict get $D pins $p]
        if {[dict exists $a complement]} {
            set q [dict get $a complement]
        } elseif {$p ni $data && $p ni $enables} {
            if {[llength $enables] != 1} { error "sim: [dict get $D name]: input $p is named by no function or condition and there is not exactly one enable input to be its complement" }
            set q [lindex $enables 0]
        } else continue
        if {$q ni $enables} { error "sim: [dict get $D name]: $p is the complement of $q, which no three_state condition names" }
        dict set comb::partner $p $q
        dict set comb::partner $q $p
    }
    set comb::skip [dict keys $comb::partner]
    foreach p $enables { if {$p ni $comb::skip} { lappend comb::skip $p } }
}

# R's enabling level for output O: the level of R (its partner the opposite) at which O is driven for
# some legal data state, and floats at the other
proc tri::enabling {R O} {
    variable data
    foreach env [comb::valid_vectors $data] {
        set e1 [comb::expect $O [dict merge $env [dict create $R 1]]]
        set e0 [comb::expect $O [dict merge $env [dict create $R 0]]]
        if {$e1 ne "z" && $e0 eq "z"} { return 1 }
        if {$e0 ne "z" && $e1 eq "z"} { return 0 }
    }
    error "sim: $R does not enable $O in any state (its three_state condition: enable arcs from $R cannot be simulated)"
}

# data states (dicts over the data inputs) under which O is driven to level v with R at lv
proc tri::data_states {R O lv v} {
    variable data
    set out {}
    foreach env [comb::valid_vectors $data] {
        if {[comb::expect $O [dict merge $env [dict create $R $lv]]] eq $v} { lappend out $env }
    }
    return $out
}

# PWL points of R for the enable copies: lv at 0, !lv at TD (FAST), lv at T50 (slew s), !lv at T2 (slew s)
proc tri::pts_of {lv edges} {
    return [sim::pwl_pts $lv $edges]
}

# the enable arc sets of the Liberty: dict "R O" -> records (delay/transition of three-state groups)
proc tri::ensets {} {
    set out {}
    foreach rec [pts::tables $sim::L] {
        if {[dict get $rec kind] ni {delay transition}} continue
        if {![dict exists $rec ttype] || [dict get $rec ttype] ni {three_state_enable three_state_disable}} continue
        dict lappend out [list [dict get $rec rel] [dict get $rec out]] $rec
    }
    return $out
}

# the internal_power tables of related pin R on output O: list of {rise_power|fall_power when key-suffix}
proc tri::powrecs {R O} {
    set out {}
    foreach rec [pts::tables $sim::L] {
        if {[dict get $rec kind] ne "power" || [dict get $rec rel] ne $R || [dict get $rec out] ne $O} continue
        set t [lindex [dict get $rec sel] end]
        set W [dict get $rec when]
        lappend out [list $t $W [expr {$W eq "" ? "" : "/[string map {" " "" "\t" ""} $W]"}]]
    }
    return $out
}

proc tri::bench_arcs {} {
    comb::bench_arcs
    tri::bench_enable
}

# timing of one enable copy at point pt: {R-pwl events tend}: the cell disabled from 0 (O held at the
# opposite rail by .ic, then floating on its load), enabled at slew s (event en), disabled at slew s
# (event dis)
proc tri::en_wave {pt lv} {
    set s [dict get $pt slew]
    set f [expr {$s / 0.6}]
    set S [comb::settle [dict get $pt load]]
    set t1 [expr {0.5e-9 + $f / 2}]
    set a1 [expr {$t1 + $f / 2 + $S}]
    set t2 [expr {$a1 + 0.3e-9 + $f / 2}]
    set a2 [expr {$t2 + $f / 2 + $S}]
    set r [sim::pwl_pts [expr {!$lv}] [list [list $t1 $s] [list $t2 $s]]]
    set ev [list [list en $t1 [expr {$t1 - $f / 2 - 0.3e-9}] $a1] [list dis $t2 [expr {$t2 - $f / 2 - 0.3e-9}] $a2]]
    return [list $r $ev [expr {$a2 + 0.05e-9}]]
}

# timing of one disable copy: R from lv to !lv at slew s at T1; window until O has moved (R_PULL x C_DIS
# plus the pin's own C: a few ns)
proc tri::dis_wave {pt lv} {
    set s [dict get $pt slew]
    set f [expr {$s / 0.6}]
    set t1 [expr {0.5e-9 + $f / 2}]
    set a1 [expr {$t1 + $f / 2 + 5e-9}]
    return [list [sim::pwl_pts $lv [list [list $t1 $s]]] $t1 [expr {$t1 - $f / 2 - 0.3e-9}] $a1]
}

# one cell copy with suffix s (nodes <pin>_s, own VPWR source vsup_s, sources V<PIN>_s from dict src, load
# C on every output)
proc tri::copy {s src C} {
    set vdd [sim::vdd]
    set l "X$s"
    foreach p $sim::pins {
        switch $p {
            VPWR { append l " vpwr_$s" }
            VGND { append l " vgnd" }
            VPB { append l " vpb" }
            VNB { append l " vnb" }
            default { append l " [string tolower $p]_$s" }
        }
    }
    set net "$l $sim::opt(cell)\nVSUP_$s vpwr_$s 0 $vdd\n"
    dict for {p v} $src { append net "V[string toupper $p]_$s [string tolower $p]_$s 0 $v\n" }
    foreach O $comb::outs { append net "CL${O}_$s [string tolower $O]_$s 0 [expr {max($C, 1e-21)}]\n" }
    return $net
}

proc tri::bench_enable {} {
    variable R_PULL
    variable C_DIS
    variable DIS_FRAC
    set vdd [sim::vdd]
    set mid [expr {0.5 * $vdd}]; set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]
    dict for {arc recs} [tri::ensets] {
        lassign $arc R O
        set Q [expr {[dict exists $comb::partner $R] ? [dict get $comb::partner $R] : ""}]
        set lv [tri::enabling $R $O]
        sim::put info/enable/$R $lv
        set esense [expr {$lv ? "positive_unate" : "negative_unate"}]
        set dsense [expr {$lv ? "negative_unate" : "positive_unate"}]
        sim::put sense/$R/$O/three_state_enable $esense
        sim::put sense/$R/$O/three_state_disable $dsense
        # copies: each {v from-state to-state} (enabled into v from the opposite rail)
        set copies {}
        foreach v {1 0} {
            set to [tri::data_states $R $O $lv $v]
            set from [lindex [tri::data_states $R $O $lv [expr {!$v}]] 0]
            if {![llength $to] || $from eq ""} { error "sim: $R->$O: no data state drives $O to $v and to [expr {!$v}]" }
            foreach st $to { lappend copies [list $v $from $st] }
        }
        sim::put info/datapins [join $tri::data ,]
        sim::put enstates/$R/$O [join [lmap c $copies { string cat [lindex $c 0] : [comb::bits [lindex $c 2]] }] ,]
        set points [comb::points $recs $O]
        set ie [expr {$lv ? "rise" : "fall"}]
        set de [expr {$lv ? "fall" : "rise"}]
        # --- enable copies: the load of the point on O
        lassign [tri::en_wave [lindex $points 0] $lv] rp
        set srcs {}
        set ic {}
        set k 0
        foreach c $copies {
            lassign $c v from to
            set src [dict create $R [sim::pwl $rp]]
            if {$Q ne ""} { dict set src $Q [sim::pwl [comb::inverted $rp]] }
            dict for {p x} $to { dict set src $p [expr {$x * $vdd}] }
            lappend srcs $src
            lappend ic "v([string tolower $O]_$k)=[expr {!$v * $vdd}]"
            incr k
        }
        set net [comb::copies [llength $copies] $srcs $sim::opt(load)]
        append net ".ic [join $ic]\n"
        set runs {}
        set i 0
        foreach pt $points {
            lassign [tri::en_wave $pt $lv] rp evs tend
            set C [dict get $pt load]
            set alters ""
            set meas ""
            set k 0
            foreach c $copies {
                lassign $c v
                append alters [sim::alter_pwl V[string toupper $R]_$k $rp]
                if {$Q ne ""} { append alters [sim::alter_pwl V[string toupper $Q]_$k [comb::inverted $rp]] }
                foreach OO $comb::outs { append alters "alter CL${OO}_$k = [expr {max($C, 1e-21)}]\n" }
                set o [string tolower $O]_$k
                set rn [string tolower $R]_$k
                set oe [expr {$v ? "rise" : "fall"}]
                set x1 [expr {$v ? $lo : $hi}]; set x2 [expr {$v ? $hi : $lo}]
                lassign [lindex $evs 0] tag t tb ta
                append meas "meas tran d_en_$k trig v($rn) val=$mid $ie=1 td=$tb targ v($o) val=$mid $oe=1 td=$tb\n"
                append meas "meas tran s_en_$k trig v($o) val=$x1 $oe=1 td=$tb targ v($o) val=$x2 $oe=1 td=$tb\n"
                foreach ev $evs {
                    lassign $ev tag t tb ta
                    append meas "meas tran e_${tag}_$k integ i(vsup_$k) from=$tb to=$ta\necho RES p$i/e/${tag}_$k \$&e_${tag}_$k\n"
                    append meas "meas tran b_${tag}_$k find v($o) at=$tb\necho RES p$i/b/${tag}_$k \$&b_${tag}_$k\n"
                    append meas "meas tran a_${tag}_$k find v($o) at=$ta\necho RES p$i/a/${tag}_$k \$&a_${tag}_$k\n"
                }
                append meas "echo RES p$i/d/en_$k \$&d_en_$k\necho RES p$i/s/en_$k \$&s_en_$k\n"
                incr k
            }
            lappend runs [list p$i $alters [comb::tstep $pt] $tend $meas 1]
            incr i
        }
        set r [sim::sweep enable_$R$O "$R->$O three_state_enable, [llength $copies] state(s)" $net $runs]
        # --- disable copies: O pulled to the opposite rail through R_PULL, load C_DIS
        set dnet ""
        set k 0
        lassign [tri::dis_wave [lindex $points 0] $lv] dp
        foreach c $copies {
            lassign $c v from to
            set src [dict create $R [sim::pwl $dp]]
            if {$Q ne ""} { dict set src $Q [sim::pwl [comb::inverted $dp]] }
            dict for {p x} $to { dict set src $p [expr {$x * $vdd}] }
            append dnet [tri::copy d$k $src $C_DIS]
            append dnet "VPULL_d$k pull_d$k 0 [expr {$v ? 0 : $vdd}]\nRPULL_d$k [string tolower $O]_d$k pull_d$k $R_PULL\n"
            incr k
        }
        set druns {}
        set i 0
        foreach pt $points {
            lassign [tri::dis_wave $pt $lv] dp t1 tb ta
            set alters ""
            set meas ""
            set k 0
            foreach c $copies {
                lassign $c v
                append alters [sim::alter_pwl V[string toupper $R]_d$k $dp]
                if {$Q ne ""} { append alters [sim::alter_pwl V[string toupper $Q]_d$k [comb::inverted $dp]] }
                set o [string tolower $O]_d$k
                set rn [string tolower $R]_d$k
                # O leaves its level before the edge (driven against the pull: a little off the rail v) by
                # DIS_FRAC x VDD toward the opposite rail
                set dx [expr {$v ? -$DIS_FRAC * $vdd : $DIS_FRAC * $vdd}]
                set oe [expr {$v ? "fall" : "rise"}]
                append meas "meas tran db_$k find v($o) at=$tb\nlet dx_$k = db_$k + $dx\n"
                append meas "meas tran dd_$k trig v($rn) val=$mid $de=1 td=$tb targ v($o) val=\$&dx_$k $oe=1 td=$tb\n"
                append meas "echo RES p$i/dd/$k \$&dd_$k\necho RES p$i/db/$k \$&db_$k\n"
                incr k
            }
            lappend druns [list p$i $alters [comb::tstep [dict create slew [dict get $pt slew] load $C_DIS]] $ta $meas 1]
            incr i
        }
        set rd [sim::sweep disable_$R$O "$R->$O three_state_disable (pull $R_PULL Ohm, [expr {$C_DIS / 1e-15}] fF), [llength $copies] state(s)" "$dnet" $druns]
        # --- figures: worst over the copies of each level
        set i 0
        foreach pt $points {
            set C [dict get $pt load]
            set fig {}
            set k 0
            foreach c $copies {
                lassign $c v from to
                # enable: O from the opposite rail to v; then the disable on the load leaves it at v
                comb::check_levels $r p$i en_$k $O [expr {!$v}] $v
                set tb [dict get $r p$i/b/dis_$k]
                if {abs($tb - $v * $vdd) > $sim::opt(settletol) * $vdd} { error "sim: $R->$O point $pt: $O at $tb V before the disable, want [expr {$v * $vdd}]" }
                set oe [expr {$v ? "rise" : "fall"}]
                foreach {t x} [list cell_$oe [dict get $r p$i/d/en_$k] ${oe}_transition [dict get $r p$i/s/en_$k]] {
                    if {![dict exists $fig $t/three_state_enable] || $x > [dict get $fig $t/three_state_enable]} { dict set fig $t/three_state_enable $x }
                }
                # disable: 0->Z is cell_rise, 1->Z cell_fall
                set db [dict get $rd p$i/db/$k]
                # driven against R_PULL, O sits a little off its rail (tt: 4 % of VDD): it must start on the rail's
                # side of the criterion's level
                if {abs($db - $v * $vdd) >= $DIS_FRAC * $vdd} { error "sim: $R->$O disable point $pt: $O at $db V before the disable, past the criterion's [expr {$DIS_FRAC * 100}] % of VDD (the pull too strong)" }
                if {$i == 0} { sim::put dstart/$R/$O/$v $db }
                set dt [expr {$v ? "cell_fall" : "cell_rise"}]
                set x [dict get $rd p$i/dd/$k]
                if {![dict exists $fig $dt/three_state_disable] || $x > [dict get $fig $dt/three_state_disable]} { dict set fig $dt/three_state_disable $x }
                foreach ev {en dis} w {enable disable} {
                    sim::put [pts::key power en/$R/$O/$w/$v/[comb::bits $to] $pt] [expr {-$vdd * [dict get $r p$i/e/${ev}_$k]}]
                    if {$i == 0} { sim::put en/$R/$O/$w/$v/[comb::bits $to] [expr {-$vdd * [dict get $r p$i/e/${ev}_$k]}] }
                }
                incr k
            }
            # internal power of R's groups on O (the Liberty notes: each event's energy shared equally by the pins
            # that switch together): per group (when W over the data pins), rise_power = the events whose O
            # edge is a rise in OpenSTA's reading (Z->1 enable, 0->Z disable), fall_power the others (Z->0,
            # 1->Z); enable into 1 less C V^2/2; worst over W's data states
            set share [expr {$Q eq "" ? 1 : 2}]
            foreach prec [tri::powrecs $R $O] {
                lassign $prec t W wk
                set best ""
                set k 0
                foreach c $copies {
                    lassign $c v from to
                    if {$W ne "" && [lexpr::value $W $to] ne "1"} { incr k; continue }
                    set ee [expr {-$vdd * [dict get $r p$i/e/en_$k]}]
                    if {$v} { set ee [expr {$ee - $C * $vdd * $vdd / 2}] }
                    set ed [expr {-$vdd * [dict get $r p$i/e/dis_$k]}]
                    # rise: enable into 1 or disable from 0
                    set x [expr {($t eq "rise_power") == ($v == 1) ? $ee : $ed}]
                    set x [expr {$x / $share}]
                    if {$best eq "" || $x > $best} { set best $x }
                    incr k
                }
                if {$best eq ""} { error "sim: internal_power $R->$O when $W selects no data state" }
                sim::put [pts::key power pow/$R/$O/$t$wk $pt] $best
                if {$i == 0} { sim::put pow/$R/$O/$t$wk $best }
            }
            dict set fig rise_transition/three_state_disable 0.0
            dict set fig fall_transition/three_state_disable 0.0
            dict for {t x} $fig {
                sim::put [pts::key delay arc/$R/$O/$t $pt] $x
                if {$i == 0} { sim::put arc/$R/$O/$t $x }
            }
            incr i
        }
    }
}

proc tri::bench_inputs {} {
    comb::bench_inputs
}

proc tri::bench_leak {} {
    comb::bench_leak
    tri::bench_float
    tri::bench_offcap
}

# per legal input vector, an operating point with every three-state output held by the divider: does it
# float where its condition holds?
proc tri::bench_float {} {
    variable R_FLOAT
    variable FLOAT_BAND
    set vdd [sim::vdd]
    lassign [sim::cfg] sec temp
    set vs [comb::valid_vectors $comb::ins]
    set d "* three-state outputs held by a divider to VDD/2 ($sim::opt(corner))\n"
    append d [sim::models_line]
    append d ".include $sim::opt(netlist)\n.temp $temp\n.option gmin=1e-15 reltol=1e-6 abstol=1e-18\n"
    append d "VGND vgnd 0 0\nVNB vnb 0 0\nVPWR vpwr 0 $vdd\nVPB vpb 0 $vdd\n"
    set l "X1"
    foreach p $sim::pins { append l " [string tolower $p]" }
    append d "$l $sim::opt(cell)\n"
    foreach p $comb::ins { append d "VI_$p [string tolower $p] 0 0\n" }
    dict for {O t} $comb::tsfuncs {
        set o [string tolower $O]
        append d "RFU_$O $o vpwr [expr {2 * $R_FLOAT}]\nRFD_$O $o 0 [expr {2 * $R_FLOAT}]\n"
    }
    append d ".control\n"
    foreach env $vs {
        set b [comb::bits $env]
        dict for {p v} $env { append d "alter VI_$p dc = [expr {$v * $vdd}]\n" }
        append d "op\n"
        dict for {O t} $comb::tsfuncs { append d "echo RES v/$b/$O \$&v([string tolower $O])\n" }
        append d "destroy all\n"
    }
    append d "quit\n.endc\n.end\n"
    set r [sim::run float $d]
    dict for {O t} $comb::tsfuncs {
        set bits {}
        foreach env $vs {
            set v [dict get $r v/[comb::bits $env]/$O]
            if {abs($v - $vdd / 2) <= $FLOAT_BAND * $vdd} {
                lappend bits 1
            } elseif {min($v, $vdd - $v) <= $FLOAT_BAND * $vdd} {
                lappend bits 0
            } else {
                error "sim: float check, vector [comb::label $env]: $O at $v V, neither near VDD/2 nor near a rail"
            }
        }
        sim::put floats/$O [join $bits ""]
    }
}

# off-state capacitance of each three-state output: the cell disabled, O driven by a ramp
proc tri::bench_offcap {} {
    set vdd [sim::vdd]
    dict for {O t} $comb::tsfuncs {
        set states [lmap env [comb::valid_vectors $comb::ins] { if {[comb::expect $O $env] eq "z"} { set env } else continue }]
        if {![llength $states]} { error "sim: no legal state disables $O" }
        set slews [lsort -unique -real [lmap s $sim::opt(capslews) { pts::fmt $s }]]
        set net ""
        set k 0
        set pt0 [dict create slew [lindex $slews 0] load $sim::opt(c0)]
        lassign [comb::wave $pt0] pw
        foreach env $states {
            set l "XZ$k"
            foreach p $sim::pins {
                switch $p {
                    VPWR { append l " vpwr_z$k" }
                    VGND { append l " vgnd" }
                    VPB { append l " vpb" }
                    VNB { append l " vnb" }
                    default { append l " [string tolower $p]_z$k" }
                }
            }
            append net "$l $sim::opt(cell)\nVSUP_z$k vpwr_z$k 0 $vdd\n"
            dict for {p v} $env { append net "V[string toupper $p]_z$k [string tolower $p]_z$k 0 [expr {$v * $vdd}]\n" }
            append net "VO_z$k [string tolower $O]_z$k 0 [sim::pwl $pw]\n"
            incr k
        }
        set runs {}
        set i 0
        foreach s $slews {
            lassign [comb::wave [dict create slew $s load $sim::opt(c0)]] pw evs tend
            set f [expr {$s / 0.6}]
            set alters ""
            set meas ""
            for {set k 0} {$k < [llength $states]} {incr k} {
                append alters [sim::alter_pwl VO_z$k $pw]
                foreach ev $evs {
                    lassign $ev tag tt
                    set a [expr {$tt - $f / 2 + 0.2 * $f}]
                    set b [expr {$tt - $f / 2 + 0.8 * $f}]
                    append meas "meas tran c_${tag}_$k integ i(VO_z$k) from=$a to=$b\necho RES p$i/c/${tag}_$k \$&c_${tag}_$k\n"
                }
            }
            lappend runs [list p$i $alters [sim::tstep $s] $tend $meas 1]
            incr i
        }
        set r [sim::sweep offcap_$O "$O off-state capacitance, [llength $states] state(s)" $net $runs]
        set cap {rise 0.0 fall 0.0}
        set i 0
        foreach s $slews {
            for {set k 0} {$k < [llength $states]} {incr k} {
                foreach tag {r f} e {rise fall} {
                    set c [expr {abs([dict get $r p$i/c/${tag}_$k]) / (0.6 * $vdd)}]
                    sim::put cap/$O/$e/[comb::bits [lindex $states $k]]/$s $c
                    dict set cap $e [expr {max([dict get $cap $e], $c)}]
                }
            }
            incr i
        }
        dict for {e c} $cap { sim::put cap/$O/$e $c }
    }
}

proc tri::guard {} { comb::guard }
proc tri::maxcap {} { comb::maxcap }
