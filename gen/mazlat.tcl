# Mazlat generator: procedures run inside Magic (sky130A tech) that draw an hs-style cell.
# Devices come from Magic's sky130 generators (magic::gencell); these procs draw the rest:
# rails, wells, implants, wiring and pins. Units: microns, snapped to the 5 nm grid.
source [file join [file dirname [info script]] rules.tcl]

namespace eval mz {
    variable devices {}

    proc um {v} { return [format %.3fum [expr {round($v * 200.0) / 200.0}]] }

    # Paint one rectangle of a Magic layer.
    proc rect {layer x1 y1 x2 y2} {
        box [um $x1] [um $y1] [um $x2] [um $y2]
        paint $layer
    }

    # One device from the kit generator, centred at (cx, cy). kind: nfet | pfet_hvt.
    # Magic places the generated cell with its lower-left at the box; the device is symmetric
    # about its own centre, so the centre is the lower-left plus half its bounding box.
    proc device {name kind w cx cy} {
        variable devices
        switch -- $kind {
            nfet     { set gen sky130::sky130_fd_pr__nfet_01v8;     set gt scnfet }
            pfet_hvt { set gen sky130::sky130_fd_pr__pfet_01v8_hvt; set gt scpfethvt }
            default  { error "mz::device: unknown kind $kind" }
        }
        set l 0.15
        box [um 0] [um 0] [um 0] [um 0]
        magic::gencell $gen $name w $w l $l m 1 nf 1 guard 0 gate_type $gt wmin 0.36 \
            topc 0 botc 0 viasrc 0 viadrn 0 viagate 0
        select cell $name
        lassign [box values] x1 y1 x2 y2
        set hw [expr {($x2 - $x1) * 0.005 / 2.0}]
        set hh [expr {($y2 - $y1) * 0.005 / 2.0}]
        move to [um [expr {$cx - $hw}]] [um [expr {$cy - $hh}]]
        select clear
        lappend devices [list $name $kind $w $cx $cy]
    }

    # Cell boundary and the properties Magic needs for LEF and abutment.
    proc boundary {w} {
        variable row
        set h $row(height)
        property FIXED_BBOX 0 0 [expr {round($w * 200)}] [expr {round($h * 200)}]
        property LEFclass CORE
        property LEFsite unit
        property LEFsymmetry "X Y"
    }

    # met1 and li1 power rails with mcons on the hs grid.
    proc rails {w} {
        variable row
        set h $row(height)
        foreach yc [list 0.0 $h] {
            rect metal1 0 [expr {$yc - $row(rail_met1_hw)}] $w [expr {$yc + $row(rail_met1_hw)}]
            rect locali 0 [expr {$yc - $row(rail_li1_hw)}] $w [expr {$yc + $row(rail_li1_hw)}]
            for {set x $row(mcon_x0)} {$x + 0.17 <= $w} {set x [expr {$x + $row(site_w)}]} {
                rect viali $x [expr {$yc - 0.085}] [expr {$x + 0.17}] [expr {$yc + 0.085}]
            }
        }
    }

    # nwell over the top half, extended past the cell sides as in the hs cells; pwell marker
    # (not a mask) under the bottom half so the body of the nfets is a node of its own (VNB).
    proc well_edges {w} {
        variable row
        rect nwell [expr {-$row(nwell_ext_x)}] $row(nwell_y) [expr {$w + $row(nwell_ext_x)}] $row(nwell_top)
        rect pwell 0 0 $w $row(nwell_y)
    }

    # Implants edge to edge (nsdm below the nwell edge, psdm above) as the hs cells draw them;
    # hvtp over the pfets, where psdm is.
    proc implant_edges {w} {
        variable row
        property MASKHINTS_NSDM 0 [expr {round($row(nsdm_bot)*200)}] [expr {round($w*200)}] [expr {round($row(nwell_y)*200)}]
        property MASKHINTS_PSDM 0 [expr {round($row(nwell_y)*200)}] [expr {round($w*200)}] [expr {round($row(nwell_top)*200)}]
        # hvtp goes past the top edge as psdm does: two cells in rows sharing VPWR whose hvtp
        # corners meet on the site grid then overlap instead of touching at a point (hvtp.1)
        property MASKHINTS_HVTP 0 [expr {round($row(nwell_y)*200)}] [expr {round($w*200)}] [expr {round($row(nwell_top)*200)}]
    }

    # Smallest x of a poly contact's centre so that the npc Magic grows round it stays a full
    # npc.2 inside the cell's left edge (phys/edgerule.py: the hs cells carry npc up to their
    # edges, so npc that does not reach the edge must stay npc.2 inside it).
    proc npc_clear_x {} {
        variable rule
        variable gen
        return [expr {$rule(npc.2) + $gen(npc_past_licon) + $rule(licon.1) / 2.0}]
    }

    # A labelled port on a shape that is already drawn. dir: input|output|inout; use: signal|power|ground.
    proc pin {name layer x1 y1 x2 y2 index dir use} {
        box [um $x1] [um $y1] [um $x2] [um $y2]
        label $name c $layer
        port make $index
        port class $dir
        port use $use
    }

    # An li1 pin: draws the li1 shape and makes it a port; use signal, or clock for a latch enable
    # (LEF USE CLOCK, as the Liberty's clock : true and the kit latches' GATE).
    proc li1_pin {name x1 y1 x2 y2 index dir {use signal}} {
        rect locali $x1 $y1 $x2 $y2
        pin $name locali $x1 $y1 $x2 $y2 $index $dir $use
    }

    # Poly contact (licon on poly) with its poly pad; enclosures given per side (l b r t).
    proc poly_contact {cx cy {enc {0.05 0.05 0.05 0.05}}} {
        variable rule
        set h [expr {$rule(licon.1) / 2.0}]
        lassign $enc el eb er et
        rect poly [expr {$cx - $h - $el}] [expr {$cy - $h - $eb}] [expr {$cx + $h + $er}] [expr {$cy + $h + $et}]
        rect polycont [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    }

    # Power pins: met1 rails (VGND, VPWR), and the body pins VNB on pwell, VPB on nwell.
    proc power_pins {w idx} {
        variable row
        set h $row(height)
        set p $row(power_pin)
        pin VGND metal1 0 [expr {-$row(rail_met1_hw)}] $w $row(rail_met1_hw) [dict get $idx VGND] inout ground
        pin VPWR metal1 0 [expr {$h - $row(rail_met1_hw)}] $w [expr {$h + $row(rail_met1_hw)}] [dict get $idx VPWR] inout power
        pin VNB pwell 0 0 $p $p [dict get $idx VNB] inout ground
        pin VPB nwell 0 [expr {$h - $p}] $p $h [dict get $idx VPB] inout power
    }
}

namespace eval mz {
    # Remove the generator's diffusion contact (and its li1) at (cx, cy) on a device of width w,
    # leaving plain diffusion: for a node between stacked devices that nothing else touches.
    proc uncontact {diff cx cy w} {
        variable rule
        set hc [expr {$rule(licon.1) / 2.0}]
        set hy [expr {$w / 2.0 - 0.06}]
        box [um [expr {$cx-$hc}]] [um [expr {$cy-$hy}]] [um [expr {$cx+$hc}]] [um [expr {$cy+$hy}]]
        erase ${diff}c
        paint $diff
        box [um [expr {$cx-$hc}]] [um [expr {$cy-$hy-0.08}]] [um [expr {$cx+$hc}]] [um [expr {$cy+$hy+0.08}]]
        erase locali
    }
}

namespace eval mz {
    # The hs cells' LEF gives the body pins as 0.25 um met1 squares on their rails (VNB at the
    # lower-left of VGND, VPB at the upper-left of VPWR); the platform's tech LEF has no well
    # layers. Magic writes VNB/VPB on pwell/nwell, so rewrite those two ports the hs way
    # (phys/lefcheck.py checks each square lies on its supply's rail).
    proc body_pins_hs_style {lef w} {
        variable row
        set p $row(power_pin)
        set h $row(height)
        set f [open $lef]; set text [read $f]; close $f
        # Squares kept inside the rails (the hs squares stick 5 nm out of them).
        set r $row(rail_met1_hw)
        set sq(VNB) [format "        RECT 0.000 0.000 %.3f %.3f ;" $p $r]
        set sq(VPB) [format "        RECT 0.000 %.3f %.3f %.3f ;" [expr {$h - $r}] $p $h]
        foreach pin {VNB VPB} {
            set re "(  PIN $pin\n(?:\[^\n\]*\n)*?    PORT\n)      LAYER \[a-z\]+ ;\n(?:        RECT\[^\n\]*\n)+"
            set n [regsub $re $text "\\1      LAYER met1 ;\n$sq($pin)\n" text]
            if {$n != 1} { error "body_pins_hs_style: pin $pin not found once in $lef" }
        }
        set f [open $lef w]; puts -nonewline $f $text; close $f
    }
}

namespace eval mz {
    # Magic's `lef write` puts NOWIREEXTENSIONATPIN in the header, a statement obsolete since LEF 5.6
    # (our LEF is VERSION 5.7; readers ignore or warn about it): remove that line.
    proc lef_drop_obsolete {lef} {
        set f [open $lef]; set text [read $f]; close $f
        set n [regsub -all -line {^\s*NOWIREEXTENSIONATPIN\s+\S+\s*;[ \t]*\n} $text "" text]
        if {$n > 1} { error "lef_drop_obsolete: $n NOWIREEXTENSIONATPIN lines in $lef" }
        set f [open $lef w]; puts -nonewline $f $text; close $f
    }
}
