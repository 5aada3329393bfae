namespace eval ota {
    variable pins {}
    variable band
    variable chan
    variable spine
    variable edge
    variable width
    variable height
}

# GEOMETRY HELPERS

proc ota::i {v} {
    return [expr {int(round($v * 200.0))}]
}

proc ota::rect {layer x0 y0 x1 y1} {
    box values [i $x0] [i $y0] [i $x1] [i $y1]
    paint $layer
}

proc ota::via {x y} {
    set x [i $x]
    set y [i $y]
    box values [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    sky130::via1_draw
}

proc ota::pin {net args} {
    variable pins
    dict lappend pins $net $args
}

# DEVICES
# stripes: net of each source/drain stripe, left to right (nf + 1 entries)
# gates: net of each finger, "d" for a dummy tied to its outer stripe
# side: top or bot for the gate bars, alt where the kit alternates contacts

proc ota::device {name gen row x y w l nf stripes gates body side {guard 1}} {
    set pmos [string match *pfet* $gen]
    set gtp [expr {$pmos ? 0.32 : 0.275}]
    set alt [expr {$nf > 1 && $l < 0.26}]
    set cell [magic::gencell_makecell sky130::$gen w $w l $l nf $nf \
        guard $guard topc 1 botc 1 viagl 100 viagr 100 viagt 0 viagb 0]
    box values 0 0 0 0
    set use [getcell $cell child 0 0 parent [i $x] [i $y]]
    select cell $use
    identify $name
    select clear

    set le $l
    if {$nf > 1 && $le < 0.185} {set le 0.185}
    set pitch [expr {$le + 0.29}]
    set hw [expr {$w / 2.0}]
    set padtop [expr {$y + $hw + $gtp}]
    set padbot [expr {$y - $hw - $gtp}]

    # stripes
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $stripes $k]
        if {$net eq "-"} continue
        set sx [expr {$x + ($k - $nf / 2.0) * $pitch}]
        pin $net stripe $row $sx [expr {$y - $hw}] [expr {$y + $hw}]
    }

    # guard ring sides carry the body
    if {$guard} {
        set rx [expr {($nf * $pitch + 0.29 + 0.85) / 2.0}]
        set ry [expr {($w + 2 * ($gtp + 0.165) + 0.69) / 2.0}]
        foreach sx [list [expr {$x - $rx}] [expr {$x + $rx}]] {
            pin $body stripe $row $sx [expr {$y - $ry + 0.3}] [expr {$y + $ry - 0.3}]
        }
    }

    # gate bars, one a group of fingers with one net and one contact side
    set groups {}
    for {set f 0} {$f < $nf} {incr f} {
        set net [lindex $gates $f]
        if {$alt} {
            set fs [expr {$f % 2 ? "top" : "bot"}]
        } else {
            set fs $side
        }
        set last [lindex $groups end]
        if {$net ne "d" && $last ne "" && [lindex $last 0] eq $net \
                && [lindex $last 1] eq $fs && [lindex $last 3] == $f - 1} {
            set groups [lreplace $groups end end [list $net $fs [lindex $last 2] $f]]
        } else {
            lappend groups [list $net $fs $f $f]
        }
    }
    foreach group $groups {
        lassign $group net fs f0 f1
        set py [expr {$fs eq "top" ? $padtop : $padbot}]
        set c0 [expr {$x + ($f0 + 0.5 - $nf / 2.0) * $pitch}]
        set c1 [expr {$x + ($f1 + 0.5 - $nf / 2.0) * $pitch}]
        set hl [expr {max($le / 2.0 - 0.02, 0.145)}]
        if {$net eq "d"} {
            # dummy: gate to the outer stripe
            if {$f0 == 0} {
                set sx [expr {$c0 - $pitch / 2.0}]
                rect m1 [expr {$sx - 0.115}] [expr {$py - 0.115}] [expr {$c0 + $hl}] [expr {$py + 0.115}]
            } else {
                set sx [expr {$c0 + $pitch / 2.0}]
                rect m1 [expr {$c0 - $hl}] [expr {$py - 0.115}] [expr {$sx + 0.115}] [expr {$py + 0.115}]
            }
            if {$fs eq "top"} {
                rect m1 [expr {$sx - 0.115}] [expr {$y + $hw - 0.1}] [expr {$sx + 0.115}] $py
                rect m1 [expr {$c0 - $hl}] [expr {$padbot - 0.315}] [expr {$c0 + $hl}] [expr {$padbot + 0.115}]
            } else {
                rect m1 [expr {$sx - 0.115}] $py [expr {$sx + 0.115}] [expr {$y - $hw + 0.1}]
                rect m1 [expr {$c0 - $hl}] [expr {$padtop - 0.115}] [expr {$c0 + $hl}] [expr {$padtop + 0.315}]
            }
            continue
        }
        rect m1 [expr {$c0 - $hl}] [expr {$py - 0.115}] [expr {$c1 + $hl}] [expr {$py + 0.115}]
        if {!$alt} {
            # bar on the far contacts too, or short pads fall under met1 minimum area
            if {$fs eq "top"} {
                rect m1 [expr {$c0 - $hl}] [expr {$padbot - 0.315}] [expr {$c1 + $hl}] [expr {$padbot + 0.115}]
            } else {
                rect m1 [expr {$c0 - $hl}] [expr {$padtop - 0.115}] [expr {$c1 + $hl}] [expr {$padtop + 0.315}]
            }
        }
        set fm [expr {($f0 + $f1) / 2}]
        set gx [expr {$x + ($fm + 0.5 - $nf / 2.0) * $pitch}]
        pin $net gate $row $fs $gx $py
    }
}

# Stripes of a device whose body is its source: an end dummy each side, then
# drains between sources.
proc ota::half {source drain drains} {
    set s [list $source $source]
    for {set k 0} {$k < $drains} {incr k} {lappend s $drain $source}
    lappend s $source
    return $s
}

# ROUTING
# Every net leaves a device on a horizontal met2 track; tracks of one net in
# different rows meet on a vertical met1 spine beside the devices.

proc ota::route {} {
    variable pins
    variable band
    variable chan
    variable spine
    variable edge
    variable width
    variable height
    set tracks [dict create]

    dict for {net list} $pins {
        foreach p $list {
            set kind [lindex $p 0]
            set row [lindex $p 1]
            if {$kind eq "stripe"} {
                lassign $p kind row sx y0 y1
                if {![dict exists $band $row $net]} {
                    error "no track for $net in row $row"
                }
                set ty [dict get $band $row $net]
                if {$ty < $y0 + 0.13} {
                    rect m1 [expr {$sx - 0.115}] [expr {$ty - 0.13}] [expr {$sx + 0.115}] [expr {$y0 + 0.1}]
                } elseif {$ty > $y1 - 0.13} {
                    rect m1 [expr {$sx - 0.115}] [expr {$y1 - 0.1}] [expr {$sx + 0.115}] [expr {$ty + 0.13}]
                }
                via $sx $ty
                dict lappend tracks [list $net $ty] $sx
            } else {
                lassign $p kind row fs gx py
                if {![dict exists $chan $row $fs $net]} {
                    error "no gate track for $net in row $row $fs"
                }
                set ty [dict get $chan $row $fs $net]
                if {[i $ty] != [i $py]} {
                    set ya [expr {min($ty, $py)}]
                    set yb [expr {max($ty, $py)}]
                    rect m1 [expr {$gx - 0.15}] $ya [expr {$gx + 0.15}] $yb
                }
                via $gx $ty
                dict lappend tracks [list $net $ty] $gx
            }
        }
    }

    # spines for nets on more than one track
    set ys [dict create]
    dict for {key xs} $tracks {
        lassign $key net ty
        dict lappend ys $net $ty
    }
    dict for {net list} $ys {
        if {![dict exists $spine $net]} {
            if {[llength [lsort -unique -real $list]] > 1} {
                error "net $net needs a spine"
            }
            continue
        }
        set x [dict get $spine $net]
        set lo [tcl::mathfunc::min {*}$list]
        set hi [tcl::mathfunc::max {*}$list]
        if {$net eq "vss"} {set lo 0.5}
        if {$net eq "vdd"} {set hi [expr {$height - 0.5}]}
        rect m1 [expr {$x - 0.18}] [expr {$lo - 0.13}] [expr {$x + 0.18}] [expr {$hi + 0.13}]
        foreach ty [lsort -unique -real $list] {
            via $x $ty
            dict lappend tracks [list $net $ty] $x
        }
    }

    # signal pins on the cell edges
    dict for {net e} $edge {
        lassign $e where ty
        dict lappend tracks [list $net $ty] [expr {$where eq "left" ? 0.0 : $width}]
    }

    dict for {key xs} $tracks {
        lassign $key net ty
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        if {$x0 > 0.0} {set x0 [expr {$x0 - 0.13}]}
        if {$x1 < $width} {set x1 [expr {$x1 + 0.13}]}
        rect m2 $x0 [expr {$ty - 0.15}] $x1 [expr {$ty + 0.15}]
    }
}

# CELL

proc ota::build {} {
    variable pins
    variable band
    variable chan
    variable spine
    variable edge
    variable width
    variable height
    set pins [dict create]
    set band [dict create]
    set chan [dict create]

    # ROW HEIGHTS
    set yn1 4.8
    set yn2 13.8
    set yd 23.0
    set yp 36.4
    set yp2 45.4
    set yp1 54.4
    set yp0 62.25
    set height 67.25
    set width 92.8
    set cx 46.4

    # NMOS TAILS AND MIRROR (substrate)
    set s {vss vss ibias vss ibias vss}
    for {set k 0} {$k < 24} {incr k} {
        lappend s [expr {$k % 4 == 0 || $k % 4 == 3 ? "sn1" : "sn2"}] vss
    }
    lappend s pb vss pb vss vss
    set g [concat d [lrepeat 56 ibias] d]
    device ntail sky130_fd_pr__nfet_01v8 n1 $cx $yn1 5 1 58 $s $g vss top

    # SMALL NMOS (substrate)
    device nload sky130_fd_pr__nfet_01v8_lvt n2 $cx $yn2 4 1 2 {da vss db} {da db} vss bot
    set xx [expr {$cx - 1.86 - 0.9 - 1.215}]
    device XMx sky130_fd_pr__nfet_01v8_lvt n2 $xx $yn2 4 1 1 {pctl vss} {da} vss bot
    set xbn [expr {$cx + 1.86 + 0.9 + 0.79}]
    device XBn sky130_fd_pr__nfet_01v8 n2 $xbn $yn2 4 0.15 1 {sn1 sn2} {bypass} vss bot
    # XBi2 is too short for two tracks: its source is strapped to the ring of XMx
    set xi2 [expr {$xx - 1.215 - 0.085 - 0.6 - 0.365}]
    device XBi2 sky130_fd_pr__nfet_01v8 n2i $xi2 [expr {$yn2 + 0.55}] 0.42 0.15 1 {bypass_b -} {bypass} vss bot 0
    rect m1 [expr {$xi2 + 0.105}] [expr {$yn2 + 0.435}] [expr {$xx - 1.215}] [expr {$yn2 + 0.665}]

    # INPUT PAIR AND N TRIODE (isolated p-wells in deep n-well)
    # Each input device is split in two halves in wells of their own, in the order
    # XMn1 XMn2 XRn XMn2 XMn1, so the pair is common-centroid with its bodies on its sources.
    set xa [expr {$cx - 29.24}]
    set xb [expr {$cx - 11.71}]
    foreach {half x} [list a $xa b [expr {2 * $cx - $xa}]] {
        device XMn1$half sky130_fd_pr__nfet_01v8_lvt d $x $yd 5 0.5 18 \
            [half sn1 outn 8] [concat d [lrepeat 16 inp] d] sn1 top
    }
    foreach {half x} [list a $xb b [expr {2 * $cx - $xb}]] {
        device XMn2$half sky130_fd_pr__nfet_01v8_lvt d $x $yd 5 0.5 18 \
            [half sn2 outp 8] [concat d [lrepeat 16 inn] d] sn2 top
    }
    device XRn sky130_fd_pr__nfet_01v8_lvt d $cx $yd 3.2 1 2 {sn1 vn sn2} {vtune_n vtune_n} vn top

    set dx0 [expr {$cx - 38.51}]
    set dx1 [expr {$cx + 38.51}]
    set dy0 [expr {$yd - 4.87}]
    set dy1 [expr {$yd + 4.87}]
    box values [i $dx0] [i $dy0] [i $dx1] [i $dy1]
    sky130::deep_nwell_draw
    foreach off {-20.475 -2.945 2.945 20.475} {
        set sx [expr {$cx + $off}]
        rect nwell [expr {$sx - 0.5}] $dy0 [expr {$sx + 0.5}] $dy1
    }
    foreach sx [list [expr {$dx0 - 0.03}] [expr {$dx1 + 0.03}]] {
        box values [i [expr {$sx - 0.085}]] [i [expr {$dy0 + 0.4}]] [i [expr {$sx + 0.085}]] [i [expr {$dy1 - 0.4}]]
        sky130::mcon_draw vert
        pin vdd stripe d $sx [expr {$dy0 + 0.5}] [expr {$dy1 - 0.5}]
    }

    # P INPUT PAIR, P TRIODE AND COMMON-MODE PAIR (own n-wells)
    # Same order as the NMOS. A half has seven fingers, so its drain end takes a
    # dummy tied wholly to the drain.
    foreach {dev source drain gate x} [list XMp1 sp1 outn inp 15.87 XMp2 sp2 outp inn 7.14] {
        set s [list $source $source]
        for {set k 2} {$k <= 8} {incr k} {lappend s [expr {$k % 2 ? $source : $drain}]}
        lappend s $drain
        set g [concat d [lrepeat 7 $gate] d]
        device ${dev}a sky130_fd_pr__pfet_01v8_lvt p [expr {$cx - $x}] $yp 5 0.35 9 $s $g $source bot
        device ${dev}b sky130_fd_pr__pfet_01v8_lvt p [expr {$cx + $x}] $yp 5 0.35 9 \
            [lreverse $s] $g $source bot
    }
    device XRp sky130_fd_pr__pfet_01v8_lvt p $cx $yp 4.5 1 2 {sp1 vp sp2} {vtune_p vtune_p} vp bot
    device XMa sky130_fd_pr__pfet_01v8_lvt p [expr {$cx - 24.09}] $yp 5 0.5 6 \
        {ca ca da ca db ca ca} {d cm_in cm_in vnref vnref d} ca bot

    # PMOS STEERING, BYPASS AND TAILS (vdd well)
    set s {vdd vdd sp1 vdd sp2 vdd sp2 vdd pctl vdd sp1 vdd sp1 vdd sp2 vdd vdd}
    set g [concat d [lrepeat 14 pctl] d]
    device XMsp sky130_fd_pr__pfet_01v8 p2 $cx $yp2 5 0.5 16 $s $g vdd top
    device XBi1 sky130_fd_pr__pfet_01v8 p2 [expr {$cx - 7.94}] [expr {$yp2 + 0.825}] 0.84 0.15 1 \
        {bypass_b vdd} {bypass} vdd top 0

    # The tails fold into two rows, and each row's pattern is the other's
    # complement, so XMtp1 and XMtp2 share their centroid.
    set upper {vdd vdd pb vdd pb vdd pb vdd pb vdd}
    set lower {vdd vdd}
    for {set k 0} {$k < 18} {incr k} {
        set a [expr {$k % 4 == 0 || $k % 4 == 3}]
        lappend upper [expr {$a ? "sp1" : "sp2"}] vdd
        lappend lower [expr {$a ? "sp2" : "sp1"}] vdd
    }
    lappend upper vdd
    lappend lower ca vdd ca vdd ca vdd ca vdd vdd
    set g [concat d [lrepeat 44 pb] d]
    device ptaila sky130_fd_pr__pfet_01v8 p0 $cx $yp0 5 1 46 $upper $g vdd bot
    device ptailb sky130_fd_pr__pfet_01v8 p1 $cx $yp1 5 1 46 $lower $g vdd bot

    set yb [expr {$yp2 + 1.5}]
    device XBp sky130_fd_pr__pfet_01v8 p2 [expr {$cx + 31.9}] $yb 8 0.15 2 {sp1 sp2 sp1} {bypass_b bypass_b} vdd alt 0
    rect nwell [expr {$cx - 8.6}] [expr {$yp2 - 3.6}] [expr {$cx + 32.9}] $yp1
    rect nwell [expr {$cx - 30.6}] $yp1 [expr {$cx + 30.6}] $yp0

    # TRACKS
    dict set band n1 [dict create vss [expr {$yn1 - 1.8}] pb [expr {$yn1 - 1.2}] \
        sn1 [expr {$yn1 - 0.6}] sn2 $yn1 ibias [expr {$yn1 + 0.6}]]
    dict set chan n1 top [dict create ibias [expr {$yn1 + 3.85}]]
    dict set chan n2 bot [dict create bypass [expr {$yn1 + 4.45}] da [expr {$yn1 + 5.05}] \
        db [expr {$yn1 + 5.65}]]
    dict set band n2 [dict create sn1 [expr {$yn2 - 1.65}] da [expr {$yn2 - 1.1}] \
        vss [expr {$yn2 - 0.55}] pctl $yn2 bypass_b [expr {$yn2 + 0.55}] \
        db [expr {$yn2 + 1.1}] sn2 [expr {$yn2 + 1.65}]]
    dict set band n2i [dict get $band n2]
    dict set chan n2i bot [dict get $chan n2 bot]
    # outn and outp at the two ends, a pitch and more clear of their neighbours
    dict set band d [dict create outn [expr {$yd - 2.2}] sn1 [expr {$yd - 1.2}] \
        vn [expr {$yd - 0.6}] sn2 $yd vdd [expr {$yd + 1.2}] outp [expr {$yd + 2.2}]]
    set gy [expr {$yd + 5.7}]
    set gate [dict create]
    foreach net {inp vtune_n inn cm_in vtune_p vnref} {
        dict set gate $net $gy
        set gy [expr {$gy + 0.6}]
    }
    dict set chan d top $gate
    dict set chan p bot $gate
    dict set band p [dict create da [expr {$yp - 1.925}] db [expr {$yp - 1.375}] \
        ca [expr {$yp - 0.825}] outn [expr {$yp - 0.275}] sp1 [expr {$yp + 0.275}] \
        vp [expr {$yp + 0.825}] sp2 [expr {$yp + 1.375}] outp [expr {$yp + 1.925}]]
    dict set band p2 [dict create sp1 [expr {$yp2 - 1.65}] sp2 [expr {$yp2 - 1.1}] \
        pctl [expr {$yp2 - 0.55}] bypass_b [expr {$yp2 + 0.55}] vdd [expr {$yp2 + 1.1}]]
    dict set chan p2 top [dict create pctl [expr {$yp2 + 3.9}] bypass [expr {$yp2 + 4.5}]]
    dict set chan p2 bot [dict create bypass_b [expr {$yp2 - 3.82}]]
    dict set chan p2 top [dict merge [dict get $chan p2 top] \
        [dict create bypass_b [expr {$yb + 4.32}]]]
    dict set chan p1 bot [dict create pb [expr {$yp2 + 5.1}]]
    dict set band p1 [dict create vdd [expr {$yp1 - 1.1}] sp1 [expr {$yp1 - 0.55}] \
        sp2 $yp1 pb [expr {$yp1 + 0.55}] ca [expr {$yp1 + 1.1}]]
    dict set chan p0 bot [dict create pb [expr {$yp1 + 3.9}]]
    dict set band p0 [dict create vdd [expr {$yp0 - 1.1}] sp1 [expr {$yp0 - 0.55}] \
        sp2 $yp0 pb [expr {$yp0 + 0.55}]]

    # SPINES
    set spine [dict create]
    set x 0.9
    foreach net {vss ibias da bypass ca outn sp1 sn1} {
        dict set spine $net $x
        set x [expr {$x + 0.8}]
    }
    set x [expr {$width - 0.9}]
    foreach net {vdd pb db bypass_b pctl outp sp2 sn2} {
        dict set spine $net $x
        set x [expr {$x - 0.8}]
    }

    # EDGE PINS
    # Every pin leaves on the left, the side that faces the core's trunks. A pin on the right
    # would need a metal4 bar across the whole cell, which put about 20 fF on each V1 node.
    set edge [dict create]
    foreach net {inp vtune_n inn cm_in vtune_p vnref} {
        dict set edge $net [list left [dict get $chan d top $net]]
    }
    foreach net {outn vn outp} {
        dict set edge $net [list left [dict get $band d $net]]
    }
    dict set edge ibias [list left [dict get $chan n1 top ibias]]
    dict set edge bypass [list left [dict get $chan n2 bot bypass]]

    route

    # RAILS
    rect m1 0 0 $width 1.0
    rect m1 0 [expr {$height - 1.0}] $width $height
}

# PORTS
# Labels go in the order of the subcircuit ota.

proc ota::ports {} {
    variable edge
    variable width
    variable height
    set order {inp inn outp outn vn cm_in vnref ibias vtune_n vtune_p vdd vss bypass}
    set index 1
    foreach net $order {
        if {$net eq "vdd"} {
            box values 0 [i [expr {$height - 1.0}]] [i $width] [i $height]
            label vdd c m1
        } elseif {$net eq "vss"} {
            box values 0 0 [i $width] [i 1.0]
            label vss c m1
        } else {
            lassign [dict get $edge $net] where ty
            set x0 [expr {$where eq "left" ? 0.0 : $width - 0.3}]
            box values [i $x0] [i [expr {$ty - 0.15}]] [i [expr {$x0 + 0.3}]] [i [expr {$ty + 0.15}]]
            label $net c m2
        }
        port make $index
        incr index
    }
}

# Draws the cell ota into the session and leaves the caller's edit cell as it was.
proc draw_ota {} {
    if {[cellname list exists ota] ne "0"} {
        return ota
    }
    set units [units]
    units internal
    pushbox
    cellname create ota
    pushstack ota
    ota::build
    ota::ports
    box values 0 0 [ota::i $ota::width] [ota::i $ota::height]
    property FIXED_BBOX [box values]
    popstack
    popbox
    units {*}$units
    return ota
}
