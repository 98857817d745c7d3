# sky130_mz_ef__cfglat_1 layout source (run by gen/build_cell.tcl inside Magic).
# 6 sites (2.88 x 3.33). One nfet diffusion, one pfet diffusion, no met1 but the rails.
#
# nfet strip (y 0.815..1.175), contact columns c0..c5 every 0.44 from x = 0.30:
#   [BL]c0 XNA(WL) [Q]c1 XN1(Q_N) [VGND]c2 XN2(Q) [Q_N]c3 XNB(BL) [x]c4 XNC(WL) [VGND]c5
# pfet strip (y 2.31..2.73), sharing columns c1..c3:
#   [Q] XP1(Q_N) [VPWR] XP2(Q) [Q_N]
# Long nets go round the strips in poly: BL under the nfets (XNB's gate to a contact at c0),
# WL over the pfets (XNA's gate up the left side, across the top, down to XNC's gate).
# The cross-coupling lands on the gates between the strips; the Q and Q_N straps step aside
# so that each landing keeps li1 spacing from the other strap.

set W [expr {6 * $mz::row(site_w)}]
set p [mz::pitch]
set x0 0.30
for {set k 0} {$k <= 5} {incr k} { set c($k) [expr {$x0 + $k * $p}] }
# gate centres between contact columns
for {set k 1} {$k <= 5} {incr k} { set g($k) [expr {$c([expr {$k-1}]) + $p / 2.0}] }
set yn 0.995 ;# nfet centre: diffusion 0.815..1.175 (w 0.36)
set yp 2.52  ;# pfet centre: diffusion 2.31..2.73 (w 0.42)
set wn 0.36
set wp 0.42

proc cell_devices {} {
    upvar c c g g yn yn yp yp wn wn wp wp
    mz::device XNA nfet $wn $g(1) $yn
    mz::device XN1 nfet $wn $g(2) $yn
    mz::device XN2 nfet $wn $g(3) $yn
    mz::device XNB nfet $wn $g(4) $yn
    mz::device XNC nfet $wn $g(5) $yn
    mz::device XP1 pfet_hvt $wp $g(2) $yp
    mz::device XP2 pfet_hvt $wp $g(3) $yp
}

proc cell_wiring {} {
    upvar c c g g yn yn yp yp wn wn wp wp W W
    set hg [expr {$mz::rule(poly.1a) / 2.0}]
    set hc [expr {$mz::rule(licon.1) / 2.0}]
    set li5 $mz::rule(li.5)
    set ntop [expr {$yn + $wn/2 + $mz::rule(poly.8)}] ;# nfet poly end, top
    set nbot [expr {$yn - $wn/2 - $mz::rule(poly.8)}] ;# nfet poly end, bottom
    set pbot [expr {$yp - $wp/2 - $mz::rule(poly.8)}] ;# pfet poly end, bottom
    set nli_bot [expr {$yn - 0.20}]                    ;# li1 of the generator's nfet contacts
    set nli_top [expr {$yn + 0.20}]
    set pli_bot [expr {$yp - 0.23}]                    ;# and of its pfet contacts
    set pli_top [expr {$yp + 0.23}]
    set vert {0.05 0.08 0.05 0.08}                      ;# licon.8a: 0.08 top and bottom
    set horz {0.08 0.05 0.08 0.05}                      ;# licon.8a: 0.08 left and right

    # The x node between XNB and XNC needs no contact; without it the Q_N strap fits.
    mz::uncontact ndiff $c(4) $yn $wn

    # Storage gates run straight from the nfet to the pfet.
    foreach k {2 3} {
        mz::rect poly [expr {$g($k)-$hg}] $ntop [expr {$g($k)+$hg}] $pbot
    }
    # Q lands on XN2/XP2's gate (g3) from the left, low; Q_N on XN1/XP1's gate (g2) from the right,
    # high. Pads are 0.21 apart vertically (poly.2) and 0.21 from the other gate line.
    set ya [expr {$ntop + 0.06 + $hc}]
    set yb [expr {$ya + $hc + 0.08 + $mz::rule(poly.2) + 0.08 + $hc}]
    mz::poly_contact $g(3) $ya $vert
    mz::poly_contact $g(2) $yb $vert
    # Q: lower strap on c1, landing bar to g3, upper strap stepped left, bar into the pfet contact.
    set qx1 [expr {$g(2) - $hc - $li5 - $mz::rule(li.3) - $mz::rule(li.1)}]
    set qx2 [expr {$qx1 + $mz::rule(li.1)}]
    mz::rect locali [expr {$c(1)-$hc}] $nli_bot [expr {$c(1)+$hc}] [expr {$ya+$hc}]
    mz::rect locali $qx1 [expr {$ya-$hc}] [expr {$g(3)+$hc+$li5}] [expr {$ya+$hc}]
    mz::rect locali $qx1 [expr {$ya-$hc}] $qx2 $pli_top
    mz::rect locali $qx1 $pli_bot [expr {$c(1)+$hc}] $pli_top
    # Q_N: strap stepped right of c3, bars into both contacts, landing bar to g2.
    set nx1 [expr {$g(3) + $hc + $li5 + $mz::rule(li.3)}]
    set nx2 [expr {$nx1 + $mz::rule(li.1)}]
    mz::rect locali [expr {$c(3)-$hc}] $nli_bot $nx2 $nli_top
    mz::rect locali $nx1 $nli_bot $nx2 $pli_top
    mz::rect locali [expr {$c(3)-$hc}] $pli_bot $nx2 $pli_top
    mz::rect locali [expr {$g(2)-$hc-$li5}] [expr {$yb-$hc}] $nx2 [expr {$yb+$hc}]

    # VGND straps from c2 and c5, VPWR strap from the pfet's middle contact.
    foreach k {2 5} {
        mz::rect locali [expr {$c($k)-$hc}] 0 [expr {$c($k)+$hc}] $nli_bot
    }
    mz::rect locali [expr {$c(2)-$hc}] $pli_top [expr {$c(2)+$hc}] $mz::row(height)

    # BL: XNB's gate (g4) down under the nfet strip, along the bottom to a contact under c0.
    set blc [expr {$mz::row(rail_li1_hw) + $mz::rule(li.3) + $hc}]
    set bly [expr {$blc - $hc - 0.05}]
    mz::rect poly [expr {$g(4)-$hg}] $bly [expr {$g(4)+$hg}] $nbot
    # The contact sits right of c0 so that its npc stays a full npc.2 inside the cell edge:
    # hs cells carry npc right up to their edges (a221o_1, nor2_2, ...).
    set blx [expr {max($c(0), [mz::npc_clear_x])}]
    mz::rect poly [expr {$blx-$hc-0.08}] $bly [expr {$g(4)+$hg}] [expr {$bly + $mz::rule(poly.1a)}]
    mz::poly_contact $blx $blc $horz
    mz::rect locali [expr {$blx-$hc-$li5}] [expr {$blc-$hc}] [expr {$blx+$hc+$li5}] [expr {$blc+$hc}]
    mz::rect locali [expr {$c(0)-$hc}] [expr {$blc-$hc}] [expr {$c(0)+$hc}] $nli_top
    # BL upper strap, stepped to the cell's left edge (half li1 spacing inside it).
    set blx1 [expr {$mz::rule(li.3) / 2.0}]
    set blx2 [expr {$blx1 + $mz::rule(li.1)}]
    set pin_top 2.86
    mz::rect locali $blx1 [expr {$nli_top - 0.2}] $blx2 $pin_top

    # WL: XNA's gate (g1) up, stepping left of the pfet strip, across the top, down to XNC's gate (g5).
    set wly [expr {$yp + $wp/2 + $mz::rule(poly.8) + $mz::rule(poly.2)}]
    set wltop [expr {$wly + $mz::rule(poly.1a)}]
    set jog 1.50
    mz::rect poly [expr {$g(1)-$hg}] $ntop [expr {$g(1)+$hg}] [expr {$jog + 0.15}]
    mz::rect poly [expr {$c(0)-$hg}] $jog [expr {$g(1)+$hg}] [expr {$jog + 0.15}]
    mz::rect poly [expr {$c(0)-$hg}] $jog [expr {$c(0)+$hg}] $wltop
    mz::rect poly [expr {$c(0)-$hg}] $wly [expr {$g(5)+$hg}] $wltop
    mz::rect poly [expr {$g(5)-$hg}] $ntop [expr {$g(5)+$hg}] $wltop
    # WL pin contact on g5 between the strips.
    mz::poly_contact $g(5) $ya $vert
    mz::rect locali [expr {$g(5)-$hc-$li5}] [expr {$ya-$hc}] [expr {$g(5)+$hc+$li5}] [expr {$ya+$hc}]

    # Pins: li1 straps over several met1 tracks, each touching an li1 track.
    mz::pin BL  locali $blx1 [expr {$nli_top - 0.2}] $blx2 $pin_top 1 input signal
    mz::li1_pin WL [expr {$g(5)-$hc-$li5}] [expr {$ya-$hc}] [expr {$g(5)+$hc-$li5}] $pin_top 2 input clock
    mz::pin Q   locali $qx1 [expr {$ya-$hc}] $qx2 $pli_top 7 output signal
    mz::pin Q_N locali $nx1 $nli_bot $nx2 $pli_top 8 output signal
    mz::power_pins $W {VGND 3 VNB 4 VPB 5 VPWR 6}
}
