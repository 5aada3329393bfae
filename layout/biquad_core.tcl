namespace eval core {
    variable band 0.7       ;# metal2 band pitch
    variable track 1.0      ;# metal3 trunk pitch
    variable gap 1.6        ;# between devices in a row
    variable outdir .
    variable bars {}        ;# metal2 bands: net y x1
    variable hooks {}       ;# metal4 bars: net y x1 x2
    variable reach          ;# net: y range of everything on its trunk
    array set reach {}
    variable read           ;# cell: its shapes
    array set read {}
}

# DEVICES
# name, generator, finger width, length, fingers, copies, nets (d g s b). The schematic's w is the
# finger width times fingers and copies; copies are parallel and LVS merges them. Gates under
# 0.26 um take one finger a copy, because the generator alternates their contacts top and bottom.
set core::devices {
    XBi1  pfet_01v8     1    0.15 1  1  {tenb test_en vdd vdd}
    XBi2  nfet_01v8     0.5  0.15 1  1  {tenb test_en vss vss}
    XBi3  pfet_01v8     2    0.15 1  1  {ten tenb vdd vdd}
    XBi4  nfet_01v8     1    0.15 1  1  {ten tenb vss vss}

    XSq   nfet_01v8     4    0.15 1  2  {ibias2 ten qd vss}
    XMq   nfet_01v8     5    1    19 4  {qd ibias2 vss vss}
    XMo   pfet_01v8     5    0.5  4  1  {ibias2 pg vdd vdd}

    XMr1  nfet_01v8     5    0.5  4  1  {ng ng vss vss}
    XMr2  nfet_01v8     5    0.5  16 1  {pg ng rs vss}
    XMr3  pfet_01v8     5    0.5  2  1  {pg pg vdd vdd}
    XMr4  pfet_01v8     5    0.5  2  1  {ng pg vdd vdd}
    XSr1  pfet_01v8     1    0.15 1  1  {pg ten vdd vdd}
    XSr2  nfet_01v8     1    0.15 1  1  {ng tenb vss vss}
    XSr3  nfet_01v8     1    0.15 1  1  {ishunt ten ng vss}

    XSfp1 nfet_01v8_lvt 6    0.15 1  2  {o2p tenb v1n vss}
    XSfp2 pfet_01v8_lvt 6    0.35 2  1  {o2p ten v1n vdd}
    XSfn1 nfet_01v8_lvt 6    0.15 1  2  {o2n tenb v1p vss}
    XSfn2 pfet_01v8_lvt 6    0.35 2  1  {o2n ten v1p vdd}
    XStp1 nfet_01v8_lvt 6    0.15 1  2  {o2p ten v1p vss}
    XStp2 pfet_01v8_lvt 6    0.35 2  1  {o2p tenb v1p vdd}
    XStn1 nfet_01v8_lvt 6    0.15 1  2  {o2n ten v1n vss}
    XStn2 pfet_01v8_lvt 6    0.35 2  1  {o2n tenb v1n vdd}

    XDn1  nfet_01v8_lvt 5.1  0.15 1  16 {d1 v1p d1 vss}
    XDp1  pfet_01v8_lvt 5    0.35 7  1  {d1 v1p d1 vdd}
    XDn2  nfet_01v8_lvt 5.1  0.15 1  16 {d2 v1n d2 vss}
    XDp2  pfet_01v8_lvt 5    0.35 7  1  {d2 v1n d2 vdd}
    XSd1f nfet_01v8_lvt 4    0.15 1  1  {d1 tenb v1n vss}
    XSd1g pfet_01v8_lvt 4    0.35 2  1  {d1 ten v1n vdd}
    XSd1t nfet_01v8_lvt 4    0.15 1  1  {d1 ten v1p vss}
    XSd1u pfet_01v8_lvt 4    0.35 2  1  {d1 tenb v1p vdd}
    XSd2f nfet_01v8_lvt 4    0.15 1  1  {d2 tenb v1p vss}
    XSd2g pfet_01v8_lvt 4    0.35 2  1  {d2 ten v1p vdd}
    XSd2t nfet_01v8_lvt 4    0.15 1  1  {d2 ten v1n vss}
    XSd2u pfet_01v8_lvt 4    0.35 2  1  {d2 tenb v1n vdd}

    XMc1p pfet_01v8_lvt 4    0.5  2  1  {v1p outp vss v1p}
    XMc1n pfet_01v8_lvt 4    0.5  2  1  {v1n outn vss v1n}
    XMc2p pfet_01v8_lvt 4    0.5  2  1  {outp v1p vss outp}
    XMc2n pfet_01v8_lvt 4    0.5  2  1  {outn v1n vss outn}
    XMu1p nfet_01v8_lvt 4    0.5  2  1  {vdd outp v1p vss}
    XMu1n nfet_01v8_lvt 4    0.5  2  1  {vdd outn v1n vss}
    XMu2p nfet_01v8_lvt 4    0.5  2  1  {vdd v1p outp vss}
    XMu2n nfet_01v8_lvt 4    0.5  2  1  {vdd v1n outn vss}

    XQdap nfet_01v8_lvt 5    0.5  1  1  {v1p v1p cdx vss}
    XQdan nfet_01v8_lvt 5    0.5  1  1  {v1n v1n cdx vss}
    XQcap nfet_01v8_lvt 5    0.5  1  1  {v1p v1n cdx vss}
    XQcan nfet_01v8_lvt 5    0.5  1  1  {v1n v1p cdx vss}
    XQta  nfet_01v8     4.8  1    5  1  {cdx ibias1 vss vss}
    XQka  pfet_01v8_lvt 5    2    10 2  {vdd cdx vdd vdd}
    XQsap pfet_01v8     4    2    1  1  {v1p cpq vdd vdd}
    XQsan pfet_01v8     4    2    1  1  {v1n cpq vdd vdd}
    XQdbp nfet_01v8_lvt 2    4    1  1  {outp outp cdy vss}
    XQdbn nfet_01v8_lvt 2    4    1  1  {outn outn cdy vss}
    XQcbp nfet_01v8_lvt 2    4    1  1  {outp outn cdy vss}
    XQcbn nfet_01v8_lvt 2    4    1  1  {outn outp cdy vss}
    XQtb  nfet_01v8     4    1    2  1  {cdy ibias1 vss vss}
    XQkb  pfet_01v8_lvt 5    2    10 2  {vdd cdy vdd vdd}
    XQsbp pfet_01v8     1.33 2    1  1  {outp cpq vdd vdd}
    XQsbn pfet_01v8     1.33 2    1  1  {outn cpq vdd vdd}
    XQb   nfet_01v8     6    1    2  1  {cpq ibias1 vss vss}
    XQp   pfet_01v8     4    2    1  1  {cpq cpq vdd vdd}

    XSn   nfet_01v8_lvt 4    0.15 1  2  {sh_rp ten sh_rn vss}
    XSp   pfet_01v8_lvt 4    0.35 4  1  {sh_rp tenb sh_rn vdd}

    XMb1  nfet_01v8     2    1    1  1  {rc_pb ibias1 vss vss}
    XMb2  pfet_01v8     4    1    1  1  {rc_pb rc_pb vdd vdd}
    XMt   pfet_01v8     4    1    2  1  {rc_ct rc_pb vdd vdd}
    XM1   pfet_01v8_lvt 0.5  2    1  1  {rc_d1 rc_f1 rc_ct rc_ct}
    XM3   pfet_01v8_lvt 0.5  2    1  1  {rc_d3 rc_f3 rc_ct rc_ct}
    XMl1  nfet_01v8     2    1    1  1  {rc_d1 rc_d1 vss vss}
    XMl3  nfet_01v8     2    1    1  1  {rc_d3 rc_d3 vss vss}
    XMs1  nfet_01v8     4    1    1  1  {rc_g rc_d1 rc_x vss}
    XMs3  nfet_01v8     4    1    1  1  {rc_x rc_d3 vss vss}
    XMr   pfet_01v8     2    1    1  1  {rc_g rc_pb vdd vdd}
    XMe1  nfet_01v8     2    0.5  1  1  {v1p rc_g outp vss}
    XMe2  nfet_01v8     2    0.5  1  1  {v1n rc_g outn vss}

    XC2p  pfet_01v8_lvt 5    1    23 1  {vdd outp vdd vdd}
    XC2n  pfet_01v8_lvt 5    1    23 1  {vdd outn vdd vdd}
}

# Poly resistors: name, generator, width, length of a bar, bars in series, nets (a b body). The
# kit's generators come in fixed widths; the 0.69 um one draws the 1 um bars, which extract as the
# plain res_high_po of the schematic.
set core::resistors {
    XRr   res_high_po_0p69 1    6  1  {rs vss vss}
    XRp   res_high_po_0p69 1    7  1  {v1p sh_rp vss}
    XRn   res_high_po_0p69 1    7  1  {v1n sh_rn vss}
    XRf1  res_high_po_0p35 0.35 25 10 {vn1 rc_f1 vss}
    XRf3  res_high_po_0p35 0.35 25 10 {vn3 rc_f3 vss}
}

# MIM capacitors over the OTAs, left to right: name, side, nets (top plate, bottom plate)
set core::capacitors {
    XCf  14   {rc_f1 rc_f3}
}

# Rows from the bottom up; a name takes all copies of a device, name.k one copy. The rows of V1
# and Vout sit together between the bias rows and the recovery rows, level with the OTAs' V1 and
# Vout pins, so their trunks run no further than the OTAs need. The clamps alternate their order,
# so the leftmost terminals on each side, which set the lengths of the bands, are even. Each
# damping quad has a row of its own, its four devices in the order p n n p by their drains and
# their sources on one band with the tail's drain. The damping capacitors XQka and XQkb are split
# in two and fill the room left of shorter rows.
set core::rows {
    {XMq.0 XMq.1}
    {XMq.2 XMq.3}
    {XMr1 XMr2 XRr XSr2 XSr3}
    {XStp1 XSfp1 XStp2 XSfp2 XSfn2 XStn2 XSfn1 XStn1}
    {XQka.0 XSn XSp XRp XRn}
    {XDn1}
    {XDn2}
    {XDp2 XSd2t XSd2f XSd2u XSd2g XSd1g XSd1u XSd1f XSd1t XDp1}
    {XQta XQsap XQsan XQdap XQcan XQdan XQcap}
    {XMc1p XMc1n XMc2n XMc2p XMu1p XMu1n XMu2n XMu2p XMe1 XMe2}
    {XQtb XQsbp XQsbn XQdbp XQcbn XQdbn XQcbp}
    {XQkb.0 XC2p}
    {XQkb.1 XC2n}
    {XQb XQp XMr3 XMr4 XSr1 XMo XSq XBi1 XBi3 XBi2 XBi4}
    {XQka.1 XM1 XM3 XMt XMb2 XMr}
    {XRf1 XRf3 XMb1 XMl1 XMl3 XMs1 XMs3}
}

# Trunk order, left to right, in pairs where the circuit is symmetric. Each | leaves one pitch
# empty, to keep the capacitors' nodes apart. The ground trunk runs between V1p and V1n, where a
# bridge would count twice in C1.
set core::trunks {
    v1p | vss | v1n | vdd | outp | outn | o2p | o2n | d1 d2 sh_rp sh_rn vn1 vn3 rc_f1
    rc_f3 rc_d1 rc_d3 rc_ct rc_pb rc_g rc_x test_en ten tenb ibias1 ibias2 ibias3 qd pg ng rs ishunt
    cm1 cm2 cm3 vnref vtune_n vtune_p cdx cdy cpq
}

# GEOMETRY
proc core::um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc core::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Vias with their metals stretched along the wire that meets them: metal1 and metal3 run
# vertically here, metal2 and metal4 horizontally.
proc core::via {kind x y} {
    switch $kind {
        1 {set lower m1; set upper m2; set size 0.26}
        2 {set lower m3; set upper m2; set size 0.28}
        3 {set lower m3; set upper m4; set size 0.32}
    }
    set half [expr {$size / 2}]
    set long [expr {$half + 0.06}]
    set wide [expr {$half + 0.03}]
    rect $lower [expr {$x - $wide}] [expr {$y - $long}] [expr {$x + $wide}] [expr {$y + $long}]
    rect $upper [expr {$x - $long}] [expr {$y - $wide}] [expr {$x + $long}] [expr {$y + $wide}]
    rect via$kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal2 to metal4, with a metal3 pad large enough on its own
proc core::stack {x y} {
    via 2 $x $y
    via 3 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# The generated cell's shapes, read back from its .mag file, in um about its origin
proc core::shapes {cell} {
    variable outdir
    variable read
    if {[info exists read($cell)]} {return $read($cell)}
    load $cell
    save [file join $outdir $cell]
    set shapes [dict create]
    set file [open [file join $outdir $cell.mag]]
    set unit 0.01
    foreach line [split [read $file] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> up down]} {set unit [expr {0.01 * $up / $down}]}
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $unit}}]
        }
    }
    close $file
    set read($cell) $shapes
    return $shapes
}

proc core::bounds {boxes} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach one $boxes {
        lassign $one a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc core::outline {shapes} {
    set all {}
    dict for {layer boxes} $shapes {
        if {$layer ne "checkpaint"} {lappend all {*}$boxes}
    }
    return [bounds $all]
}

# A piece: one generated cell, with its outline and its terminals (net side x y) about its origin.
# Bottom terminals are read where the contact column ends, the gate at the top of its rightmost
# contact, the one nearest the trunks.
proc core::mos {model width length fingers nets} {
    lassign $nets drain gate source body
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $width l $length nf $fingers \
        topc 1 botc 0 viagl 100]
    set shapes [shapes $cell]
    set contacts [dict get $shapes viali]
    set left [lindex [bounds $contacts] 0]
    set ring {}
    set columns {}
    set pads {}
    foreach one $contacts {
        lassign $one x1 y1 x2 y2
        if {abs($x1 - $left) < 0.001} {
            lappend ring $one
        } elseif {[lsearch -exact [dict get $shapes polycont] $one] >= 0} {
            lappend pads $one
        } else {
            lappend columns $one
        }
    }
    set terminals {}
    lassign [bounds $ring] x1 y1 x2 y2
    lappend terminals [list $body bottom [expr {($x1 + $x2) / 2}] $y1]
    set index 0
    foreach one [lsort -real -index 0 $columns] {
        lassign $one x1 y1 x2 y2
        lappend terminals [list [expr {$index % 2 ? $source : $drain}] bottom [expr {($x1 + $x2) / 2}] $y1]
        incr index
    }

    # gate contacts joined along their row
    set pads [lsort -real -index 0 $pads]
    lassign [bounds $pads] x1 y1 x2 y2
    set straps [list [list m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]]]
    lassign [lindex $pads end] x1 y1 x2 y2
    lappend terminals [list $gate top [expr {($x1 + $x2) / 2}] $y2]
    return [list $cell [outline $shapes] $terminals $straps]
}

# Bars in series: the first joins the second at the bottom, the second the third at the top, and
# so on, which leaves both ends on top for an even count
proc core::resistor {model width length count nets} {
    lassign $nets first last body
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $width l $length nx $count viagl 100]
    set shapes [shapes $cell]
    set contacts [dict get $shapes viali]
    set left [lindex [bounds $contacts] 0]
    set ring {}
    set tops {}
    set bottoms {}
    foreach one $contacts {
        lassign $one x1 y1 x2 y2
        if {abs($x1 - $left) < 0.001} {
            lappend ring $one
        } elseif {$y1 > 0} {
            lappend tops $one
        } else {
            lappend bottoms $one
        }
    }
    set tops [lsort -real -index 0 $tops]
    set bottoms [lsort -real -index 0 $bottoms]
    lassign [bounds $ring] x1 y1 x2 y2
    set terminals [list [list $body bottom [expr {($x1 + $x2) / 2}] $y1]]
    lassign [lindex $tops 0] x1 y1 x2 y2
    lappend terminals [list $first top [expr {($x1 + $x2) / 2}] $y2]
    if {$count % 2} {
        lassign [lindex $bottoms end] x1 y1 x2 y2
        lappend terminals [list $last bottom [expr {($x1 + $x2) / 2}] $y1]
    } else {
        lassign [lindex $tops end] x1 y1 x2 y2
        lappend terminals [list $last top [expr {($x1 + $x2) / 2}] $y2]
    }
    set straps {}
    for {set index 0} {$index < $count - 1} {incr index} {
        set pads [expr {$index % 2 ? $tops : $bottoms}]
        lassign [lindex $pads $index] x1 y1 x2 y2
        lassign [lindex $pads [expr {$index + 1}]] a b c d
        lappend straps [list m1 [expr {$x1 - 0.03}] [expr {max($y1, $b)}] [expr {$c + 0.03}] [expr {min($y2, $d)}]]
    }
    return [list $cell [outline $shapes] $terminals $straps]
}

# PLACEMENT
proc core::pieces {name} {
    variable devices
    variable resistors
    set copy ""
    regexp {^([^.]+)\.(\d+)$} $name -> name copy
    foreach {device model width length fingers copies nets} $devices {
        if {$device eq $name} {
            set made {}
            for {set index 0} {$index < $copies} {incr index} {
                if {$copy eq "" || $copy == $index} {
                    lappend made [mos $model $width $length $fingers $nets]
                }
            }
            return $made
        }
    }
    foreach {device model width length count nets} $resistors {
        if {$device eq $name} {
            return [list [resistor $model $width $length $count $nets]]
        }
    }
    error "no device $name"
}

proc core::add {net y} {
    variable reach
    if {[info exists reach($net)]} {
        lassign $reach($net) low high
        set reach($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        set reach($net) [list $y $y]
    }
}

# Bands in an order that keeps the capacitors' nodes apart, with an empty band where no other
# net is left to go between them
proc core::spread {nets} {
    set quiet {}
    set signal {}
    foreach net $nets {
        if {$net in {v1p v1n outp outn o2p o2n}} {lappend signal $net} else {lappend quiet $net}
    }
    set order {}
    foreach net $signal {
        if {[llength $order]} {
            if {[llength $quiet]} {
                set quiet [lassign $quiet other]
                lappend order $other
            } else {
                lappend order ""
            }
        }
        lappend order $net
    }
    return [concat $order $quiet]
}

# A row's pieces, each item's as one list
proc core::make {items} {
    set made {}
    foreach item $items {lappend made [pieces $item]}
    return $made
}

# Width of a row as row places it
proc core::span {made} {
    variable gap
    set x 0
    foreach piece [concat {*}$made] {
        lassign [lindex $piece 1] x1 y1 x2 y2
        set x [expr {$x + $x2 - $x1 + $gap}]
    }
    return [expr {$x - $gap}]
}

# One row from its bottom edge, starting at x; returns its top and right edges. Bands are recorded
# for the trunks.
proc core::row {made base x} {
    variable band
    variable gap
    variable bars

    set below {}
    set above {}
    foreach piece [concat {*}$made] {
        foreach terminal [lindex $piece 2] {
            lassign $terminal net side
            if {$side eq "bottom"} {
                if {$net ni $below} {lappend below $net}
            } elseif {$net ni $above} {
                lappend above $net
            }
        }
    }
    set below [spread $below]
    set above [spread $above]
    set floor [expr {$base + [llength $below] * $band + 1.2}]

    # devices side by side on a common floor
    load biquad_core
    set top $floor
    set ends {}
    foreach piece [concat {*}$made] {
        lassign $piece cell outline terminals straps
        lassign $outline x1 y1 x2 y2
        set dx [expr {$x - $x1}]
        set dy [expr {$floor - $y1}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent [um $dx] [um $dy]
        foreach strap $straps {
            lassign $strap layer a b c d
            rect $layer [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]
        }
        foreach terminal $terminals {
            lassign $terminal net side tx ty
            lappend ends [list $net $side [expr {$tx + $dx}] [expr {$ty + $dy}]]
        }
        set top [expr {max($top, $y2 + $dy)}]
        set x [expr {$x + $x2 - $x1 + $gap}]
    }
    set right [expr {$x - $gap}]

    # terminals run in metal1 to their band and drop a via
    set ceiling [expr {$top + 1.2}]
    foreach terminal $ends {
        lassign $terminal net side tx ty
        if {$side eq "bottom"} {
            set y [expr {$base + ([lsearch $below $net] + 0.5) * $band}]
            rect m1 [expr {$tx - 0.13}] $y [expr {$tx + 0.13}] [expr {$ty + 0.05}]
        } else {
            set y [expr {$ceiling + ([lsearch $above $net] + 0.5) * $band}]
            rect m1 [expr {$tx - 0.13}] [expr {$ty - 0.05}] [expr {$tx + 0.13}] $y
        }
        via 1 $tx $y
        lappend drops($side) $tx
        lappend drops($side,$net,$y) $tx
    }

    # Close vias on one band are joined in metal1, so no notch is left between them.
    foreach key [array names drops *,*] {
        lassign [split $key ,] side net y
        set xs [lsort -real $drops($key)]
        lappend bars [list $net $y [lindex $xs 0]]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            set between 0
            foreach other $drops($side) {
                if {$other > $a + 0.01 && $other < $b - 0.01} {set between 1}
            }
            if {$b - $a < 0.9 && !$between} {
                rect m1 $a [expr {$y - 0.19}] $b [expr {$y + 0.19}]
            }
        }
    }
    return [list [expr {$ceiling + [llength $above] * $band + 1.0}] $right]
}

# DRAWING
# The devices sit in rows. Under each row every net of its drains, sources and bodies gets one
# metal2 band, and over it every gate net gets one. The bands run right into a channel of metal3
# trunks, one a net, and the OTAs and capacitors right of the channel reach the trunks on metal4.
# The generated cells are saved into outdir, where their shapes are read back.
proc draw_biquad_core {{outdir .}} {
    set core::outdir $outdir
    set core::bars {}
    set core::hooks {}
    array unset core::reach
    load biquad_core
    box values 0 0 0 0

    # Rows end flush with the widest one, so the bands from the devices at their right ends to
    # the trunks stay short. V1 and Vout devices go last in a row for the same reason.
    set rows {}
    set width 0
    foreach items $core::rows {
        set made [core::make $items]
        set span [core::span $made]
        lappend rows [list $made $span]
        set width [expr {max($width, $span)}]
    }
    set y 0
    foreach row $rows {
        lassign $row made span
        set y [lindex [core::row $made $y [expr {$width - $span}]] 0]
    }
    set height $y

    # trunks
    set x [expr {$width + 2.0}]
    foreach net $core::trunks {
        if {$net ne "|"} {set trunk($net) $x}
        set x [expr {$x + $core::track}]
    }
    set channel $x
    foreach bar $core::bars {
        lassign $bar net y x1
        if {![info exists trunk($net)]} {error "no trunk for $net"}
        core::rect m2 [expr {$x1 - 0.19}] [expr {$y - 0.17}] [expr {$trunk($net) + 0.2}] [expr {$y + 0.17}]
        core::via 2 $trunk($net) $y
        core::add $net $y
    }

    # OTAs right of the channel, with room for the stacks of their eleven left pins, and with
    # their Vout pins level with the rows that carry Vout
    set x [expr {$channel + 14.0}]
    lassign $core::reach(outp) low high
    set y [core::otas $x [expr {($low + $high) / 2}] trunk]

    # Capacitors in a row over the OTAs. Each plate rises in metal4 to its own track over the
    # row, the tracks climbing from left to right so that no rise crosses a track, and the
    # tracks run left to the trunks.
    set y [expr {$y + 2.0}]
    set rises {}
    foreach {name side nets} $core::capacitors {
        lassign $nets upper lower
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
        set shapes [core::shapes $cell]
        lassign [core::bounds [dict get $shapes metal3]] x1 y1 x2 y2
        lassign [core::bounds [dict get $shapes mimcap]] c1 d1 c2 d2
        lassign [core::bounds [dict get $shapes metal4]] m1 n1 m2 n2
        load biquad_core
        set dx [expr {$x - $x1}]
        set dy [expr {$y - $y1}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent [core::um $dx] [core::um $dy]
        lappend rises [list $upper [expr {($c1 + $c2) / 2 + $dx}] 1.0 [expr {$d2 + $dy - 1.0}]]
        lappend rises [list $lower [expr {$m2 + $dx - 0.25}] 0.2 [expr {$n2 + $dy - 0.1}]]
        set top [expr {$y2 + $dy}]
        set x [expr {$x2 + $dx + 4.0}]
    }
    set level [expr {$top + 1.5}]
    foreach rise $rises {
        lassign $rise net rx half start
        core::rect m4 [expr {$rx - $half}] $start [expr {$rx + $half}] [expr {$level + 0.2}]
        core::bar $net $level $trunk($net) [expr {$rx - $half}]
        set level [expr {$level + 0.9}]
    }

    # trunks, each labelled at its top if it is a port
    set ports {v1p v1n outp outn vn1 vn3 cm1 cm2 cm3 ibias1 ibias2 ibias3 ishunt vtune_n vtune_p
        vnref test_en vdd vss}
    foreach net $core::trunks {
        if {![info exists core::reach($net)]} continue
        lassign $core::reach($net) low high
        set x $trunk($net)
        core::rect m3 [expr {$x - 0.2}] [expr {$low - 0.3}] [expr {$x + 0.2}] [expr {$high + 0.3}]
        set index [lsearch $ports $net]
        if {$index >= 0} {
            box values [core::um [expr {$x - 0.2}]] [core::um [expr {$high - 0.2}]] \
                [core::um [expr {$x + 0.2}]] [core::um [expr {$high + 0.2}]]
            label $net c metal3
            port make [expr {$index + 1}]
        }
    }
}

# OTAs in a column. Every pin leaves the cell on its left edge in its own metal, climbs to metal4
# outside and runs left to its trunk; the rails are reached from their left ends.
proc core::otas {x0 centre trunkname} {
    variable outdir
    upvar 1 $trunkname trunk

    # XO3 and XO1 stand next to each other, so the Vout trunks span two OTAs rather than three.
    set instances {
        XO2 {v1p v1n o2p o2n vn2 cm2 vnref ibias2 vtune_n vtune_p vdd vss ten}
        XO3 {outp outn v1n v1p vn3 cm3 vnref ibias3 vtune_n vtune_p vdd vss vss}
        XO1 {v1p v1n outp outn vn1 cm1 vnref ibias1 vtune_n vtune_p vdd vss vss}
    }
    set ports {inp inn outp outn vn cm_in vnref ibias vtune_n vtune_p vdd vss bypass}
    lassign [outline [shapes ota]] left bottom right top

    # pins from the labels of ota.mag
    set pins [dict create]
    set file [open [file join $outdir ota.mag]]
    set unit 0.01
    foreach line [split [read $file] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> up down]} {set unit [expr {0.01 * $up / $down}]}
        if {[regexp {^[fr]label (\S+) (?:[a-z]+ )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer a b c d text]} {
            dict set pins $text [list $layer [expr {$a * $unit}] [expr {$b * $unit}] [expr {$c * $unit}] [expr {$d * $unit}]]
        }
    }
    close $file

    # column height about the middle of its Vout pins
    set ys {}
    set offset 0
    foreach {name nets} $instances {
        foreach port $ports net $nets {
            if {$net in {outp outn}} {
                lassign [dict get $pins $port] layer a b c d
                lappend ys [expr {$offset + ($b + $d) / 2 - $bottom}]
            }
        }
        set offset [expr {$offset + $top - $bottom + 2.0}]
    }
    set middle [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2}]
    set y [expr {max(0, $centre - $middle)}]

    foreach {name nets} $instances {
        load biquad_core
        box values 0 0 0 0
        set dx [expr {$x0 - $left}]
        set dy [expr {$y - $bottom}]
        getcell ota child 0 0 parent [um $dx] [um $dy]
        set rails {}
        set lefts {}
        foreach port $ports net $nets {
            if {![info exists trunk($net)]} continue
            lassign [dict get $pins $port] layer a b c d
            if {($a + $c) / 2 > ($left + $right) / 2} {error "pin $port of the OTA is not on its left edge"}
            set pin [list $net [expr {($b + $d) / 2 + $dy}] [expr {$a + $dx}] [expr {$c + $dx}]]
            if {$layer in {metal1 m1}} {
                lappend rails $pin
            } else {
                lappend lefts $pin
            }
        }

        # Staggered stacks, then metal3 up to bars at least 0.9 um apart. The bars of V1, Vout
        # and OTA2's outputs keep 2 um from their neighbours, because they run the width of the
        # channel.
        set index 0
        set last -1e9
        set loud 0
        foreach pin [lsort -real -index 1 $lefts] {
            lassign $pin net py px1 px2
            set signal [expr {$net in {v1p v1n outp outn o2p o2n}}]
            set outside [expr {$left + $dx - 1.0 - $index * 0.8}]
            set level [expr {max($py, $last + ($signal || $loud ? 2.0 : 0.9))}]
            rect m2 [expr {$outside - 0.2}] [expr {$py - 0.15}] $px2 [expr {$py + 0.15}]
            via 2 $outside $py
            rect m3 [expr {$outside - 0.2}] [expr {$py - 0.2}] [expr {$outside + 0.2}] [expr {$level + 0.2}]
            rect m3 [expr {$outside - 0.25}] [expr {$level - 0.25}] [expr {$outside + 0.25}] [expr {$level + 0.25}]
            via 3 $outside $level
            bar $net $level $trunk($net) $outside
            set last $level
            set loud $signal
            incr index
        }
        foreach pin $rails {
            lassign $pin net py
            set outside [expr {$left + $dx - 1.5 - $index * 0.8}]
            rect m1 [expr {$outside - 0.2}] [expr {$py - 0.25}] [expr {$left + $dx + 0.5}] [expr {$py + 0.25}]
            via 1 $outside $py
            stack $outside $py
            bar $net $py $trunk($net) $outside
        }
        set y [expr {$y + $top - $bottom + 2.0}]
    }
    return $y
}

# A metal4 bar from a trunk, with its via. Bars of two nets must not meet.
proc core::bar {net y x1 x2} {
    variable hooks
    set low [expr {min($x1, $x2) - 0.2}]
    set high [expr {max($x1, $x2) + 0.2}]
    foreach hook $hooks {
        lassign $hook other y0 a b
        if {$other ne $net && abs($y - $y0) < 0.75 && $low < $b && $a < $high} {
            error "the metal4 bars of $net and $other meet at y $y"
        }
    }
    lappend hooks [list $net $y $low $high]
    rect m4 $low [expr {$y - 0.2}] $high [expr {$y + 0.2}]
    via 3 $x1 $y
    add $net $y
}
